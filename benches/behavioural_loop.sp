behavioural PLL loop
* ==============================================================================
*  behavioural_loop.sp  behavioural model of the whole PLL loop
* ==============================================================================
* Every block here is behavioural (B-sources, XSPICE digital models, ideal
* R and C). No transistor is simulated, so figures from this deck are model
* figures for the loop dynamics, never schematic figures.

* ------------------------------------------------------------------------------
*  Block parameters
* ------------------------------------------------------------------------------
.param vdd      = 0.70
.param fref     = 250e6
.param ndiv     = 12
.param f0       = 3.0e9
.param kexp     = 2.5
.param v0       = 0.50
.param icp      = 40e-6
.param r1       = 1k
.param c1       = 90p
.param c2       = 2.25p
.param fldo     = 300e6
.param aldo     = 2
.param tloop    = 200p
.param treset   = 50p
.param tgate    = 1p
.param vctrl0   = 0.24
.param terror0  = -0.5n
.param rscale   = 1.0
.param cscale   = 1.0

* The first feedback edge is placed terror0 after the first reference edge
* (negative: feedback early, so no pump current flows before it). The divider
* starts at half count with its output low, which puts its first rising edge
* on VCO edge floor(ndiv/2). The feedback path then adds tloop and two gate
* delays, the reference half its 10 ps edge and one gate delay.
.param finit    = {f0*exp(kexp*(aldo*vctrl0-v0))}
.param tref0    = {floor(ndiv/2)/finit + tloop + 2*tgate - terror0 - 5p - tgate}
.param tldo     = {1/(2*3.141592653589793*fldo)}

* ------------------------------------------------------------------------------
*  Reference
* ------------------------------------------------------------------------------
Vref refa 0 PULSE(0 {vdd} {tref0} 10p 10p {0.5/fref-10p} {1/fref})
aref [refa] [dref] slicer

.model slicer adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay={tgate} fall_delay={tgate})

* ------------------------------------------------------------------------------
*  VCO
* ------------------------------------------------------------------------------
* The integrator holds the phase in cycles relative to a free run at f0,
* which keeps the node small enough for the default tolerances.
Bphase 0 phase I={1n}*(f0*exp(kexp*(v(vreg)-v0)) - f0)
Cphase phase 0 1n
Bvco   vco   0 V=vdd/2*(1 + tanh(8*sin(2*pi*(f0*time + v(phase)))))
Bfreq  fghz  0 V=f0*exp(kexp*(v(vreg)-v0))/1e9
avco [vco] [dvco] slicer

* ------------------------------------------------------------------------------
*  Divider and loop delay
* ------------------------------------------------------------------------------
adiv  dvco dfbdiv divider
aloop dfbdiv dfb  loopdelay

.model divider   d_fdiv   (div_factor={ndiv} high_cycles={floor(ndiv/2)} i_count={floor(ndiv/2)}
+                          rise_delay={tgate} fall_delay={tgate})
.model loopdelay d_buffer (rise_delay={tloop} fall_delay={tloop} input_load=0)

* ------------------------------------------------------------------------------
*  Tri-state PFD
* ------------------------------------------------------------------------------
ahigh dhigh tiehigh
aup   dhigh dref null drst dup dupb  flop
adn   dhigh dfb  null drst ddn ddnb  flop
arst  [dup ddn] drst resetdelay

.model tiehigh    d_pullup (load=0)
.model flop       d_dff    (clk_delay={tgate} set_delay={tgate} reset_delay={tgate}
+                           rise_delay={tgate} fall_delay={tgate} ic=0
+                           data_load=0 clk_load=0 set_load=0 reset_load=0)
.model resetdelay d_and    (rise_delay={treset} fall_delay={treset} input_load=0)

* ------------------------------------------------------------------------------
*  Charge pump and loop filter
* ------------------------------------------------------------------------------
apulse [dup ddn dref dfb] [vup vdn refm fbm] pulses
Bcp 0 vctrl I=icp*(v(vup) - v(vdn))
R1  vctrl c1 {r1*rscale}
C1  c1    0  {c1*cscale}
C2  vctrl 0  {c2*cscale}

.model pulses dac_bridge (out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=5p t_fall=5p)

* ------------------------------------------------------------------------------
*  LDO
* ------------------------------------------------------------------------------
Eldo ldoin 0 vctrl 0 {aldo}
Rldo ldoin vreg 1k
Cldo vreg  0    {tldo/1k}

* ------------------------------------------------------------------------------
*  Analysis
* ------------------------------------------------------------------------------
.ic v(vctrl)={vctrl0} v(c1)={vctrl0} v(vreg)={aldo*vctrl0} v(phase)=0
* The slicers fire at the first time point past vdd/2, so the 1 ps step
* limit is also the resolution of every edge and phase error.
.options method=trap
.save v(refm) v(fbm) v(vctrl) v(vreg) v(fghz)
.tran 1p 1.5u 0 1p uic

.control
set num_threads=1
run

* reference edges
meas tran tfirst when v(refm)=0.5 rise=1
meas tran tsecond when v(refm)=0.5 rise=2
let period = tsecond - tfirst
let tend = time[length(time) - 1]
let nref = floor((tend - tfirst - period) / period) + 1

* phase error of each reference edge
* Only the nref edges with a full period after them are paired, so
* that every search below finds a feedback edge and no stale value is read.
let window = 50p
let cycles = 16
let inside = 0
let tlock = -1
let errsum = 0
let nlast = 0
let npaired = 0
let k = 0
while k < nref
  let tsearch = tfirst + k * period - period / 2
  let tr = -1
  let tf = -1
  meas tran tr when v(refm)=0.5 rise=1 td=$&tsearch
  meas tran tf when v(fbm)=0.5 rise=1 td=$&tsearch
  let err = tf - tr
  if (tr > 0) & (tf > 0) & (abs(err) < period / 2)
    let npaired = npaired + 1
    if abs(err) <= window
      if inside = 0
        let tstart = tr
      end
      let inside = inside + 1
      if (inside = cycles) & (tlock < 0)
        let tlock = tstart
      end
    else
      let inside = 0
    end
    if k >= nref - cycles
      let errsum = errsum + err
      let nlast = nlast + 1
    end
  else
    let inside = 0
  end
  let k = k + 1
end

* final frequency over the last cycles
let tfrom = tend - cycles * period
meas tran fmean avg v(fghz) from=$&tfrom to=$&tend

* figures
let reference_edges = nref
let paired_edges = npaired
print reference_edges
print paired_edges
if tlock > 0
  let lock_time = tlock
  print lock_time
else
  echo "lock_time = not_locked"
end
if nlast = cycles
  let static_phase_error = errsum / cycles
  print static_phase_error
else
  echo "static_phase_error = not_measured"
end
let final_frequency = fmean * 1e9
print final_frequency
.endc
.end
