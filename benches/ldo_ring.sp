* ==============================================================================
*  ldo_ring.sp  ring load of the regulator, as in the core
* ==============================================================================
* The vreg side of guilloche_core: the coupled ring, the twelve phase buffers,
* the clock buffer on a0 with the matching gate loads on the other nodes, the
* input stages of the mode flops and one inverter on every vdd-level output in
* place of the next stage and the divider input.

.subckt ldo_ring_load vreg band0 band1 band2 preset fallback
+ ph00 ph01 ph02 ph03 ph04 ph05 ph06 ph07 ph08 ph09 ph10 ph11 clk vdd vss

* ------------------------------------------------------------------------------
*  Coupled ring and buffers
* ------------------------------------------------------------------------------
xring   vreg vss band0 band1 band2 preset fallback
+       a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2                    vco_ring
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
xbufclk a0 clk vreg vdd vss vss                                phase_buf

* matching gate loads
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
*  Mode flop inputs and next-stage loads
* ------------------------------------------------------------------------------
* No figure of the ldo or supply bench reads the mode word, so each flop is
* left as its input devices, which load ph02, ph03, ph09, ph10 and clk as the
* whole flop does. The flops' clear gates on preset are not kept.
xmode3  ph09 clk vdd vss                                       mode_flop_inputs
xmode2  ph03 clk vdd vss                                       mode_flop_inputs
xmode1  ph10 clk vdd vss                                       mode_flop_inputs
xmode0  ph02 clk vdd vss                                       mode_flop_inputs

xlph00   ph00  vdd vss ldo_next_stage
xlph01   ph01  vdd vss ldo_next_stage
xlph02   ph02  vdd vss ldo_next_stage
xlph03   ph03  vdd vss ldo_next_stage
xlph04   ph04  vdd vss ldo_next_stage
xlph05   ph05  vdd vss ldo_next_stage
xlph06   ph06  vdd vss ldo_next_stage
xlph07   ph07  vdd vss ldo_next_stage
xlph08   ph08  vdd vss ldo_next_stage
xlph09   ph09  vdd vss ldo_next_stage
xlph10   ph10  vdd vss ldo_next_stage
xlph11   ph11  vdd vss ldo_next_stage
xlclk    clk   vdd vss ldo_next_stage

.ends ldo_ring_load

.subckt ldo_next_stage in vdd vss
Nmp out in vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn out in vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Cw  out vss {cwire}
.ends ldo_next_stage

* Nckbp, Nckbn, Nip1 and Nin1 of mode_flop, the two data gates on one drain.
* Each output drives a next stage and a wire, so its edge, and with it the
* Miller part of the input load, stays close to that inside the flop.
.subckt mode_flop_inputs d clk vdd vss
Nckbp ckb clk vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nckbn ckb clk vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nip1  db  d   vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nin1  db  d   vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Cw_ckb ckb vss {cwire}
Cw_db  db  vss {cwire}
xlckb ckb vdd vss ldo_next_stage
xldb  db  vdd vss ldo_next_stage
.ends mode_flop_inputs
