* ==============================================================================
*  div23.sp  TSPC divide-by-2/3 chain cell
* ==============================================================================
* Two TSPC flops with the next-state gates merged into their first stages.
* The cell counts fo, q2 = 00 -> 10 -> 00 (divide by 2) or 00 -> 10 -> 01 -> 00
* (divide by 3). It swallows one input cycle when p and modin are both high
* while fo is high. The next cell is clocked on the rising edge of fo.

.subckt div23 fin fo modin modout p rst vdd vss

* ------------------------------------------------------------------------------
*  Flop 1, fob <= nand(fob, qb2)
* ------------------------------------------------------------------------------
* rst pulls the precharged node low, which forces fob high whatever fin does.
Nmp_a1  ax   fob  vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_a2  ax   qb2  vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_a3  a1   fin  ax   vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_a1  a1   fob  ay   vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_a2  ay   qb2  vss  vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_b1  bx   fin  vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_b2  b1   rst  bx   vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_b1  b1   a1   by   vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_b2  by   fin  vss  vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_b3  b1   rst  vss  vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_c1  fob  b1   vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_c1  fob  fin  cy   vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_c2  cy   b1   vss  vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_o1  fo   fob  vdd  vdd pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)} $ clocks the next cell
Nmn_o1  fo   fob  vss  vss nmos_lvt nfin=3 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Flop 2, qb2 <= nand(modout, p)
* ------------------------------------------------------------------------------
* The later cells get no clock while rst holds the first one, so this flop
* needs its own reset to start the chain from a known state.
Nmp_s1  sx   modout vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_s2  sx   p    vdd  vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_s3  a2   fin  sx   vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_s1  a2   modout sy vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_s2  sy   p    vss  vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_t1  tx   fin  vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_t2  b2   rst  tx   vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_t1  b2   a2   ty   vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_t2  ty   fin  vss  vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_t3  b2   rst  vss  vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_u1  qb2  b2   vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_u1  qb2  fin  uy   vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_u2  uy   b2   vss  vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  modout = fo & modin
* ------------------------------------------------------------------------------
Nmn_m1  modout fo  modin vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_m1  modout fob modin vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_m2  modout fob vss   vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Wire load
* ------------------------------------------------------------------------------
Cw_ax     ax     vss {cwire}
Cw_a1     a1     vss {cwire}
Cw_ay     ay     vss {cwire}
Cw_bx     bx     vss {cwire}
Cw_b1     b1     vss {cwire}
Cw_by     by     vss {cwire}
Cw_fob    fob    vss {cwire}
Cw_cy     cy     vss {cwire}
Cw_fo     fo     vss {cwire}
Cw_sx     sx     vss {cwire}
Cw_a2     a2     vss {cwire}
Cw_sy     sy     vss {cwire}
Cw_tx     tx     vss {cwire}
Cw_b2     b2     vss {cwire}
Cw_ty     ty     vss {cwire}
Cw_qb2    qb2    vss {cwire}
Cw_uy     uy     vss {cwire}
Cw_modout modout vss {cwire}

.ends div23
