* ==============================================================================
*  guilloche_core.sp  analog core of the 12-phase ring PLL
* ==============================================================================
* Parent level: the leaf cells come from the cell netlist, vco_ring and
* divider from their own files, all included by the bench.

.subckt guilloche_core ref p0 p1 p2 div_rst band0 band1 band2
+ icp0 icp1 icp2 ctrim0 ctrim1 ctrim2 ldo_en preset fallback cp_en
+ vsel0 vsel1 vsel2 pre fb cnt_clk cnt_q0 cnt_q1 mode0 mode1 mode2 mode3 win
+ ph00 ph01 ph02 ph03 ph04 ph05 ph06 ph07 ph08 ph09 ph10 ph11 vdd vss

* ------------------------------------------------------------------------------
*  Bias, regulator and set voltages
* ------------------------------------------------------------------------------
xbias   ldo_en ibias_cp ibias_ldo vdd vss                      bias
xvset   vsel0 vsel1 vsel2 pre vin vctrl vint vdd vss           vset
xldo    vin vreg ldo_en vdd vss ibias_ldo                      ldo

* ------------------------------------------------------------------------------
*  Phase detector, pump and filter
* ------------------------------------------------------------------------------
xpfd    ref fb cp_en up upb dn dnb vdd vss                     pfd
xwin    ref fb win vdd vss                                     lock_window
xpump   up upb dn dnb icp0 icp1 icp2 cp_en vctrl ibias_cp vdd vss charge_pump
xfilter vctrl vint ctrim0 ctrim1 ctrim2 vdd vss                loop_filter

* ------------------------------------------------------------------------------
*  Coupled ring
* ------------------------------------------------------------------------------
xring   vreg vss band0 band1 band2 preset fallback
+       a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2                    vco_ring

* ------------------------------------------------------------------------------
*  Phase buffers, 330 degree map
* ------------------------------------------------------------------------------
* The preset reaches and holds the mode in which each coupling capacitor
* carries 30 degrees of lead, so the phase map runs a0, d2, c2, b2, a2, ...
xbuf00  a0 ph00 vreg vdd vss                                   phase_buf
xbuf01  d2 ph01 vreg vdd vss                                   phase_buf
xbuf02  c2 ph02 vreg vdd vss                                   phase_buf
xbuf03  b2 ph03 vreg vdd vss                                   phase_buf
xbuf04  a2 ph04 vreg vdd vss                                   phase_buf
xbuf05  d1 ph05 vreg vdd vss                                   phase_buf
xbuf06  c1 ph06 vreg vdd vss                                   phase_buf
xbuf07  b1 ph07 vreg vdd vss                                   phase_buf
xbuf08  a1 ph08 vreg vdd vss                                   phase_buf
xbuf09  d0 ph09 vreg vdd vss                                   phase_buf
xbuf10  c0 ph10 vreg vdd vss                                   phase_buf
xbuf11  b0 ph11 vreg vdd vss                                   phase_buf

* ------------------------------------------------------------------------------
*  Internal clock from a0, with matching gate loads on the other nodes
* ------------------------------------------------------------------------------
* The divider and the mode flops take a thirteenth buffer so that ph00 carries
* only its own output load. Each other ring node gets one buffer input's worth
* of gate (the input inverter and the restorer pull-down), so the ring stays
* symmetric.
xbufclk a0 clk vreg vdd vss                                    phase_buf
Ndpa1 dma1 a1 vreg vreg pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndna1 dma1 a1 vss  vss  nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndxa1 vss  a1 vss  vss  nmos_lvt nfin=8 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndpa2 dma2 a2 vreg vreg pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndna2 dma2 a2 vss  vss  nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndxa2 vss  a2 vss  vss  nmos_lvt nfin=8 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndpb0 dmb0 b0 vreg vreg pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndnb0 dmb0 b0 vss  vss  nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndxb0 vss  b0 vss  vss  nmos_lvt nfin=8 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndpb1 dmb1 b1 vreg vreg pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndnb1 dmb1 b1 vss  vss  nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndxb1 vss  b1 vss  vss  nmos_lvt nfin=8 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndpb2 dmb2 b2 vreg vreg pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndnb2 dmb2 b2 vss  vss  nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndxb2 vss  b2 vss  vss  nmos_lvt nfin=8 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndpc0 dmc0 c0 vreg vreg pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndnc0 dmc0 c0 vss  vss  nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndxc0 vss  c0 vss  vss  nmos_lvt nfin=8 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndpc1 dmc1 c1 vreg vreg pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndnc1 dmc1 c1 vss  vss  nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndxc1 vss  c1 vss  vss  nmos_lvt nfin=8 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndpc2 dmc2 c2 vreg vreg pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndnc2 dmc2 c2 vss  vss  nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndxc2 vss  c2 vss  vss  nmos_lvt nfin=8 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndpd0 dmd0 d0 vreg vreg pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndnd0 dmd0 d0 vss  vss  nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndxd0 vss  d0 vss  vss  nmos_lvt nfin=8 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndpd1 dmd1 d1 vreg vreg pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndnd1 dmd1 d1 vss  vss  nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndxd1 vss  d1 vss  vss  nmos_lvt nfin=8 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndpd2 dmd2 d2 vreg vreg pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndnd2 dmd2 d2 vss  vss  nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ndxd2 vss  d2 vss  vss  nmos_lvt nfin=8 l=20n delvtrand={agauss(0,vtsigma,1)}
Cw_dma1 dma1 vss {cwire}
Cw_dma2 dma2 vss {cwire}
Cw_dmb0 dmb0 vss {cwire}
Cw_dmb1 dmb1 vss {cwire}
Cw_dmb2 dmb2 vss {cwire}
Cw_dmc0 dmc0 vss {cwire}
Cw_dmc1 dmc1 vss {cwire}
Cw_dmc2 dmc2 vss {cwire}
Cw_dmd0 dmd0 vss {cwire}
Cw_dmd1 dmd1 vss {cwire}
Cw_dmd2 dmd2 vss {cwire}

* ------------------------------------------------------------------------------
*  Mode word (d0 b2 c0 c2), sampled by a0, 1010 in this mode
* ------------------------------------------------------------------------------
xmode3  ph09 clk preset mode3 vdd vss                          mode_flop
xmode2  ph03 clk preset mode2 vdd vss                          mode_flop
xmode1  ph10 clk preset mode1 vdd vss                          mode_flop
xmode0  ph02 clk preset mode0 vdd vss                          mode_flop

* ------------------------------------------------------------------------------
*  Feedback divider and count prescaler
* ------------------------------------------------------------------------------
xdiv    clk fb p0 p1 p2 div_rst cnt_clk cnt_q0 cnt_q1 vdd vss  divider

.ends guilloche_core
