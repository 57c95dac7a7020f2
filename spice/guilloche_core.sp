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
xbuf00  a0 ph00 vreg vdd vss vss                               phase_buf
xbuf01  d2 ph01 vreg vdd vss fallback                          phase_buf
xbuf02  c2 ph02 vreg vdd vss fallback                          phase_buf
xbuf03  b2 ph03 vreg vdd vss fallback                          phase_buf
xbuf04  a2 ph04 vreg vdd vss vss                               phase_buf
xbuf05  d1 ph05 vreg vdd vss fallback                          phase_buf
xbuf06  c1 ph06 vreg vdd vss fallback                          phase_buf
xbuf07  b1 ph07 vreg vdd vss fallback                          phase_buf
xbuf08  a1 ph08 vreg vdd vss vss                               phase_buf
xbuf09  d0 ph09 vreg vdd vss fallback                          phase_buf
xbuf10  c0 ph10 vreg vdd vss fallback                          phase_buf
xbuf11  b0 ph11 vreg vdd vss fallback                          phase_buf

* ------------------------------------------------------------------------------
*  Internal clock from a0, with a matching buffer on every other node
* ------------------------------------------------------------------------------
* The divider and the mode flops take a thirteenth buffer so that ph00 carries
* only its own output load. Every other ring node drives a dummy buffer of its
* own, so that each node sees exactly the load of a0.
xbufclk a0 clk vreg vdd vss vss                                phase_buf
xduma1  a1 duma1 vreg vdd vss vss                              phase_buf
xduma2  a2 duma2 vreg vdd vss vss                              phase_buf
xdumb0  b0 dumb0 vreg vdd vss fallback                         phase_buf
xdumb1  b1 dumb1 vreg vdd vss fallback                         phase_buf
xdumb2  b2 dumb2 vreg vdd vss fallback                         phase_buf
xdumc0  c0 dumc0 vreg vdd vss fallback                         phase_buf
xdumc1  c1 dumc1 vreg vdd vss fallback                         phase_buf
xdumc2  c2 dumc2 vreg vdd vss fallback                         phase_buf
xdumd0  d0 dumd0 vreg vdd vss fallback                         phase_buf
xdumd1  d1 dumd1 vreg vdd vss fallback                         phase_buf
xdumd2  d2 dumd2 vreg vdd vss fallback                         phase_buf

* dummy buffer loads, one flop input each
Nlpa1 lqa1 duma1 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlna1 lqa1 duma1 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlpa2 lqa2 duma2 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlna2 lqa2 duma2 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlpb0 lqb0 dumb0 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlnb0 lqb0 dumb0 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlpb1 lqb1 dumb1 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlnb1 lqb1 dumb1 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlpb2 lqb2 dumb2 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlnb2 lqb2 dumb2 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlpc0 lqc0 dumc0 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlnc0 lqc0 dumc0 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlpc1 lqc1 dumc1 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlnc1 lqc1 dumc1 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlpc2 lqc2 dumc2 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlnc2 lqc2 dumc2 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlpd0 lqd0 dumd0 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlnd0 lqd0 dumd0 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlpd1 lqd1 dumd1 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlnd1 lqd1 dumd1 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlpd2 lqd2 dumd2 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nlnd2 lqd2 dumd2 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Flop input load on the outputs that drive no mode flop
* ------------------------------------------------------------------------------
* ph02, ph03, ph09 and ph10 drive a mode flop input (2 + 2 fins), so every
* other output carries the same gate to keep the twelve edges equally late.
Nfp00 fq00 ph00 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfn00 fq00 ph00 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfp01 fq01 ph01 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfn01 fq01 ph01 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfp04 fq04 ph04 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfn04 fq04 ph04 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfp05 fq05 ph05 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfn05 fq05 ph05 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfp06 fq06 ph06 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfn06 fq06 ph06 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfp07 fq07 ph07 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfn07 fq07 ph07 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfp08 fq08 ph08 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfn08 fq08 ph08 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfp11 fq11 ph11 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfn11 fq11 ph11 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}

* wire load
Cw_duma1 duma1 vss {cwire}
Cw_duma2 duma2 vss {cwire}
Cw_dumb0 dumb0 vss {cwire}
Cw_dumb1 dumb1 vss {cwire}
Cw_dumb2 dumb2 vss {cwire}
Cw_dumc0 dumc0 vss {cwire}
Cw_dumc1 dumc1 vss {cwire}
Cw_dumc2 dumc2 vss {cwire}
Cw_dumd0 dumd0 vss {cwire}
Cw_dumd1 dumd1 vss {cwire}
Cw_dumd2 dumd2 vss {cwire}
Cw_lqa1  lqa1  vss {cwire}
Cw_lqa2  lqa2  vss {cwire}
Cw_lqb0  lqb0  vss {cwire}
Cw_lqb1  lqb1  vss {cwire}
Cw_lqb2  lqb2  vss {cwire}
Cw_lqc0  lqc0  vss {cwire}
Cw_lqc1  lqc1  vss {cwire}
Cw_lqc2  lqc2  vss {cwire}
Cw_lqd0  lqd0  vss {cwire}
Cw_lqd1  lqd1  vss {cwire}
Cw_lqd2  lqd2  vss {cwire}
Cw_fq00  fq00  vss {cwire}
Cw_fq01  fq01  vss {cwire}
Cw_fq04  fq04  vss {cwire}
Cw_fq05  fq05  vss {cwire}
Cw_fq06  fq06  vss {cwire}
Cw_fq07  fq07  vss {cwire}
Cw_fq08  fq08  vss {cwire}
Cw_fq11  fq11  vss {cwire}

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
