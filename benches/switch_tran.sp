* ==============================================================================
*  switch_tran.sp  coupled ring switched into fallback and restarted
* ==============================================================================
.include {header}
.include {netlist}
{parents}
.param vtsigma=0

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------
Vdd  vdd  0 PWL(0 0 0.1n {{vdd}})
{supply}

* ------------------------------------------------------------------------------
*  Band, preset and fallback through source impedance
* ------------------------------------------------------------------------------
Vb0  sb0  0 PWL(0 0 0.1n {band0})
Vb1  sb1  0 PWL(0 0 0.1n {band1})
Vb2  sb2  0 PWL(0 0 0.1n {band2})
Rb0  sb0  band0    500
Rb1  sb1  band1    500
Rb2  sb2  band2    500
Vpr  spr  0 PWL({preset})
Rpr  spr  preset   500
Vfb  sfb  0 PWL({fallback})
Rfb  sfb  fallback 500
Cw_band0    band0    0 {{cwire}}
Cw_band1    band1    0 {{cwire}}
Cw_band2    band2    0 {{cwire}}
Cw_preset   preset   0 {{cwire}}
Cw_fallback fallback 0 {{cwire}}

* ------------------------------------------------------------------------------
*  Start state of the ring
* ------------------------------------------------------------------------------
* With the ASAP7 models an .ic does not hold a ring node, so every node is
* clamped through 1 S to its share of vreg until the clamp ramps off.
Vstart start 0 PWL({start})
{clamps}

* ------------------------------------------------------------------------------
*  Ring and phase buffers, 330 degree map
* ------------------------------------------------------------------------------
Xring vreg 0 band0 band1 band2 preset fallback a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2 vco_ring

Xp00 a0 ph00 vreg vdd 0 0 phase_buf
Xp01 d2 ph01 vreg vdd 0 fallback phase_buf
Xp02 c2 ph02 vreg vdd 0 fallback phase_buf
Xp03 b2 ph03 vreg vdd 0 fallback phase_buf
Xp04 a2 ph04 vreg vdd 0 0 phase_buf
Xp05 d1 ph05 vreg vdd 0 fallback phase_buf
Xp06 c1 ph06 vreg vdd 0 fallback phase_buf
Xp07 b1 ph07 vreg vdd 0 fallback phase_buf
Xp08 a1 ph08 vreg vdd 0 0 phase_buf
Xp09 d0 ph09 vreg vdd 0 fallback phase_buf
Xp10 c0 ph10 vreg vdd 0 fallback phase_buf
Xp11 b0 ph11 vreg vdd 0 fallback phase_buf

* ------------------------------------------------------------------------------
*  Internal clock and dummy buffers, as in guilloche_core
* ------------------------------------------------------------------------------
Xpclk a0 clk vreg vdd 0 0 phase_buf
Xda1 a1 duma1 vreg vdd 0 0 phase_buf
Xda2 a2 duma2 vreg vdd 0 0 phase_buf
Xdb0 b0 dumb0 vreg vdd 0 fallback phase_buf
Xdb1 b1 dumb1 vreg vdd 0 fallback phase_buf
Xdb2 b2 dumb2 vreg vdd 0 fallback phase_buf
Xdc0 c0 dumc0 vreg vdd 0 fallback phase_buf
Xdc1 c1 dumc1 vreg vdd 0 fallback phase_buf
Xdc2 c2 dumc2 vreg vdd 0 fallback phase_buf
Xdd0 d0 dumd0 vreg vdd 0 fallback phase_buf
Xdd1 d1 dumd1 vreg vdd 0 fallback phase_buf
Xdd2 d2 dumd2 vreg vdd 0 fallback phase_buf
Xga1 duma1 vdd 0 gate_load
Xga2 duma2 vdd 0 gate_load
Xgb0 dumb0 vdd 0 gate_load
Xgb1 dumb1 vdd 0 gate_load
Xgb2 dumb2 vdd 0 gate_load
Xgc0 dumc0 vdd 0 gate_load
Xgc1 dumc1 vdd 0 gate_load
Xgc2 dumc2 vdd 0 gate_load
Xgd0 dumd0 vdd 0 gate_load
Xgd1 dumd1 vdd 0 gate_load
Xgd2 dumd2 vdd 0 gate_load

