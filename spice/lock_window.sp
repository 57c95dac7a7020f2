* ==============================================================================
*  lock_window.sp  ref and fb edge coincidence detector
* ==============================================================================
* The first of the two rising edges starts a delay, the second clocks a flop
* that samples it. win is high when the second edge came before the delay ran
* out, that is when the last pair of edges lay within the window, and holds
* until the next pair.

.subckt lock_window ref fb win vdd vss

* ------------------------------------------------------------------------------
*  First edge and window delay
* ------------------------------------------------------------------------------
* The nor discharges long-channel gate capacitance on the first rising input,
* a delay that hardly moves over the corners.
Nmp_h1  hx   ref  vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_h2  hb   fb   hx   vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_h1  hb   ref  vss  vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_h2  hb   fb   vss  vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmc_hb  vss  hb   vss  vss nmos_lvt nfin=9 l=250n delvtrand={agauss(0,vtsigma,1)} $ load capacitor

* ------------------------------------------------------------------------------
*  Second edge
* ------------------------------------------------------------------------------
Nmp_g1  gb   ref  vdd  vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_g2  gb   fb   vdd  vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_g1  gb   ref  gx   vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_g2  gx   fb   vss  vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_g3  g    gb   vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_g3  g    gb   vss  vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Sampling flop
* ------------------------------------------------------------------------------
* TSPC flop clocked by g. qo goes high when the delay had already run out.
Nmp_a1  ax   hb   vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_a2  a    g    ax   vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_a1  a    hb   vss  vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_b1  b    g    vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_b1  b    a    by   vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_b2  by   g    vss  vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_c1  qo   b    vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_c1  qo   g    cy   vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_c2  cy   b    vss  vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Output
* ------------------------------------------------------------------------------
Nmp_w1  win  qo   vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_w1  win  qo   vss  vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
* qo floats while g is low, which lasts half a reference period, so a weak
* keeper holds it against leakage.
Nmp_k1  qo   win  vdd  vdd pmos_lvt nfin=1 l=40n delvtrand={agauss(0,vtsigma,1)} $ weak keeper
Nmn_k1  qo   win  vss  vss nmos_lvt nfin=1 l=40n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Wire load
* ------------------------------------------------------------------------------
Cw_hx   hx   vss {cwire}
Cw_hb   hb   vss {cwire}
Cw_gb   gb   vss {cwire}
Cw_gx   gx   vss {cwire}
Cw_g    g    vss {cwire}
Cw_ax   ax   vss {cwire}
Cw_a    a    vss {cwire}
Cw_b    b    vss {cwire}
Cw_by   by   vss {cwire}
Cw_qo   qo   vss {cwire}
Cw_cy   cy   vss {cwire}
Cw_win  win  vss {cwire}

.ends lock_window
