* ==============================================================================
*  filter_r1.sp  R1 of the loop filter at one trim code
* ==============================================================================

.param vtsigma=0

* ------------------------------------------------------------------------------
*  10 mV across R1 at the operating level of vctrl
* ------------------------------------------------------------------------------
* The bench sets the trim code (t0 t1 t2). Vm meters the current through R1.
Vdd    vdd   0   {vdd}
Vc     vc    0   0.255
Vm     vc    vctrl 0
Vc1    c1    0   0.245
Vt0    t0s   0   {vdd*t0}
Vt1    t1s   0   {vdd*t1}
Vt2    t2s   0   {vdd*t2}
Rt0    t0s   t0   1k
Rt1    t1s   t1   1k
Rt2    t2s   t2   1k

xfilt  vctrl c1 t0 t1 t2 vdd 0 loop_filter

.op
