* ==============================================================================
*  ldo.sp  ring supply regulator, vreg = 2 x vin
* ==============================================================================

.subckt ldo vin vreg en vdd vss ibias

* ------------------------------------------------------------------------------
*  Enable and bias
* ------------------------------------------------------------------------------
Nmenp  enb   en    vdd   vdd pmos_lvt nfin=1   l=20n  delvtrand={agauss(0,vtsigma,1)}
Nmenn  enb   en    vss   vss nmos_lvt nfin=1   l=20n  delvtrand={agauss(0,vtsigma,1)}

* 2.5 uA a fin
Nmbias ibias ibias vdd   vdd pmos_lvt nfin=4   l=40n  delvtrand={agauss(0,vtsigma,1)}
Nmtgs  tailg enb   ibias vdd pmos_lvt nfin=1   l=20n  delvtrand={agauss(0,vtsigma,1)}
Nmtgu  tailg en    vdd   vdd pmos_lvt nfin=1   l=20n  delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  First stage
* ------------------------------------------------------------------------------
* 400 uA tail. Every device runs in weak inversion, so the NMOS mirror sits
* near 0.22 V and the first-stage output at 0.20 to 0.27 V at ss, which keeps
* the input pair in saturation down to vin 0.2 V. fb drives the output side,
* because the gate driver inverts.
* The stage's channel noise sets vreg's noise (the pair and the mirror give
* equal shares in weak inversion) and falls as the root of the tail current.
* The stage is therefore twenty times a 20 uA stage, with every width and
* Cz times twenty and Rz over twenty, so each node keeps its voltage and every pole
* and zero of the loop stays where it was.
Nmtail tail  tailg vdd   vdd pmos_lvt nfin=160 l=40n  delvtrand={agauss(0,vtsigma,1)}  $ 400 uA
Nmin1  mir   vin   tail  vdd pmos_lvt nfin=1280 l=80n  delvtrand={agauss(0,vtsigma,1)}  $ weak inversion, 0.16 uA a fin
Nmin2  o1    fb    tail  vdd pmos_lvt nfin=1280 l=80n  delvtrand={agauss(0,vtsigma,1)}  $ matches Nmin1
Nmld1  mir   mir   vss   vss nmos_lvt nfin=1280 l=160n delvtrand={agauss(0,vtsigma,1)}  $ long for gain, 0.22 V at ss
Nmld2  o1    mir   vss   vss nmos_lvt nfin=1280 l=160n delvtrand={agauss(0,vtsigma,1)}  $ matches Nmld1

* lag-lead
* The stage gives its full gain (20 to 40) at low frequency for accuracy and
* gm x Rz (2 to 3) above 13 MHz, so the output capacitor sets a single pole up
* to the crossover (8 to 600 MHz over corner, tap and ring load).
Rz     o1    oz    {500*rscale}                                $ gm x Rz 2 to 3
Cz     oz    vss   {24p*cscale}                                 $ zero at 13 MHz

* ------------------------------------------------------------------------------
*  Gate driver
* ------------------------------------------------------------------------------
* Ndrv sinks from a diode that the pass device mirrors 50 to 1. The gate then
* follows vdd at every frequency, which is what rejects the supply. The fixed
* 20 uA source keeps Ndrv between 25 and 65 uA over the whole load, so its gate
* (the first-stage output) moves little and the first stage stays balanced.
Nmdrv  gate  o1    vss   vss nmos_lvt nfin=64  l=40n  delvtrand={agauss(0,vtsigma,1)}  $ weak inversion
Nmdio  gate  gate  vdd   vdd pmos_lvt nfin=16  l=40n  delvtrand={agauss(0,vtsigma,1)}
Nmfix  gate  tailg vdd   vdd pmos_lvt nfin=8   l=40n  delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Pass device
* ------------------------------------------------------------------------------
* 3.2 mA at ss with the gate at vss and 65 mV across it. 40 nm halves the
* leakage of 20 nm (2 nA a fin at ss with the gate at vdd).
Nmpass vreg  gate  vdd   vdd pmos_lvt nfin=800 l=40n  delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Shutdown clamps
* ------------------------------------------------------------------------------
Nmoffg gate  en    vdd   vdd pmos_lvt nfin=4   l=20n  delvtrand={agauss(0,vtsigma,1)}
Nmoffo o1    enb   vss   vss nmos_lvt nfin=2   l=20n  delvtrand={agauss(0,vtsigma,1)}
Nmoffv vreg  enb   vss   vss nmos_lvt nfin=8   l=20n  delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Feedback divider and output capacitor
* ------------------------------------------------------------------------------
* The 0.2 to 0.3 mA bleed is the least load, which keeps the pass device
* conducting when ring A runs alone at band 0 (about 0.05 mA).
Rtop   vreg  fb    {1k*rscale}
Rbot   fb    vss   {1k*rscale}
Cdec   vreg  vss   {40p*cscale}

* ------------------------------------------------------------------------------
*  Wire load
* ------------------------------------------------------------------------------
Cw_enb   enb   vss {cwire}
Cw_tailg tailg vss {cwire}
Cw_tail  tail  vss {cwire}
Cw_mir   mir   vss {cwire}
Cw_o1    o1    vss {cwire}
Cw_oz    oz    vss {cwire}
Cw_gate  gate  vss {cwire}
Cw_fb    fb    vss {cwire}
Cw_vreg  vreg  vss {cwire}

.ends ldo
