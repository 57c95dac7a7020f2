* ==============================================================================
*  vco_tran.sp  coupled ring, phase buffers and mode flops
* ==============================================================================

.include {header}
.include {netlist}
{parents}
.param vtsigma=0

* supplies
Vdd  vdd  0 PWL(0 0 0.1n {{vdd}})
{supply}

* band, preset and fallback through source impedance
Vb0  sb0  0 PWL({band0})
Vb1  sb1  0 PWL({band1})
Vb2  sb2  0 PWL({band2})
Rb0  sb0  band0    500
Rb1  sb1  band1    500
Rb2  sb2  band2    500
Vpr  spr  0 PULSE({{vdd}} 0 {preset_ns}n 20p 20p 1 2)
Rpr  spr  preset   500
Vfb  sfb  0 {fallback}
Rfb  sfb  fallback 500
Cw_band0    band0    0 {{cwire}}
Cw_band1    band1    0 {{cwire}}
Cw_band2    band2    0 {{cwire}}
Cw_preset   preset   0 {{cwire}}
Cw_fallback fallback 0 {{cwire}}

* ring
Xring vreg 0 band0 band1 band2 preset fallback a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2 vco_ring

* phase buffers
Xp00 a0 ph00 vreg vdd 0 phase_buf
Xp01 d2 ph01 vreg vdd 0 phase_buf
Xp02 c2 ph02 vreg vdd 0 phase_buf
Xp03 b2 ph03 vreg vdd 0 phase_buf
Xp04 a2 ph04 vreg vdd 0 phase_buf
Xp05 d1 ph05 vreg vdd 0 phase_buf
Xp06 c1 ph06 vreg vdd 0 phase_buf
Xp07 b1 ph07 vreg vdd 0 phase_buf
Xp08 a1 ph08 vreg vdd 0 phase_buf
Xp09 d0 ph09 vreg vdd 0 phase_buf
Xp10 c0 ph10 vreg vdd 0 phase_buf
Xp11 b0 ph11 vreg vdd 0 phase_buf

* mode flops, word d0 b2 c0 c2
Xm3 ph09 ph00 preset q3 vdd 0 mode_flop
Xm2 ph03 ph00 preset q2 vdd 0 mode_flop
Xm1 ph10 ph00 preset q1 vdd 0 mode_flop
Xm0 ph02 ph00 preset q0 vdd 0 mode_flop

* dummy loads for the remaining phases
* Each output gets a gate load near that of a flop data input. ph00 already
* drives four flop clocks and stands in for the divider input.
Nl01p l01 ph01 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Nl01n l01 ph01 0 0 nmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Cw_l01 l01 0 {{cwire}}
Nl04p l04 ph04 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Nl04n l04 ph04 0 0 nmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Cw_l04 l04 0 {{cwire}}
Nl05p l05 ph05 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Nl05n l05 ph05 0 0 nmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Cw_l05 l05 0 {{cwire}}
Nl06p l06 ph06 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Nl06n l06 ph06 0 0 nmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Cw_l06 l06 0 {{cwire}}
Nl07p l07 ph07 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Nl07n l07 ph07 0 0 nmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Cw_l07 l07 0 {{cwire}}
Nl08p l08 ph08 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Nl08n l08 ph08 0 0 nmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Cw_l08 l08 0 {{cwire}}
Nl11p l11 ph11 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Nl11n l11 ph11 0 0 nmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Cw_l11 l11 0 {{cwire}}

.options method=trap
.tran {step}p {stop_ns}n uic
.save v(vreg) i(vdd) i(vsup) v(q0) v(q1) v(q2) v(q3)
+ v(ph00) v(ph01) v(ph02) v(ph03) v(ph04) v(ph05) v(ph06) v(ph07) v(ph08) v(ph09) v(ph10) v(ph11)
{saves}
.end
