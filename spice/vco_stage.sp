* ==============================================================================
*  vco_stage.sp  current-starved ring inverter, 3-bit band
* ==============================================================================

.subckt vco_stage in out vreg vss en enb bn0 bn1 bn2 bp0 bp1 bp2

* core inverter
Nmp         out      in       hp       vreg  pmos_lvt nfin=192 l=40n delvtrand={agauss(0,vtsigma,1)}  $ long channel for flicker and matching
Nmn         out      in       fn       vss   nmos_lvt nfin=192 l=40n delvtrand={agauss(0,vtsigma,1)}

* head fingers
Nhb         hp       enb      vreg     vreg  pmos_lvt nfin=15  l=40n delvtrand={agauss(0,vtsigma,1)}  $ base finger, sets code 0
Nh0         hp       bp0      vreg     vreg  pmos_lvt nfin=2   l=40n delvtrand={agauss(0,vtsigma,1)}
Nh1         hp       bp1      vreg     vreg  pmos_lvt nfin=4   l=40n delvtrand={agauss(0,vtsigma,1)}
Nh2         hp       bp2      vreg     vreg  pmos_lvt nfin=8   l=40n delvtrand={agauss(0,vtsigma,1)}

* foot fingers
Nfb         fn       en       vss      vss   nmos_lvt nfin=15  l=40n delvtrand={agauss(0,vtsigma,1)}
Nf0         fn       bn0      vss      vss   nmos_lvt nfin=2   l=40n delvtrand={agauss(0,vtsigma,1)}
Nf1         fn       bn1      vss      vss   nmos_lvt nfin=4   l=40n delvtrand={agauss(0,vtsigma,1)}
Nf2         fn       bn2      vss      vss   nmos_lvt nfin=8   l=40n delvtrand={agauss(0,vtsigma,1)}

* wire load
Cw_out  out  vss {cwire}
Cw_hp   hp   vss {cwire}
Cw_fn   fn   vss {cwire}

.ends vco_stage
