* ==============================================================================
*  ldo.sp  ring supply regulator, vreg = 2 x vin
* ==============================================================================

.subckt ldo vin vreg en vdd vss ibias

* enable inverter
Nmenp  enb   en    vdd   vdd pmos_lvt nfin=1    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmenn  enb   en    vss   vss nmos_lvt nfin=1    l=20n delvtrand={agauss(0,vtsigma,1)}

* bias input, 2.5 uA a fin
Nmbias ibias ibias vdd   vdd pmos_lvt nfin=4    l=40n delvtrand={agauss(0,vtsigma,1)}

* tail gate switch
Nmtgs  tailg enb   ibias vdd pmos_lvt nfin=1    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmtgu  tailg en    vdd   vdd pmos_lvt nfin=1    l=20n delvtrand={agauss(0,vtsigma,1)}

* error amplifier
* The tail runs at 32 x ibias (320 uA) for low input noise and a gate pole
* well above crossover. The wide inputs sit in weak inversion, which leaves the
* tail about 0.1 V of headroom at ss with vin 0.3 V.
Nmtail tail  tailg vdd   vdd pmos_lvt nfin=128  l=40n delvtrand={agauss(0,vtsigma,1)}
Nmin1  mir   fb    tail  vdd pmos_lvt nfin=64   l=40n delvtrand={agauss(0,vtsigma,1)}
Nmin2  gate  vin   tail  vdd pmos_lvt nfin=64   l=40n delvtrand={agauss(0,vtsigma,1)}
Nmld1  mir   mir   foot  vss nmos_lvt nfin=64   l=80n delvtrand={agauss(0,vtsigma,1)}  $ long for output resistance
Nmld2  gate  mir   foot  vss nmos_lvt nfin=64   l=80n delvtrand={agauss(0,vtsigma,1)}
Nmfoot foot  en    vss   vss nmos_lvt nfin=128  l=20n delvtrand={agauss(0,vtsigma,1)}  $ 10 mV drop

* pass device
* Sized for 6 mA at ss with about 75 mV across it and the gate near 0.25 V.
Nmpass vreg  gate  vdd   vdd pmos_lvt nfin=2000 l=20n delvtrand={agauss(0,vtsigma,1)}

* shutdown clamps
Nmoffg gate  en    vdd   vdd pmos_lvt nfin=4    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmoffv vreg  enb   vss   vss nmos_lvt nfin=8    l=20n delvtrand={agauss(0,vtsigma,1)}

* feedback divider, 0.4 mA bleed at 0.6 V
Rtop   vreg  fb    {750*rscale}
Rbot   fb    vss   {750*rscale}

* compensation
* Ccomp splits the gate and output poles, so the crossover depends little on
* the load. Cff adds phase lead near crossover for light load at ff.
Ccomp  gate  vreg  {0.25p*cscale}
Cff    vreg  fb    {0.5p*cscale}

* decoupling
Cdec   vreg  vss   {20p*cscale}

Cw_enb   enb   vss {cwire}
Cw_tailg tailg vss {cwire}
Cw_tail  tail  vss {cwire}
Cw_mir   mir   vss {cwire}
Cw_foot  foot  vss {cwire}
Cw_gate  gate  vss {cwire}
Cw_fb    fb    vss {cwire}
Cw_vreg  vreg  vss {cwire}

.ends ldo
