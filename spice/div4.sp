* ==============================================================================
*  div4.sp  TSPC Johnson divide-by-4 count prescaler
* ==============================================================================
* Two TSPC flops on fin form a Johnson pair, q0 <= not q1 and q1 <= q0, so
* (q1,q0) steps 00, 01, 11, 10 and one bit changes per input cycle. fo is the
* complement of q0.

.subckt div4 fin fo q0 q1 rst vdd vss

* ------------------------------------------------------------------------------
*  Bit 0, q0 <= nor(q1, rst)
* ------------------------------------------------------------------------------
* rst holds q0 low, and q1 follows it low one cycle later.
Nmp_a1  ax   q1   vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_a2  aw   rst  ax   vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_a3  a0   fin  aw   vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_a1  a0   q1   vss  vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_a2  a0   rst  vss  vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_b1  b0   fin  vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_b1  b0   a0   bx   vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_b2  bx   fin  vss  vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_c1  q0   b0   vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_c1  q0   fin  cx   vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_c2  cx   b0   vss  vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_o1  fo   q0   vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_o1  fo   q0   vss  vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Bit 1, q1 <= q0
* ------------------------------------------------------------------------------
Nmp_d1  d1   fin  fx   vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_d2  fx   fo   vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_d1  d1   fo   vss  vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_e1  e1   fin  vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_e1  e1   d1   ex   vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_e2  ex   fin  vss  vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_f1  q1   e1   vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_f1  q1   fin  gx   vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_f2  gx   e1   vss  vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Wire load
* ------------------------------------------------------------------------------
Cw_ax   ax   vss {cwire}
Cw_aw   aw   vss {cwire}
Cw_a0   a0   vss {cwire}
Cw_b0   b0   vss {cwire}
Cw_bx   bx   vss {cwire}
Cw_q0   q0   vss {cwire}
Cw_cx   cx   vss {cwire}
Cw_fo   fo   vss {cwire}
Cw_fx   fx   vss {cwire}
Cw_d1   d1   vss {cwire}
Cw_e1   e1   vss {cwire}
Cw_ex   ex   vss {cwire}
Cw_q1   q1   vss {cwire}
Cw_gx   gx   vss {cwire}

.ends div4
