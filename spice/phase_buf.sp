* ==============================================================================
*  phase_buf.sp  ring phase buffer, vreg to vdd level
* ==============================================================================

.subckt phase_buf in out vreg vdd vss

* vreg inverter
Nip  inb  in   vreg vreg pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Nin  inb  in   vss  vss  nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}

* level restorer
* The pull-downs see only vreg on their gates, so they are made eight times
* the cross-coupled pull-ups to win at vreg 0.40 V and vdd 0.735 V.
Nrn  xb   in   vss  vss  nmos_lvt nfin=8 l=20n delvtrand={agauss(0,vtsigma,1)}
Nrnb x    inb  vss  vss  nmos_lvt nfin=8 l=20n delvtrand={agauss(0,vtsigma,1)}
Nrp  xb   x    vdd  vdd  pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}
Nrpb x    xb   vdd  vdd  pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}

* output driver
Nop  out  xb   vdd  vdd  pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Non  out  xb   vss  vss  nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}

* wire load
Cw_inb  inb  vss {cwire}
Cw_x    x    vss {cwire}
Cw_xb   xb   vss {cwire}
Cw_out  out  vss {cwire}

.ends phase_buf
