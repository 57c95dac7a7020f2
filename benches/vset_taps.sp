* ==============================================================================
*  vset_taps.sp  LDO taps and precharge levels of the set-voltage ladder
* ==============================================================================

.param vtsigma=0
.option rshunt=1e10

* ------------------------------------------------------------------------------
*  Supplies and logic levels
* ------------------------------------------------------------------------------
* The bench sets the select code (s0 s1 s2) and pre. With pre low vctrl is
* held at 0.25 V through 1 MOhm, so the LDO input shows the tap. With pre high
* the precharge alone sets vctrl and the C1 node.
Vdd    vdd   0   {vdd}
Vs0    s0s   0   {vdd*s0}
Vs1    s1s   0   {vdd*s1}
Vs2    s2s   0   {vdd*s2}
Vpr    prs   0   {vdd*prech}
Rs0    s0s   vsel0 1k
Rs1    s1s   vsel1 1k
Rs2    s2s   vsel2 1k
Rpr    prs   pre   1k
Vc     vc    0     0.25
Rc     vc    vctrl 1meg
Rt0    0     t0   1k
Rt1    vdd   t1   1k
Rt2    0     t2   1k

* ------------------------------------------------------------------------------
*  vset with the filter and the LDO input device
* ------------------------------------------------------------------------------
xfilt  vctrl c1 t0 t1 t2 vdd 0 loop_filter
xvset  vsel0 vsel1 vsel2 pre vin vctrl c1 vdd 0 vset
Nvin   0     vin   tail  vdd pmos_lvt nfin=64 l=40n delvtrand={agauss(0,vtsigma,1)}
Vtail  tail  0     0.55

.op
