* ==============================================================================
*  filter_leak.sp  leakage out of vctrl and C1 with the loop held
* ==============================================================================

.param vtsigma=0

* With the pump disabled at -40 C its internal nodes float on femtoamperes and
* the operating point does not converge. A 10 GOhm shunt on every node fixes
* that and adds at most 30 pA to the metered current.
.option rshunt=1e10

* ------------------------------------------------------------------------------
*  Supplies and held vctrl
* ------------------------------------------------------------------------------
* The bench sets the trim code (t0 t1 t2) and the pump state (enable, upon,
* dnon). Vm meters everything that leaves vctrl and the C1 node, which sits at
* vctrl through R1.
Vdd    vdd   0   {vdd}
Vc     vc    0   0.25
Vm     vc    vctrl 0

* ------------------------------------------------------------------------------
*  Logic levels through 1 kOhm
* ------------------------------------------------------------------------------
Vt0    t0s   0   {vdd*t0}
Vt1    t1s   0   {vdd*t1}
Vt2    t2s   0   {vdd*t2}
Vup    ups   0   {vdd*upon}
Vupb   upbs  0   {vdd*(1-upon)}
Vdn    dns   0   {vdd*dnon}
Vdnb   dnbs  0   {vdd*(1-dnon)}
Ven    ens   0   {vdd*enable}
Rt0    t0s   t0   1k
Rt1    t1s   t1   1k
Rt2    t2s   t2   1k
Rup    ups   up   1k
Rupb   upbs  upb  1k
Rdn    dns   dn   1k
Rdnb   dnbs  dnb  1k
Ren    ens   en   1k
Rben   vdd   ben  1k
Rsel0  0     vsel0 1k
Rsel1  0     vsel1 1k
Rsel2  0     vsel2 1k
Rpre   0     pre   1k

* ------------------------------------------------------------------------------
*  Pump at code 0, filter, vset in its lock state
* ------------------------------------------------------------------------------
* The LDO input is loaded with a copy of the LDO input pair device.
xbias  ben   icp   ldo   vdd 0 bias
Nldo   ldo   ldo   vdd   vdd pmos_lvt nfin=4 l=40n delvtrand={agauss(0,vtsigma,1)}
xpump  up upb dn dnb 0 0 0 en vctrl icp vdd 0 charge_pump
xfilt  vctrl c1 t0 t1 t2 vdd 0 loop_filter
xvset  vsel0 vsel1 vsel2 pre vin vctrl c1 vdd 0 vset
Nvin   0     vin   tail  vdd pmos_lvt nfin=64 l=40n delvtrand={agauss(0,vtsigma,1)}
Vtail  tail  0     0.55

.dc Vc 0.20 0.30 0.01
