* ==============================================================================
*  filter_noise.sp  noise at the LDO input in lock
* ==============================================================================

.param vtsigma=0

* Some seeds need source stepping to find the operating point, which a 10 GOhm
* shunt on every node lets ngspice finish.
.option rshunt=1e10

* ------------------------------------------------------------------------------
*  Supplies and DC path for vctrl
* ------------------------------------------------------------------------------
* 1 kH from 0.25 V holds the operating point of vctrl and is open above a few
* hertz, so the filter and the pump set the impedance that the noise sees.
Vdd    vdd   0   {vdd} ac 0
Vc     vc    0   0.25
Lhold  vc    vctrl 1e3

* ------------------------------------------------------------------------------
*  Logic levels through 1 kOhm, pump enabled and idle, vsel = 0, pre low
* ------------------------------------------------------------------------------
Vt0    t0s   0   {vdd*t0}
Vt1    t1s   0   {vdd*t1}
Vt2    t2s   0   {vdd*t2}
Rt0    t0s   t0   1k
Rt1    t1s   t1   1k
Rt2    t2s   t2   1k
Rup    0     up   1k
Rupb   vdd   upb  1k
Rdn    0     dn   1k
Rdnb   vdd   dnb  1k
Ren    vdd   en   1k
Rben   vdd   ben  1k
Rsel0  0     vsel0 1k
Rsel1  0     vsel1 1k
Rsel2  0     vsel2 1k
Rpre   0     pre   1k
Rb0    0     b0   1k
Rb1    0     b1   1k
Rb2    0     b2   1k

* ------------------------------------------------------------------------------
*  Bias, pump, filter, vset and the LDO input device
* ------------------------------------------------------------------------------
xbias  ben   icp   ldo   vdd 0 bias
Nldo   ldo   ldo   vdd   vdd pmos_lvt nfin=4 l=40n delvtrand={agauss(0,vtsigma,1)}
xpump  up upb dn dnb b0 b1 b2 en vctrl icp vdd 0 charge_pump
xfilt  vctrl c1 t0 t1 t2 vdd 0 loop_filter
xvset  vsel0 vsel1 vsel2 pre vin vctrl c1 vdd 0 vset
Nvin   0     vin   tail  vdd pmos_lvt nfin=64 l=40n delvtrand={agauss(0,vtsigma,1)}
Vtail  tail  0     0.55

.noise v(vin) Vdd dec 10 100k 100meg
