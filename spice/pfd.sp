* ==============================================================================
*  pfd.sp  dynamic tri-state phase-frequency detector
* ==============================================================================
* Each side is a resettable TSPC flop with its data tied high. The shared
* reset fires when up and dn are both high, so the two overlap for about
* 50 ps on every edge and the detector has no dead zone. With en low the
* reset is held, so both sides stay cleared whatever ref and fb do.
*
* Every device has three times the fins its function needs, so that the wire
* on each node is a small share of its load. With single-fin nodes a doubled
* wire load lengthened the overlap by 10 ps at ss.

.subckt pfd ref fb en up upb dn dnb vdd vss

* ------------------------------------------------------------------------------
*  Up side
* ------------------------------------------------------------------------------
* xu is set while ref is low and cleared by rst. yu falls on the ref edge and
* holds low by its own charge until xu clears.
Nmp_u1  ux   rst  vdd  vdd pmos_lvt nfin=3 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_u2  xu   ref  ux   vdd pmos_lvt nfin=3 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_u1  xu   rst  vss  vss nmos_lvt nfin=3 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_u3  yu   xu   vdd  vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_u2  yu   ref  uy   vss nmos_lvt nfin=6 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_u3  uy   xu   vss  vss nmos_lvt nfin=6 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_u4  up   yu   vdd  vdd pmos_lvt nfin=12 l=20n delvtrand={agauss(0,vtsigma,1)} $ pump switch gates
Nmn_u4  up   yu   vss  vss nmos_lvt nfin=12 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_u5  upb  up   vdd  vdd pmos_lvt nfin=12 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_u5  upb  up   vss  vss nmos_lvt nfin=12 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Down side
* ------------------------------------------------------------------------------
Nmp_d1  dx   rst  vdd  vdd pmos_lvt nfin=3 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_d2  xd   fb   dx   vdd pmos_lvt nfin=3 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_d1  xd   rst  vss  vss nmos_lvt nfin=3 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_d3  yd   xd   vdd  vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_d2  yd   fb   dy   vss nmos_lvt nfin=6 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_d3  dy   xd   vss  vss nmos_lvt nfin=6 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_d4  dn   yd   vdd  vdd pmos_lvt nfin=12 l=20n delvtrand={agauss(0,vtsigma,1)} $ pump switch gates
Nmn_d4  dn   yd   vss  vss nmos_lvt nfin=12 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_d5  dnb  dn   vdd  vdd pmos_lvt nfin=12 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_d5  dnb  dn   vss  vss nmos_lvt nfin=12 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Reset
* ------------------------------------------------------------------------------
* The reset gate discharges long-channel gate capacitance. That falling delay
* hardly moves over the corners, because the capacitance stays in inversion
* longer where the devices are fast. The inverter is skewed high to answer
* early on the slow edge.
* rsb = not(up dn + enb)
Nmp_e1  enb  en   vdd  vdd pmos_lvt nfin=3 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_e1  enb  en   vss  vss nmos_lvt nfin=3 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_r4  rp   enb  vdd  vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vtsigma,1)} $ twice the gate fins to keep the release edge
Nmp_r1  rsb  up   rp   vdd pmos_lvt nfin=3 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_r2  rsb  dn   rp   vdd pmos_lvt nfin=3 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_r1  rsb  up   rx   vss nmos_lvt nfin=6 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_r2  rx   dn   vss  vss nmos_lvt nfin=6 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_r4  rsb  enb  vss  vss nmos_lvt nfin=3 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmc_rs  vss  rsb  vss  vss nmos_lvt nfin=25 l=200n delvtrand={agauss(0,vtsigma,1)} $ load capacitor, sets the overlap
Nmp_r3  rst  rsb  vdd  vdd pmos_lvt nfin=12 l=20n delvtrand={agauss(0,vtsigma,1)} $ skewed high
Nmn_r3  rst  rsb  vss  vss nmos_lvt nfin=3 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Wire load
* ------------------------------------------------------------------------------
Cw_ux   ux   vss {cwire}
Cw_xu   xu   vss {cwire}
Cw_yu   yu   vss {cwire}
Cw_uy   uy   vss {cwire}
Cw_up   up   vss {cwire}
Cw_upb  upb  vss {cwire}
Cw_dx   dx   vss {cwire}
Cw_xd   xd   vss {cwire}
Cw_yd   yd   vss {cwire}
Cw_dy   dy   vss {cwire}
Cw_dn   dn   vss {cwire}
Cw_dnb  dnb  vss {cwire}
Cw_enb  enb  vss {cwire}
Cw_rp   rp   vss {cwire}
Cw_rsb  rsb  vss {cwire}
Cw_rx   rx   vss {cwire}
Cw_rst  rst  vss {cwire}

.ends pfd