* flop input on each output that drives no mode flop
.subckt gate_load in vdd vss
Np out in vdd vdd pmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Nn out in vss vss nmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Cw out vss {{cwire}}
.ends gate_load

Xf00 ph00 vdd 0 gate_load
Xf01 ph01 vdd 0 gate_load
Xf04 ph04 vdd 0 gate_load
Xf05 ph05 vdd 0 gate_load
Xf06 ph06 vdd 0 gate_load
Xf07 ph07 vdd 0 gate_load
Xf08 ph08 vdd 0 gate_load
Xf11 ph11 vdd 0 gate_load
Cw_duma1 duma1 0 {{cwire}}
Cw_duma2 duma2 0 {{cwire}}
Cw_dumb0 dumb0 0 {{cwire}}
Cw_dumb1 dumb1 0 {{cwire}}
Cw_dumb2 dumb2 0 {{cwire}}
Cw_dumc0 dumc0 0 {{cwire}}
Cw_dumc1 dumc1 0 {{cwire}}
Cw_dumc2 dumc2 0 {{cwire}}
Cw_dumd0 dumd0 0 {{cwire}}
Cw_dumd1 dumd1 0 {{cwire}}
Cw_dumd2 dumd2 0 {{cwire}}

* ------------------------------------------------------------------------------
*  Mode flops, word d0 b2 c0 c2
* ------------------------------------------------------------------------------
Xm3 ph09 clk preset q3 vdd 0 mode_flop
Xm2 ph03 clk preset q2 vdd 0 mode_flop
Xm1 ph10 clk preset q1 vdd 0 mode_flop
Xm0 ph02 clk preset q0 vdd 0 mode_flop

* ------------------------------------------------------------------------------
*  Next-stage loads
* ------------------------------------------------------------------------------
* The divider input on clk is stood in for by the gate area of its two first
* cells (32 fins). One wide inverter in their place left a fast node that
* stopped the ff runs with a time step too small. Each next stage drives 1 fF
* of its own load for the same reason.
.subckt next_stage in vdd vss
Np out in vdd vdd pmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Nn out in vss vss nmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Cw out vss {{cwire}}
Cl out vss {{1f*cscale}}
.ends next_stage

Xl00 ph00 vdd 0 next_stage
Xl01 ph01 vdd 0 next_stage
Xl02 ph02 vdd 0 next_stage
Xl03 ph03 vdd 0 next_stage
Xl04 ph04 vdd 0 next_stage
Xl05 ph05 vdd 0 next_stage
Xl06 ph06 vdd 0 next_stage
Xl07 ph07 vdd 0 next_stage
Xl08 ph08 vdd 0 next_stage
Xl09 ph09 vdd 0 next_stage
Xl10 ph10 vdd 0 next_stage
Xl11 ph11 vdd 0 next_stage
Xlq0 q0   vdd 0 next_stage
Xlq1 q1   vdd 0 next_stage
Xlq2 q2   vdd 0 next_stage
Xlq3 q3   vdd 0 next_stage
Xlc1 clk  vdd 0 next_stage
Xlc2 clk  vdd 0 next_stage
Xlc3 clk  vdd 0 next_stage
Xlc4 clk  vdd 0 next_stage
Xlc5 clk  vdd 0 next_stage
Xlc6 clk  vdd 0 next_stage
Xlc7 clk  vdd 0 next_stage
Xlc8 clk  vdd 0 next_stage

* ------------------------------------------------------------------------------
*  Analysis
* ------------------------------------------------------------------------------
.options method=trap
.tran {step}p {stop_ns}n uic
.save v(vreg) v(clk) v(q0) v(q1) v(q2) v(q3) v(fallback) v(preset)
+ v(a0) v(a1) v(a2) v(b0) v(b1) v(b2) v(c0) v(c1) v(c2) v(d0) v(d1) v(d2)
+ v(ph00) v(ph01) v(ph02) v(ph03) v(ph04) v(ph05) v(ph06) v(ph07) v(ph08) v(ph09) v(ph10) v(ph11)
.end
