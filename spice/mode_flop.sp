* ==============================================================================
*  mode_flop.sp  TSPC mode-word flop with clear
* ==============================================================================

.subckt mode_flop d clk rst q vdd vss

* input latch, open while clk is low
Nip  ix   d    vdd  vdd  pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nipc x    clk  ix   vdd  pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nin  x    d    vss  vss  nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}

* precharge stage
Nyp  y    clk  vdd  vdd  pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nyn  y    x    yx   vss  nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nync yx   clk  vss  vss  nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
* The clear pulls y low, which sets z high whatever the clock does. With clk
* low it overrides the 1-fin precharge, which draws current only in that case.
Nyr  y    rst  vss  vss  nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}

* output stage
Nzp  z    y    vdd  vdd  pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nzn  z    y    zx   vss  nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nznc zx   clk  vss  vss  nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}

* output inverter
Nqp  q    z    vdd  vdd  pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nqn  q    z    vss  vss  nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}

* wire load
Cw_ix ix   vss {cwire}
Cw_x  x    vss {cwire}
Cw_y  y    vss {cwire}
Cw_yx yx   vss {cwire}
Cw_z  z    vss {cwire}
Cw_zx zx   vss {cwire}
Cw_q  q    vss {cwire}

.ends mode_flop
