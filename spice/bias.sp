* ==============================================================================
*  bias.sp  threshold-referenced 10 uA bias currents
* ==============================================================================

.subckt bias en ibias_cp ibias_ldo vdd vss

* ------------------------------------------------------------------------------
*  Enable
* ------------------------------------------------------------------------------
Nenp   enb  en   vdd  vdd  pmos_lvt nfin=1  l=20n  delvtrand={agauss(0,vtsigma,1)}
Nenn   enb  en   vss  vss  nmos_lvt nfin=1  l=20n  delvtrand={agauss(0,vtsigma,1)}
Nclp   pg   en   vdd  vdd  pmos_lvt nfin=1  l=20n  delvtrand={agauss(0,vtsigma,1)}
Ncln   fb   enb  vss  vss  nmos_lvt nfin=1  l=20n  delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Reference loop
* ------------------------------------------------------------------------------
* The current is Vgs(Nref) / Rref, so Icp tracks 1 / rscale and Icp x R1
* at a fixed R1 code does not move with the resistor spread.
Nref   fb   vg   vss  vss  nmos_lvt nfin=8  l=40n  delvtrand={agauss(0,vtsigma,1)}
Nfol   pg   fb   vg   vss  nmos_lvt nfin=32 l=20n  delvtrand={agauss(0,vtsigma,1)}
Rref   vg   vss  {26.5k*rscale}
Npdi   pg   pg   vdd  vdd  pmos_lvt nfin=8  l=40n  delvtrand={agauss(0,vtsigma,1)}
Npmo   fb   pg   vdd  vdd  pmos_lvt nfin=8  l=40n  delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Start-up
* ------------------------------------------------------------------------------
* A double mirror copy holds sense high while the loop runs. With no current
* pg sits at vdd, the long pull-down wins and Nstp feeds the reference drain.
Npsn   sense pg   vdd  vdd  pmos_lvt nfin=16 l=40n  delvtrand={agauss(0,vtsigma,1)}
Nsnk   sense pg   sen  vss  nmos_lvt nfin=1  l=200n delvtrand={agauss(0,vtsigma,1)}
Nsne   sen   en   vss  vss  nmos_lvt nfin=1  l=20n  delvtrand={agauss(0,vtsigma,1)}
Nsnp   sense en   vdd  vdd  pmos_lvt nfin=1  l=20n  delvtrand={agauss(0,vtsigma,1)}
Nstp   fb    sense vdd vdd  pmos_lvt nfin=1  l=40n  delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Outputs
* ------------------------------------------------------------------------------
* The pump current is copied by a second follower with its own Rref, so a
* threshold offset moves it by only 15 mV over vg (0.27 V). A plain mirror of
* Nref in weak inversion moved it by 40 %.
Nocp   ibias_cp  fb scp vss nmos_lvt nfin=32 l=20n delvtrand={agauss(0,vtsigma,1)}
Rcp    scp       vss    {26.5k*rscale}
Noldo  ibias_ldo vg vss vss nmos_lvt nfin=8 l=40n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Wire load
* ------------------------------------------------------------------------------
Cw_enb       enb       vss {cwire}
Cw_pg        pg        vss {cwire}
Cw_fb        fb        vss {cwire}
Cw_vg        vg        vss {cwire}
Cw_sense     sense     vss {cwire}
Cw_sen       sen       vss {cwire}
Cw_ibias_cp  ibias_cp  vss {cwire}
Cw_ibias_ldo ibias_ldo vss {cwire}
Cw_scp       scp       vss {cwire}

.ends bias
