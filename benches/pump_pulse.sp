* ==============================================================================
*  pump_pulse.sp  charge of 100 ps pump pulses into held vctrl
* ==============================================================================

.param vtsigma=0
.param tw=100p tr=20p

* ------------------------------------------------------------------------------
*  Supplies, bias and held vctrl
* ------------------------------------------------------------------------------
Vdd    vdd   0   {vdd}
Vc     vc    0   0.25
Vm     vc    out 0
Rben   vdd   ben 1k
xbias  ben   icp ldo vdd 0 bias
Nldo   ldo   ldo vdd vdd pmos_lvt nfin=4 l=40n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Logic drive, code 4
* ------------------------------------------------------------------------------
* UP alone at 2 ns, DN alone at 4 ns, both together at 6 ns. Widths are taken
* at half swing.
Vup    ups   0   PWL(0 0 {2n-tr/2} 0 {2n+tr/2} {vdd} {2n+tw-tr/2} {vdd} {2n+tw+tr/2} 0
+                    {6n-tr/2} 0 {6n+tr/2} {vdd} {6n+tw-tr/2} {vdd} {6n+tw+tr/2} 0)
Vupb   upbs  0   PWL(0 {vdd} {2n-tr/2} {vdd} {2n+tr/2} 0 {2n+tw-tr/2} 0 {2n+tw+tr/2} {vdd}
+                    {6n-tr/2} {vdd} {6n+tr/2} 0 {6n+tw-tr/2} 0 {6n+tw+tr/2} {vdd})
Vdn    dns   0   PWL(0 0 {4n-tr/2} 0 {4n+tr/2} {vdd} {4n+tw-tr/2} {vdd} {4n+tw+tr/2} 0
+                    {6n-tr/2} 0 {6n+tr/2} {vdd} {6n+tw-tr/2} {vdd} {6n+tw+tr/2} 0)
Vdnb   dnbs  0   PWL(0 {vdd} {4n-tr/2} {vdd} {4n+tr/2} 0 {4n+tw-tr/2} 0 {4n+tw+tr/2} {vdd}
+                    {6n-tr/2} {vdd} {6n+tr/2} 0 {6n+tw-tr/2} 0 {6n+tw+tr/2} {vdd})
Rup    ups   up   200
Rupb   upbs  upb  200
Rdn    dns   dn   200
Rdnb   dnbs  dnb  200
Ven    en    0    {vdd}
Vb2    b2    0    {vdd}

xpump  up upb dn dnb 0 0 b2 en out icp vdd 0 charge_pump

.tran 1p 8n 0 1p
.option method=trap
