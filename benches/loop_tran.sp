* ==============================================================================
*  loop_tran.sp  closed transistor loop from preset codes
* ==============================================================================
* The bench prepends the corner header, the cell netlist, the parents and a
* .param block (codes, tap, ref phase, times); this body is the rest.

* ------------------------------------------------------------------------------
*  Supply, ramped in 1 ns
* ------------------------------------------------------------------------------
Vdd     vdd 0 PWL(0 0 1n {vdd})

* ------------------------------------------------------------------------------
*  Reference: a sine squared up by two inverters
* ------------------------------------------------------------------------------
* A PULSE source sets a breakpoint at each corner of its edges, and the steps
* that grow again after it stopped ASAP7 runs with a time step too small. A
* sine has no breakpoint, and the inverters give the reference real edges and
* a real source impedance. The sine rests at its minimum until a quarter
* period before tref, so the PFD holds no pending UP from edges that came
* while the divider was in reset, and its first rising edge reaches ref at tref.
Vref    ref_sin 0 SIN({vdd/2} {vdd} {fref} {tref-0.25/fref} 0 -90)
xrefa   ref_sin ref_mid vdd 0 ref_buffer
xrefb   ref_mid ref vdd 0 ref_buffer

.subckt ref_buffer in out vdd vss
Nmp out in vdd vdd pmos_lvt nfin=4 l=20n
Nmn out in vss vss nmos_lvt nfin=4 l=20n
Cw  out vss {cwire}
.ends ref_buffer

* ------------------------------------------------------------------------------
*  Static codes through 1 kOhm
* ------------------------------------------------------------------------------
Vp0     p0_s 0 {p0*vdd}
Rp0     p0_s p0 1k
Vp1     p1_s 0 {p1*vdd}
Rp1     p1_s p1 1k
Vp2     p2_s 0 {p2*vdd}
Rp2     p2_s p2 1k
Vband0  band0_s 0 {band0*vdd}
Rband0  band0_s band0 1k
Vband1  band1_s 0 {band1*vdd}
Rband1  band1_s band1 1k
Vband2  band2_s 0 {band2*vdd}
Rband2  band2_s band2 1k
Vicp0   icp0_s 0 {icp0*vdd}
Ricp0   icp0_s icp0 1k
Vicp1   icp1_s 0 {icp1*vdd}
Ricp1   icp1_s icp1 1k
Vicp2   icp2_s 0 {icp2*vdd}
Ricp2   icp2_s icp2 1k
Vct0    ctrim0_s 0 {ctrim0*vdd}
Rct0    ctrim0_s ctrim0 1k
Vct1    ctrim1_s 0 {ctrim1*vdd}
Rct1    ctrim1_s ctrim1 1k
Vct2    ctrim2_s 0 {ctrim2*vdd}
Rct2    ctrim2_s ctrim2 1k
Vldo    ldo_en_s 0 {vdd}
Rldo    ldo_en_s ldo_en 1k
Vfall   fallback_s 0 0
Rfall   fallback_s fallback 1k

* ------------------------------------------------------------------------------
*  Start-up sequence through 1 kOhm, 20 ps edges
* ------------------------------------------------------------------------------
* preset is released at tpreset and the loop closes at tclose: the pump is
* enabled, the precharge lets go, the regulator input moves from the tap to
* vctrl and the divider leaves reset.
Vpreset preset_s 0 PWL(0 {vdd} {tpreset} {vdd} {tpreset+20p} 0)
Rpreset preset_s preset 1k
Vpre    pre_s 0 PWL(0 {vdd} {tclose} {vdd} {tclose+20p} 0)
Rpre    pre_s pre 1k
Vcpen   cp_en_s 0 PWL(0 0 {tclose} 0 {tclose+20p} {vdd})
Rcpen   cp_en_s cp_en 1k
Vrst    div_rst_s 0 PWL(0 {vdd} {tclose} {vdd} {tclose+20p} 0)
Rrst    div_rst_s div_rst 1k
Vsel0   vsel0_s 0 PWL(0 {vsel0*vdd} {tclose} {vsel0*vdd} {tclose+20p} 0)
Rsel0   vsel0_s vsel0 1k
Vsel1   vsel1_s 0 PWL(0 {vsel1*vdd} {tclose} {vsel1*vdd} {tclose+20p} 0)
Rsel1   vsel1_s vsel1 1k
Vsel2   vsel2_s 0 PWL(0 {vsel2*vdd} {tclose} {vsel2*vdd} {tclose+20p} 0)
Rsel2   vsel2_s vsel2 1k

