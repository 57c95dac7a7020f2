* ==============================================================================
*  mode_flop.sp  static master-slave mode-word flop with clear
* ==============================================================================
* Every storage node is driven in both clock phases, so q cannot move while
* the sampled bit stays the same. The clear acts on both latches and needs no
* clock, so a dead ring reads 0.

.subckt mode_flop d clk rst q vdd vss

* ------------------------------------------------------------------------------
*  Local clocks
* ------------------------------------------------------------------------------
Nckbp  ckb  clk  vdd  vdd  pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)} $ 4 fins on clk
Nckbn  ckb  clk  vss  vss  nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nckp   ck   ckb  vdd  vdd  pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nckn   ck   ckb  vss  vss  nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Master, open while clk is low
* ------------------------------------------------------------------------------
* clocked input inverter, m = not d
Nip1   ia   d    vdd  vdd  pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)} $ same gate load as a next stage
Nip2   m    ck   ia   vdd  pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nin2   m    ckb  ib   vss  nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nin1   ib   d    vss  vss  nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}

* mb = nor(m, rst)
Nmp1   ma   rst  vdd  vdd  pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp2   mb   m    ma   vdd  pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn1   mb   m    vss  vss  nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn2   mb   rst  vss  vss  nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}

* clocked feedback, on while clk is high
Nfp1   fa   mb   vdd  vdd  pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfp2   m    ckb  fa   vdd  pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfn2   m    ck   fb   vss  nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfn1   fb   mb   vss  vss  nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Slave, open while clk is high
* ------------------------------------------------------------------------------
* clocked inverter, s = not mb
Nsp1   sa   mb   vdd  vdd  pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nsp2   s    ckb  sa   vdd  pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nsn2   s    ck   sb   vss  nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nsn1   sb   mb   vss  vss  nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}

* q = nor(s, rst)
Nqp1   qa   rst  vdd  vdd  pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nqp2   q    s    qa   vdd  pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nqn1   q    s    vss  vss  nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nqn2   q    rst  vss  vss  nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}

* clocked feedback, on while clk is low
Ngp1   ga   q    vdd  vdd  pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Ngp2   s    ck   ga   vdd  pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Ngn2   s    ckb  gb   vss  nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Ngn1   gb   q    vss  vss  nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Wire load
* ------------------------------------------------------------------------------
Cw_ckb ckb  vss {cwire}
Cw_ck  ck   vss {cwire}
Cw_ia  ia   vss {cwire}
Cw_ib  ib   vss {cwire}
Cw_m   m    vss {cwire}
Cw_ma  ma   vss {cwire}
Cw_mb  mb   vss {cwire}
Cw_fa  fa   vss {cwire}
Cw_fb  fb   vss {cwire}
Cw_sa  sa   vss {cwire}
Cw_sb  sb   vss {cwire}
Cw_s   s    vss {cwire}
Cw_qa  qa   vss {cwire}
Cw_q   q    vss {cwire}
Cw_ga  ga   vss {cwire}
Cw_gb  gb   vss {cwire}

.ends mode_flop
