* ==============================================================================
*  pump_clamp.sp  vctrl with the pump driving up continuously
* ==============================================================================

.param vtsigma=0

* Some seeds need source stepping to find the operating point, which a 10 GOhm
* shunt on every node lets ngspice finish.
.option rshunt=1e10

* ------------------------------------------------------------------------------
*  Supplies and bias
* ------------------------------------------------------------------------------
Vdd    vdd   0   {vdd}
Rben   vdd   ben 1k
xbias  ben   icp ldo vdd 0 bias
Nldo   ldo   ldo vdd vdd pmos_lvt nfin=4 l=40n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  vctrl load
* ------------------------------------------------------------------------------
* 5 pF in place of the filter, so that code 7 reaches the clamp within
* 20 ns at every corner. 100 MOhm from 0.25 V sets the operating point and draws under 1 nA.
Cv     vctrl 0   {5p*cscale}
Rv     vctrl vst 100meg
Vst    vst   0   0.25

* ------------------------------------------------------------------------------
*  Logic drive, code 7, UP from 1 ns on
* ------------------------------------------------------------------------------
Vup    ups   0   PWL(0 0 0.99n 0 1.01n {vdd})
Vupb   upbs  0   PWL(0 {vdd} 0.99n {vdd} 1.01n 0)
Rup    ups   up   200
Rupb   upbs  upb  200
Rdn    0     dn   1k
Rdnb   vdd   dnb  1k
Cup    up    0    {cwire}
Cupb   upb   0    {cwire}
Ven    en    0    {vdd}

xpump  up upb dn dnb vdd vdd vdd en vctrl icp vdd 0 charge_pump

* Error control on, which the default chgtol of 1e-14 C leaves off, so the
* ramp takes 50 ps steps. vctrl at the clamp reads 314.244 mV against
* 314.258 mV at fixed 10 ps steps (pump bench, tt, schematic, 05:29 UTC).
.tran 5p 30n 0 50p
.option method=trap chgtol=1e-20 trtol=1