* ------------------------------------------------------------------------------
*  Wire load on every bench-driven net
* ------------------------------------------------------------------------------
* A net with only gate capacitance on it is stiff under trapezoidal
* integration and stops the run with a time step too small.
Cw_p0       p0       0 {cwire}
Cw_p1       p1       0 {cwire}
Cw_p2       p2       0 {cwire}
Cw_band0    band0    0 {cwire}
Cw_band1    band1    0 {cwire}
Cw_band2    band2    0 {cwire}
Cw_icp0     icp0     0 {cwire}
Cw_icp1     icp1     0 {cwire}
Cw_icp2     icp2     0 {cwire}
Cw_ctrim0   ctrim0   0 {cwire}
Cw_ctrim1   ctrim1   0 {cwire}
Cw_ctrim2   ctrim2   0 {cwire}
Cw_ldo_en   ldo_en   0 {cwire}
Cw_fallback fallback 0 {cwire}
Cw_preset   preset   0 {cwire}
Cw_pre      pre      0 {cwire}
Cw_cp_en    cp_en    0 {cwire}
Cw_div_rst  div_rst  0 {cwire}
Cw_vsel0    vsel0    0 {cwire}
Cw_vsel1    vsel1    0 {cwire}
Cw_vsel2    vsel2    0 {cwire}

* ------------------------------------------------------------------------------
*  Core
* ------------------------------------------------------------------------------
xcore   ref p0 p1 p2 div_rst band0 band1 band2 icp0 icp1 icp2
+       ctrim0 ctrim1 ctrim2 ldo_en preset fallback cp_en
+       vsel0 vsel1 vsel2 pre fb cnt_clk cnt_q0 cnt_q1
+       mode0 mode1 mode2 mode3 win
+       ph00 ph01 ph02 ph03 ph04 ph05 ph06 ph07 ph08 ph09 ph10 ph11
+       vdd 0 guilloche_core

* ------------------------------------------------------------------------------
*  Next-stage loads
* ------------------------------------------------------------------------------
.subckt next_stage in vdd vss
Nmp out in vdd vdd pmos_lvt nfin=2 l=20n
Nmn out in vss vss nmos_lvt nfin=2 l=20n
Cw  out vss {cwire}
.ends next_stage

xl00 ph00 vdd 0 next_stage
xl01 ph01 vdd 0 next_stage
xl02 ph02 vdd 0 next_stage
xl03 ph03 vdd 0 next_stage
xl04 ph04 vdd 0 next_stage
xl05 ph05 vdd 0 next_stage
xl06 ph06 vdd 0 next_stage
xl07 ph07 vdd 0 next_stage
xl08 ph08 vdd 0 next_stage
xl09 ph09 vdd 0 next_stage
xl10 ph10 vdd 0 next_stage
xl11 ph11 vdd 0 next_stage
xlfb fb vdd 0 next_stage
xlcc cnt_clk vdd 0 next_stage
xlq0 cnt_q0 vdd 0 next_stage
xlq1 cnt_q1 vdd 0 next_stage
xlm0 mode0 vdd 0 next_stage
xlm1 mode1 vdd 0 next_stage
xlm2 mode2 vdd 0 next_stage
xlm3 mode3 vdd 0 next_stage
xlwn win vdd 0 next_stage

* ------------------------------------------------------------------------------
*  Analysis
* ------------------------------------------------------------------------------
.options method=trap rshunt=1e12
.save v(ref) v(fb) v(win) v(mode0) v(mode1) v(mode2) v(mode3) i(vdd)
+     v(ph00) v(ph01) v(ph02) v(ph03) v(ph04) v(ph05)
+     v(ph06) v(ph07) v(ph08) v(ph09) v(ph10) v(ph11)
+     v(xcore.vctrl) v(xcore.vint) v(xcore.vreg)
* The run starts from the preset voltages of the filter and regulator and
* from zero elsewhere, since a DC operating point of the whole core with its
* dynamic nodes does not converge.
.ic v(xcore.vctrl)={vtap} v(xcore.vint)={vtap} v(xcore.vreg)={2*vtap}
.tran {tstep} {tstop} 0 {tmax} uic
.end
