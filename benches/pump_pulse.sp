* ==============================================================================
*  pump_pulse.sp  charge of pump pulses into held vctrl
* ==============================================================================

.param vtsigma=0

* Some seeds need source stepping to find the operating point, which a 10 GOhm
* shunt on every node lets ngspice finish.
.option rshunt=1e10
.param tr=20p t0=0

* ------------------------------------------------------------------------------
*  Supplies, bias and held vctrl
* ------------------------------------------------------------------------------
* The bench sets the code (b0 b1 b2), the held vctrl (vhold) and vtsigma.
Vdd    vdd   0   {vdd}
Vc     vc    0   {vhold}
Vm     vc    out 0
Rben   vdd   ben 1k
xbias  ben   icp ldo vdd 0 bias
Nldo   ldo   ldo vdd vdd pmos_lvt nfin=4 l=40n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Logic drive
* ------------------------------------------------------------------------------
* UP and DN together for 1 ns at 3 ns and 2 ns at 8 ns, UP alone for 1 ns at
* 14 ns and 2 ns at 19 ns, all t0 later. The difference of each pair of
* charges is one nanosecond of current with the edge charge removed. Widths are taken at
* half swing.
Vup    ups   0   PWL(0 0 {t0+3n-tr/2} 0 {t0+3n+tr/2} {vdd} {t0+4n-tr/2} {vdd} {t0+4n+tr/2} 0
+                    {t0+8n-tr/2} 0 {t0+8n+tr/2} {vdd} {t0+10n-tr/2} {vdd} {t0+10n+tr/2} 0
+                    {t0+14n-tr/2} 0 {t0+14n+tr/2} {vdd} {t0+15n-tr/2} {vdd} {t0+15n+tr/2} 0
+                    {t0+19n-tr/2} 0 {t0+19n+tr/2} {vdd} {t0+21n-tr/2} {vdd} {t0+21n+tr/2} 0)
Vupb   upbs  0   PWL(0 {vdd} {t0+3n-tr/2} {vdd} {t0+3n+tr/2} 0 {t0+4n-tr/2} 0 {t0+4n+tr/2} {vdd}
+                    {t0+8n-tr/2} {vdd} {t0+8n+tr/2} 0 {t0+10n-tr/2} 0 {t0+10n+tr/2} {vdd}
+                    {t0+14n-tr/2} {vdd} {t0+14n+tr/2} 0 {t0+15n-tr/2} 0 {t0+15n+tr/2} {vdd}
+                    {t0+19n-tr/2} {vdd} {t0+19n+tr/2} 0 {t0+21n-tr/2} 0 {t0+21n+tr/2} {vdd})
Vdn    dns   0   PWL(0 0 {t0+3n-tr/2} 0 {t0+3n+tr/2} {vdd} {t0+4n-tr/2} {vdd} {t0+4n+tr/2} 0
+                    {t0+8n-tr/2} 0 {t0+8n+tr/2} {vdd} {t0+10n-tr/2} {vdd} {t0+10n+tr/2} 0)
Vdnb   dnbs  0   PWL(0 {vdd} {t0+3n-tr/2} {vdd} {t0+3n+tr/2} 0 {t0+4n-tr/2} 0 {t0+4n+tr/2} {vdd}
+                    {t0+8n-tr/2} {vdd} {t0+8n+tr/2} 0 {t0+10n-tr/2} 0 {t0+10n+tr/2} {vdd})
Rup    ups   up   200
Rupb   upbs  upb  200
Rdn    dns   dn   200
Rdnb   dnbs  dnb  200
Cup    up    0    {cwire}
Cupb   upb   0    {cwire}
Cdn    dn    0    {cwire}
Cdnb   dnb   0    {cwire}
Ven    ens   0    {vdd}
Vb0    b0s   0    {vdd*b0}
Vb1    b1s   0    {vdd*b1}
Vb2    b2s   0    {vdd*b2}
Ren    ens   en   1k
Rb0    b0s   b0   1k
Rb1    b1s   b1   1k
Rb2    b2s   b2   1k
Cen    en    0    {cwire}
Cb0    b0    0    {cwire}
Cb1    b1    0    {cwire}
Cb2    b2    0    {cwire}

xpump  up upb dn dnb b0 b1 b2 en out icp vdd 0 charge_pump

.tran 2p 24n 0 5p
.option method=trap
