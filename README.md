# guilloche

guilloche is a 12-phase ring PLL for the general clock of a system on chip, on the ASAP7 low-threshold FinFET models at 0.70 V. It multiplies a 250 MHz reference by N = 8 to 13 to 2.0 to 3.25 GHz and gives twelve phases 30 degrees apart, from which ANDed phases make duty cycles and delays in steps of 1/3, 1/4, 1/6 and 1/12 of a period.

The oscillator is one capacitively coupled ring: four rings of three current-starved inverters joined by twelve coupling capacitors. Preset devices start it in its 12-phase mode, four flops clocked by ring A read a mode word, and after three failed mode checks the ring falls back to ring A alone with three phases. A 3-bit code of starver fingers sets the band, and the ring supply, set by an LDO to twice the loop filter voltage, tunes it finely.

## 1. Block diagram

```
            +---------+   up/dn   +------+  vctrl  +------------+  vreg  +-----------------+  ph00..ph11
  ref ----->|   PFD   |---------->|  CP  |----+--->|  LDO, x2   |------->|  coupled ring   |---> buffers --->
            | NAND    |           | 3-bit|    |    |  5T OTA +  |        |  4 x 3 starved  |       |
   fb  +--->| 3-state |           | code |  +-+-+  |  PMOS pass |        |  inverters,     |       | ph00
       |    +---------+           +------+  |LPF|  +-----^------+        |  12 coupling C  |       v
       |         |  lock window    C1 trim->+---+        | vsel           +--^--------^--+     divider
       |         v                                  vset ladder              | band   | mode    3 x TSPC 2/3
       |     win, ref ------------------> control logic               <----+--------+         + div4
       +-------------------------------------------- fb, cnt_clk <-------------------------------+
```

## 2. Results

The tables below give the figures measured so far at the three sign-off corners (tt: 0.70 V, 25 C; ss: 0.665 V, 125 C, passives +20 %; ff: 0.735 V, -40 C, passives -20 %), each with the bench that made it and whether it comes from a block schematic, the real-number model or the transistor loop. They come from the clean-clone run of .ci/run at 07:06 UTC on 23 December 2026 (commit dad06dc, 8 cores), which gave the same figures as the run of 06:22 UTC (commit 0280d86). Against the run of 03:26 UTC (commit a8e688b) the benches changed only in how they run: the loop's settling run under time-step error control, the jitter bench's kick runs from a settled start, and the pump and LDO runs without a ring under error control. The figures that moved are the transistor loop's static error (8.4 / 12.0 / 17.5 ps before, the old fixed step carrying about 0.3 ps of integration error at tt), the fallback jitter at tt and ss (5.07 and 6.28 ps before, from a fit window in which ring A was still settling), and Idn/Iup at ff (1.97 % before, read on a 5 ps grid). Every CI run reruns them, and its log (build/signoff-guilloche.log) is the record. No analog block is drawn, so every circuit figure is from the schematic with estimated wire loads (cwire).

The oscillator and its regulator are measured on the schematic as below.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| Lowest / highest frequency, 12-phase (GHz) | 1.534 / 5.395 | 1.647 / 4.577 | 1.527 / 6.140 | at most 2.0 / at least 3.25 | vco, through the regulator |
| Least band overlap, 12-phase (%) | 82.3 | 48.7 | 107.8 | at least 20 | vco |
| Lowest / highest frequency, fallback (GHz) | 1.585 / 5.272 | 1.540 / 4.272 | 1.643 / 6.322 | at most 2.0 / at least 3.25 | vco |
| Least band overlap, fallback (%) | 85.9 | 46.5 | 118.0 | at least 20 | vco |
| Distinct phases, mode word, capacitor step | 12, 1010, 330 | 12, 1010, 330 | 12, 1010, 330 | 12, 1010 | vco |
| Spacing error at zero sigma, buffers settled (degrees) | 0.44 | 1.22 | 0.16 | (part of the 4 degree mismatch row) | mismatch |
| Phase spacing under mismatch, worst / mean of seeds 1 to 10 (degrees) | 10.10 / 6.40 | 9.92 / 7.17 | 10.47 / 6.08 | at most 4 | mismatch |
| Falling edges under mismatch, worst / mean of seeds 1 to 10 (degrees) | 7.12 / 5.74 | 7.79 / 5.84 | 8.88 / 6.69 |  | mismatch |
| Of which ring nodes at their own mean / buffer delay, mean of the seeds' worst (degrees) | 4.57 / 4.95 | 3.79 / 5.99 | 5.71 / 4.12 |  | mismatch |
| Gain S at vreg 0.40 / 0.50 / 0.60 V, code 3 (per volt) | 5.90 / 3.83 / 2.32 | 3.76 / 2.89 / 1.96 | 7.62 / 4.24 / 2.32 | (loop sizing) | vco |
| Highest runt of a mode bit, mismatch seeds 1 to 10 at 3.0 GHz (V) | 0.012 | 0.012 | 0.013 | at most 0.1 (project row) | mismatch |
| Largest band drift, -40 to 125 C (%) | 3.06 | 3.60 | 0.81 | (under the 8 % drift margin) | vco |
| Ring A alone against the coupled ring (%) | 3.33 | 7.86 | 7.54 | 10 (plan) | vco |
| Regulator error, vreg against 2 vin, worst (%) | 0.20 | 0.70 | 0.11 | at most 2 (project row) | ldo |
| Supply rejection at 1 / 10 MHz, 3 GHz load (dB) | 52.4 / 54.0 | 43.3 / 41.7 | 58.1 / 60.4 | (about 28 needed) | ldo |
| Supply pushing, worst of steps and ripple (% per %) | 0.049 | 0.098 | 0.060 (2 ps steps) | at most 0.2 | supply |

The pump, filter, set-voltage ladder, divider and phase detector are measured on the schematic as below.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| Pump current, codes 0 / 7 (uA) | 8.5 / 46.2 | 7.2 / 35.6 | 10.6 / 60.2 | (gain trim range) | pump |
| Idn/Iup, zero sigma, vctrl 0.20 to 0.30 V (%) | 1.80 | 2.67 | 1.99 | at most 5 (project row) | pump |
| Idn/Iup worst of ten mismatch seeds (%) | 5.6 | 7.4 | 3.5 | at most 10 (project row) | pump |
| Icp spread over ten seeds, codes 0 / 7, one sigma (%) | 15.5 / 13.5 | 14.4 / 12.5 | 16.0 / 14.4 | (absorbed by the gain trim) | pump |
| Pump leakage held, over the least Icp (%) | 0.0012 | 0.0025 | 0.0010 | at most 0.1 (project row) | pump |
| Filter and switch leakage, worst trim code, over the least Icp (%) | 0.024 | 0.055 | 0.023 | at most 0.1 (project row) | pump |
| Noise at the regulator input in lock, 1 MHz (nV per root hertz) | 4.25 | 4.71 | 3.96 | at most 5 (project row) | pump, .noise |
| Taps 1 / 5 (mV) | 205.1 / 295.2 | 201.1 / 289.4 | 208.1 / 299.5 | 200 to 300 (project rows) | pump |
| vctrl clamp with the pump driving up (mV) | 314 | 309 | 319 | at most 320 (project row) | pump |
| Divider ratio, N = 8 / 12 / 13; highest input (GHz) | 8 / 12 / 13; 6.0 | 8 / 12 / 13; 6.0 | 8 / 12 / 13; 6.0 | exact; at least 4.2 | divider |
| PFD reset overlap (ps) | 46.7 | 53.1 | 43.8 | 40 to 60 | divider |
| Lock window half-width, narrow / wide (ps) | 41 / 41 | 39 / 39 | 43 / 45 | 35 to 50 | divider |
| PFD held cleared with the pump disabled; prescaler ratio held | 1; 4 | 1; 4 | 1; 4 | 1; 4 (project rows) | divider |

The calibrated loop is measured in the real-number model fitted at each corner (model bench, fits written by its own block runs), with the control logic in Icarus. Bandwidth and peaking are those of the linear loop at the codes that the logic chose for each N.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Cold lock, worst of N = 8 to 13 (ns) | 1144 | 1252 | 1128 | at most 1500 |
| Cold lock in fallback, worst of the four paths, N = 12 (ns) | 1434 | 1458 | not rerun | at most 1500 |
| Relock after a step of N within the band, worst of 12 to 13 and back, 12 down to 8 and back (ns) | 328 | 400 | 320 | at most 500 (250 stretch) |
| Relock after 1 us of missing reference (ns) | 192 | 200 | 196 | at most 500 |
| Bandwidth over N = 8 to 13 (MHz) | 10.90 to 15.18 | 10.83 to 13.76 | 10.28 to 10.75 | 7 to 16 |
| Peaking over N (dB) | 1.86 | 1.69 | 1.83 | at most 2 |
| Temperature ramp -40 to 125 C in lock | held | held | held | held (project row) |
| Cold lock with the mode flipped during the search (ns) | 1226 | 1138 | not rerun | at most 1500 (project row) |

The two cold-lock rows in fallback and after a mode flip come from model bench runs at tt and ss from 20:48 to 20:56 UTC on 23 December 2026 (commit e520b74), after the sequencer's paths into fallback were reworked, and ff has not been run since. The fallback figure is the worst of four paths, each printed under its own name, as the table below gives. The CI run of 07:06 UTC measured the preset-release path alone (1142 / 1194 / 1146 ns).

| Path into fallback (model bench, ns) | tt | ss |
|---|---|---|
| Failed checks at the preset release (cold_lock_fallback_preset_ns) | 1142 | 1194 |
| Recheck during or after the search (cold_lock_fallback_search_ns) | 1194 | 1246 |
| Gain step (cold_lock_fallback_gain_ns) | 1434 | 1458 |
| Losses in lock, from the last loss (cold_lock_fallback_lock_ns) | 1024 | 1200 |

The highest bandwidth, 15.18 MHz at tt, is 0.8 MHz under the limit, because the pump codes step by 1.27 to 1.43 (signoff/pending bandwidth_margin).

The logic bench (67 cases, fits written by the model bench at 06:55 to 07:00 and kept in tests/cases/logic; run of 20:47 UTC on 23 December 2026, commit e520b74, 130 CPU-s) gives 8 failing cases, all DR-3 loop-gain checks at 21.7 to 24.3 % against a 20 % bar, from the pump code step of 1.43 between codes 3 and 4 (signoff/pending pump_code_range). Its 17 cases into fallback and the count-clear case all pass (fallback_failures 0, section 5). Reset test: unknown_outputs 0; Yosys (coarse synthesis, where latches are inferred): no latch and no combinational loop.

The transistor loop (loop bench, settling run and run started in lock) locks from the logic's codes at tt, ss and ff: static phase error 8.1, 11.9 and 16.7 ps, model_error_pct 67.9, 110.6 and 39.9 %, power 1.10, 0.95 and 1.42 mW. In fallback the whole core on transistors locked at tt, ss and ff in 205, 181 and 221 ns with 0.8, 15.5 and 10.3 ps of static error and 0.74, 0.61 and 0.97 mW (section 7).

The random jitter is estimated by the jitter bench from charge kicks on the regulated ring (impulse sensitivity) and .noise of the ring devices, the regulator, its input path, the filter and the pump, shaped by the linear loop at the codes the gain and filter trims would choose and integrated from 100 kHz to 125 MHz at 3.0 GHz. These are estimates from simulated sensitivities and device noise. The reference path carries the plan's 0.8 ps instead of a simulated figure (signoff/pending jitter_reference_path).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Random jitter, 12-phase (ps, estimate) | 4.46 | 4.87 | 3.79 | at most 5 |
| Random jitter, 3-phase fallback (ps, estimate) | 4.90 | 5.65 | 4.37 | at most 10 |
| Shares in the 12-phase mode: ring, vreg (regulator, filter, input path), pump (ps) | 1.68, 3.99 (2.82, 2.56, 0.95), 0.69 | 2.28, 4.14 (3.19, 2.18, 1.04), 0.90 | 1.39, 3.42 (2.10, 2.57, 0.73), 0.34 |  |
| Loop bandwidth used, 12-phase (MHz) | 12.2 | 9.6 | 10.2 |  |
| Free-running ring at 1 MHz, 12-phase / fallback (dBc/Hz, estimate) | -87.1 / -83.0 | -85.3 / -81.2 | -89.2 / -84.3 |  |

The tuning and lock plots in doc/plots/ are generated by doc/plots/plots.py from the vco and loop bench runs at tt in the CI run of 07:06 UTC (through the regulator, schematic; the lock plot puts the transistor settling run and the model's step case on one axis). The phase noise plot is generated by doc/plots/phase_noise.py from the jitter bench run at tt in the same CI run (estimate from simulated sensitivities and device noise).

![Tuning curves](doc/plots/tuning.png)

![Lock transient](doc/plots/lock.png)

![Phase noise by source](doc/plots/phase_noise.png)

## 3. Blocks

Every analog block is a hand-written SPICE subcircuit on nmos_lvt and pmos_lvt, one block a file under spice/, with the reasons for its sizes beside the devices. The leaf blocks are listed below. The parents vco_ring, divider and guilloche_core are included by the benches.

| Block | File | Ports |
|---|---|---|
| Starved inverter stage | spice/vco_stage.sp | in out vreg vss en enb bn0 bn1 bn2 bp0 bp1 bp2 |
| Coupled ring (parent) | spice/vco_ring.sp | vreg vss band0..2 preset fallback a0..d2 |
| Phase buffer | spice/phase_buf.sp | in out vreg vdd vss |
| Mode flop | spice/mode_flop.sp | d clk rst q vdd vss |
| LDO | spice/ldo.sp | vin vreg en vdd vss ibias |
| Set-voltage ladder | spice/vset.sp | vsel0..2 pre vset vctrl c1 vdd vss |
| Charge pump | spice/charge_pump.sp | up upb dn dnb icp0..2 en vctrl ibias vdd vss |
| Bias | spice/bias.sp | en ibias_cp ibias_ldo vdd vss |
| Loop filter | spice/loop_filter.sp | vctrl c1 t0..2 vdd vss |
| PFD | spice/pfd.sp | ref fb en up upb dn dnb vdd vss |
| Lock window | spice/lock_window.sp | ref fb win vdd vss |
| 2/3 cell | spice/div23.sp | fin fo modin modout p rst vdd vss |
| Counter prescaler | spice/div4.sp | fin fo q0 q1 rst vdd vss |
| Divider (parent) | spice/divider.sp | fin fb p0..2 rst cnt_clk cnt_q0 cnt_q1 vdd vss |
| Analog core (parent) | spice/guilloche_core.sp | the control and clock ports below |

The regulator's pass device (800 fins) mirrors a diode on vdd 50 to 1, so its gate follows vdd and the supply rejection holds at the ring's load, and a 2 kOhm divider sets the gain of 2 and the least load. Its first stage runs a 400 uA tail through 1280-fin devices in weak inversion, because that stage's channel noise sets the noise on vreg and with it most of the random jitter. The pump's UP fingers copy a coded resistor drop and a servo matches DN to UP between pulses, so 15 mV of mismatch a device moves Idn/Iup by a few per cent. The filter is R1 of 680 Ohm plus switched series segments of 110, 220 and 480 Ohm (the trim), C1 of 90 pF and C2 of 2.25 pF, so no trim switch drains a capacitor; R1 C1 trims to about 89 ns, a damping near 1 at the trimmed loop gain. The taps hang from an NMOS-diode reference, and one wide transmission gate feeds the regulator from vctrl in lock. Each phase buffer couples its ring node through 10 fF onto a vdd inverter held at its own trip point by 200 kOhm, so the node is sliced at its own mean and the inverter's threshold offset does not turn into delay. The PFD's devices carry three times the fins their function needs, so that a doubled wire load moves its reset overlap by a few picoseconds. In fallback each node of ring A gets an NMOS capacitor of 36 fins and a PMOS capacitor of 64 fins whose plates are switched to the rails through 2-fin devices. The weak switches hide part of that load in the high bands and at ss, as the isolation switches hide the coupling capacitors, which keeps ring A within 8 % of the coupled ring at every band and corner.

The analog core meets the control logic at the ports below. Every control input is a vdd-level logic signal.

| Signal | Direction at core | Function |
|---|---|---|
| ref | in | 250 MHz reference |
| fb, cnt_clk, cnt_q0, cnt_q1 | out | divided clock (N), and fvco/4 with its state, counting also while the divider is held |
| p0..p2, div_rst | in | divider modulus (N = 8 + p), divider hold |
| band0..2, icp0..2, ctrim0..2 | in | starver fingers, pump current, R1 trim |
| ldo_en, preset, fallback | in | regulator enable, ring preset, rings B to D off with their capacitors isolated |
| cp_en, vsel0..2, pre | in | pump enable (low: pump held and PFD cleared), regulator input (0: filter, 1 to 5: taps near 0.200 to 0.300 V), filter precharge to the selected tap |
| mode0..mode3, win | out | mode word (c2, c0, b2, d0), lock window |
| ph00..ph11 | out | phases at 30 degree steps |

## 4. Mode of the coupled ring

A preset into the pattern of the 150 degree capacitor step drifts into the 330 degree step at every band, so the preset forces the 330 degree pattern, which the ring reaches and holds at every band and corner of the VCO bench. In that mode each coupling capacitor carries 30 degrees of lead, the mode word (d0 b2 c0 c2 sampled at the rising edge of a0) reads 1010, and the phases map as follows.

| Output | ph00 | ph01 | ph02 | ph03 | ph04 | ph05 | ph06 | ph07 | ph08 | ph09 | ph10 | ph11 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Node | a0 | d2 | c2 | b2 | a2 | d1 | c1 | b1 | a1 | d0 | c0 | b0 |

The divider and the mode flops are clocked by a thirteenth buffer on a0, and every other node carries a dummy buffer, so all twelve nodes see the same load. Every phase output carries the same gate load as the four that also feed a mode flop.

The switch bench (benches/switch.py, one run a corner on the schematic through the regulator, band 3 / 5 / 1 at tt / ss / ff and vreg 0.50 V) starts the coupled ring from the 60 degree pattern, raises fallback 1.3 ns later while the ring runs in that mode, drops it 4 ns later, and pulses the preset one reference period after that, in the control logic's order. The preset is held 1 ns in place of the logic's 15 reference cycles. Ring A's steps are read on the ring nodes, since its buffers are still settling from the cold start, and the restart is read 4.5 ns after the preset falls, when the buffers' slicer bias has settled (doc/failures/switch-buffer-settling.md). The runs of `signoff sim signoff/guilloche.toml switch --corner C` at 20:56 to 21:02 UTC on 23 December 2026 (commit bb005ce) gave the figures below.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Start: word, capacitor step (degrees) | 0001, 60.0 | 0001, 60.0 | 0001, 60.0 | not 1010 |
| Ring A cycles until its steps and the held outputs settle | 2 | 2 | 1 | at most 8 |
| Ring A step error, last 4 cycles, nodes / buffered outputs (degrees) | 0.24 / 1.63 | 0.28 / 0.87 | 0.28 / 1.81 | at most 3 (nodes) |
| Highest level of the nine held outputs (mV) | 0.51 | 0.42 | 0.81 | at most 100 |
| Ring A in fallback (GHz) | 3.138 | 3.128 | 3.034 | |
| Restart: word, distinct phases, capacitor step (degrees) | 1010, 12, 330 | 1010, 12, 330 | 1010, 12, 330 | 1010, 12, 320 to 340 |
| CPU time (s) | 63 | 58 | 71 | |

The plot below is generated by doc/plots/switch_plot.py from the tt run's saved trace (schematic).

![Switch into fallback and restart](doc/plots/fallback_switch.png)

The spacing of ring A's three outputs under mismatch is measured by the mismatch bench in fallback (`make mismatch-fallback CORNER=C`, benches/mismatch.py --fallback, schematic through the regulator). Fallback is held high through 500 Ohm from the start, the band and tap are searched with ring A alone, and seeds 1 to 10 run with the same draws as in the 12-phase run, each at the tap at which its regulator gives the vreg of the zero-sigma run at 3.0 GHz. Each figure is the deviation of a step from ph00 to ph04 to ph08 from 120 degrees. With the 12-phase run's window from 5.0 ns the regulator is still settling in fallback, so runs with the window from 15.0 ns are recorded beside them (doc/failures/mismatch-fallback-regulator-start.md). The runs of 21:43 to 22:28 UTC on 23 December 2026 (commits 24f59e8 and 904bda7, records in doc/records/mismatch-fallback-*.txt) gave the figures below.

| Figure | tt, 5 ns | tt, 15 ns | ss, 5 ns | ss, 15 ns | ff, 5 ns | ff, 15 ns |
|---|---|---|---|---|---|---|
| Band, zero-sigma frequency (GHz) | 3, 3.037 | 3, 3.004 | stopped at 3.092 | 5, 3.056 | 1, 2.988 | 1, 2.965 |
| Rising edges, worst / mean of seeds (degrees) | 7.41 / 3.61 | 7.59 / 3.72 | | 7.27 / 3.57 | 6.91 / 3.75 | 6.93 / 3.82 |
| Falling edges, worst / mean of seeds (degrees) | 10.55 / 5.18 | 10.35 / 5.16 | | 8.36 / 4.88 | 12.22 / 5.67 | 12.33 / 5.77 |
| Ring nodes / buffer delay, worst of seeds (degrees) | 5.22 / 5.68 | 5.38 / 5.90 | | 4.59 / 7.35 | 6.03 / 4.63 | 5.79 / 4.63 |
| Zero sigma, rising / falling (degrees) | 0.56 / 0.47 | 0.05 / 0.16 | | 0.02 / 0.15 | 0.13 / 0.22 | 0.07 / 0.18 |
| Highest level of the nine held outputs, window / from 0.1 ns (mV) | 0.53 / 4.59 | 0.54 / 4.59 | | 0.62 / 6.63 | 0.90 / 4.00 | 0.91 / 4.00 |
| Seed frequencies (GHz) | 2.88 to 3.31 | 2.86 to 3.42 | | 2.86 to 3.34 | 2.81 to 3.43 | 2.79 to 3.41 |
| CPU time (s) | 345 | 851 | 309 | 832 | 381 | 822 |

The ss run from 5.0 ns stopped because its zero-sigma run missed 3.0 GHz by more than 3 %.

## 5. Control logic

The control logic (rtl/, top guilloche_ctrl, synthesisable SystemVerilog, one module a file) runs on ref. After reset it raises the regulator on the middle tap, presets the rings and takes the mode word only after a two-flop synchroniser and three equal reads. A binary search over the band at the middle tap counts VCO cycles (four per cnt_clk edge plus the prescaler state) over windows of 8 reference cycles, and the span check keeps the code with the most room on both sides of the target at the end taps, more than the drift margin. The kept band is counted at all five taps, and one pump-up pulse at pump code 4 from the lowest tap, made by raising cp_en with the divider held for 16 cycles aligned with the second of three count windows, gives the proportional and integral steps of the count. Their ratio sets the R1 trim and, with the tap counts, one pump code for each tap interval. The loop then closes from the tap nearest the target with that interval's pump code. Lock is 16 consecutive cycles with win high and loss of lock 4 cycles low. A watchdog in the fb and cnt_clk domains holds the pump and clears lock on the first missing reference edge, and a change of N loads the stored code of the new interval, or searches again when the target leaves the band's span or its margin.

The word is watched from the start of the band search until the loop closes, and again with the loop closed. A wrong word read during the search, in the first cycle of the recount or at any time before the span decision means that the search may have run in the wrong mode, so the search is abandoned, the rings are preset and the search is repeated. A wrong word in the gain step or the filter trim presets the rings at the tap from which the gain step started and repeats the gain step at the kept code. A wrong word with the loop closed restarts the cold sequence from the regulator step. Every one of these is a failed check. Fallback is set by three failed checks, or at once when a recheck fails again in the same step (after the repeated search, or in the gain step at the same kept code). The failure count is cleared only after lock has held for 1024 reference cycles (4.1 us), so a ring that keeps losing its mode in lock reaches fallback at its third loss. The fallback starts from the 12-phase kept code, where ring A alone runs within 8 % of the coupled ring, with the recount and span check only, and runs the band search only if the target lies outside that span or no kept code was read in the wanted mode. In fallback the word is masked.

The paths into fallback were timed in the logic bench run of 22:18 to 22:19 UTC on 23 December 2026 (commit 667bf64, fits in tests/cases/logic, model in Icarus), with a probe that makes the ring lose its mode at the first band change after every preset release, at the first tap change of the gain step after every preset release, or 200 ns after every lock. The table below gives the time to lock in fallback from the reset (from the last loss for losses in lock) at N = 12.

| Path into fallback | MODE[7:6] | tt (ns) | ss (ns) | ff (ns) |
|---|---|---|---|---|
| Failed checks at the preset release | 0 | 1120 | 1036 | 1164 |
| Recheck during or after the search | 1 | 1172 | 1088 | 1216 |
| Gain step | 2 | 1376 | 1284 | 1440 |
| Losses in lock, from the last loss | 3 | 996 | 1032 | 1188 |

The registers below are 8 bits wide, at 4-bit addresses, in the ref domain. While calibrating, every write but one to STATUS is refused, with a sticky status bit, and changes nothing.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|---|
| 0x0 | N | rw | 12 | [3:0] N, 8 to 13; other values refused |
| 0x1 | CONTROL | rw | 0 | [0] restart, [1] band override, [2] pump override, [3] trim override |
| 0x2 to 0x4 | BAND_OVR, ICP_OVR, CTRIM_OVR | rw | 0 | [2:0] override values |
| 0x5 | MARGIN | rw | 8 | drift margin, % of the target |
| 0x6 | STATUS | r, write 1 to clear | 0 | [0] locked, [1] calibrating, [2] cal_fail, [3] fallback, [4] N refused, [5] write refused, [6] margin short, [7] reference lost |
| 0x7 | MODE | r | 0 | [3:0] last word taken, [5:4] failed checks (cleared after 1024 cycles of lock), [7:6] path into fallback (0 preset release, 1 recheck during or after the search, 2 gain step, 3 lost in lock), valid while STATUS[3] is set |
| 0x8, 0x9 | CODES, TRIM | r | | band and pump in use; trim and tap in use |
| 0xA, 0xB | PUMP_LOW, PUMP_HIGH | r | | stored pump codes of the four tap intervals |
| 0xC | FAIL | r | 0 | [2:0] reason (below band 0, above band 7, gain not positive, dead ring), [7:3] sequencer state |

### 5.1 Routed logic

The control logic is taken through the stock OpenROAD flow on asap7 by flow/run.sh (settings in flow/config.mk, constraints in flow/constraints.sdc), in build/flow. The flow bench then counts the detailed router's violations from its final report and times the routed design with its extracted parasitics at the slow (SS, 0.63 V, 100 C) and the fast (FF, 0.77 V, 25 C) Liberty corner, one corner a session, with 5 % early and late derates. The clocks are given in the table below.

| Clock | Port | Period (ps) | Source of the period |
|---|---|---|---|
| ref | ref_clk | 4000 | 250 MHz reference |
| cnt_clk | cnt_clk | 632 | fvco/4 at 6.322 GHz, the VCO bench's highest frequency at ff (fallback) |
| fb | fb | 1265 | fvco/8 at 6.322 GHz, free running before lock |
| fb_lock | fb | 4000 | fb in lock, in phase with ref, timed once the tree is built |

ref and cnt_clk, and fb and the other clocks, are asynchronous groups, since they meet through two-flop synchronisers. fb_lock is timed against ref, because the watchdog samples ref_gray on the falling edge of fb through one flop. The run of 22:19 to 22:46 UTC on 23 December 2026 (commit 667bf64, 2 cores) took 26.0 minutes of wall time and 46.9 CPU minutes and placed 16,859 cells (1,010 flops). The router left no violation. The slow corner misses setup by 0.073 ns on the read of STATUS[0], from the watchdog's hold_fb flop (fb_lock, falling edge) through locked and the register read multiplexer to reg_rdata[0] (doc/failures/flow-status-read-slow-corner.md). The trim unit's worst path there has 1.054 ns of slack. The fast corner holds with 0.170 ns of setup and 0.013 ns of hold slack. doc/plots/routed_logic.png shows the routing layers of that run's GDS. The planted fault tests/faults/layout_route_iterations.patch stops the detailed router after iteration 1, and its run in a scratch copy (21:29 to 21:59 UTC) left 394 violations, which flow_routing catches. No LVS is run on the routed logic, because no row reads one.

## 6. Real-number model

model/ holds one real-number model a block (ring, mode flops, regulator, set-voltage ladder, pump, filter, PFD, lock window, divider) under the top guilloche_core_model, which has the core's control and clock ports. The ring integrates its phase at a frequency interpolated in ln f over the fitted vreg grid of its band and mode, and between the cold, nominal and hot tables in temperature. The regulator is its fitted line with a first-order lag, the filter is integrated exactly between pump events, and the PFD, window and divider carry their fitted delays. The models assert codes in range, vctrl inside 0.15 to 0.35 V while the pump runs, and no unknown on a port after reset.

The model bench (benches/model.py) runs every block at the corner through the header and netlist that signoff supplies, writes the fit, runs the logic around the models in Icarus (benches/model_tb.sv) for each case and prints the cold-lock, relock, temperature-ramp and mode-flip figures, and the bandwidth and peaking over N from measure/linear_loop.py at the codes the logic chose. A case that does not lock prints no figure and makes the bench fail.

## 7. Closed loop on transistors

The loop bench is the model bench with one more argument (`benches/model.py --loop`): after the model figures it takes the codes that the logic chose at that corner and runs benches/loop.py. A whole-core run from the preset tap until the lock window has held takes about 45 CPU minutes a corner, over the 30 after which the specification asks for two runs in its place, so CI runs those two and the whole run is kept as `make lock`.

1. A settling run: the loop blocks of the core on transistors (bias, set-voltage ladder, regulator, PFD, lock window, pump and filter) around a ring and divider that follow the fit of the kept band, from the precharged tap with a phase error over 0.5 ns, until the lock window has held (the run length is 1.5 times the model's lock cycle plus 18 cycles, at most 250).
2. Eleven reference cycles of the whole core on transistors, started in lock from the settling run's node voltages, which must count fvco/fref = 12 and correct a 100 ps reference delay with the right sign.

locked needs both. static_phase_error_ps comes from the settling run; power_mw, the twelve phases, the mode word and spur_dbc come from the run started in lock, and every figure is printed under a note naming its run. model_error_pct is 100 times the rms difference of the model's and the transistor run's phase error over every reference cycle after the close, over the rms of the transistor run's errors, with the model started at the same first phase error; a model with doubled pump currents reads 50.5 % against the model on the tt fit, so the figure sees a wrong loop gain.

In the clean-clone CI runs of 06:22 and 07:06 UTC on 23 December 2026 (commits 0280d86 and dad06dc, the same figures; `signoff sim signoff/guilloche.toml loop --corner C` runs the same, settling run and run started in lock on the schematic) the loop locked from the logic's codes at every corner: tt locked 177 ns after the close, static phase error 8.1 ps, count 12.000, 1.10 mW, twelve phases within 0.13 degrees, spur -37.5 dBc; ss locked in 133 ns, 11.9 ps, 0.95 mW, spur -60.1 dBc; ff locked in 65 ns, 16.7 ps, 1.42 mW, 37 % of the step recovered, spur -50.0 dBc. The run started in lock reads a mean error of -85 ps at tt and -118 ps at ss before its step, outside the lock window, so its spur and recovery are not yet lock figures. model_error_pct is 67.9 / 110.6 / 39.9 %, over the 20 % limit (signoff/pending model_agreement).

In fallback the whole core runs on transistors from the logic's fallback codes with `python3 benches/loop.py --full --fallback --corner C`, a fixed 80 cycles after the close. The runs of 01:33 to 02:25 UTC on 23 December 2026 (commit 15cc9ab, schematic, about 2900 to 3300 CPU-s a corner) locked at every corner, with ph00, ph04 and ph08 at 0, 120.0 and 240.0 to 240.1 degrees and the other nine outputs held low, as the table below gives. The records are doc/records/lock-fallback-tt.txt, -ss.txt and -ff.txt.

| Figure | tt | ss | ff |
|---|---|---|---|
| Codes (band, pump, R1 trim, tap) | 3, 5, 1, 3 | 5, 6, 0, 3 | 1, 2, 5, 3 |
| Lock after the close, from about -715 ps (ns) | 205.0 | 181.1 | 221.0 |
| Static phase error (ps) | 0.8 | 15.5 | 10.3 |
| Power, whole core (mW) | 0.74 | 0.61 | 0.97 |
| Spur (dBc) | -55.6 | -74.7 | -56.0 |
| model_error_pct against the model's step case (%) | 147.1 | 89.2 | 129.4 |

The first runs on the reworked buffers (00:32 to 01:27 UTC, commit 87543ce) also locked, but the nine outputs of the stopped rings sat at mid-supply, four of them toggling at tt, and the core drew 1.24 / 1.01 / 1.73 mW, because an AC-coupled slicer with no signal rests at its trip point. The buffers on rings B to D now hold their slicer gate low in fallback (doc/failures/fallback-idle-outputs.md). The model disagrees with the fallback loop by more than it does in the 12-phase mode (signoff/pending fallback_model_agreement).

## 8. Running

The project needs ngspice 45 with OSDI, the ASAP7 models under $PDK_ROOT, Icarus Verilog 13, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts at $FLOW_HOME and KLayout's Python module (for the flow bench and its plot), Python 3.11 with NumPy, pytest and matplotlib, and the sign-off command `signoff`, which the project uses to judge the figures against the specification's rows. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make test` | the unit tests of the measurement code |
| `make vco`, `make ldo`, `make supply`, `make pump`, `make divider`, `make model`, `make loop`, `make mismatch`, `make jitter` | one bench at one corner (CORNER=tt by default) |
| `make logic` | the logic bench (no corners) |
| `make flow` | the stock OpenROAD flow on the control logic and its corner timing (no corners, in build/flow) |
| `make lock` | the whole transistor loop from the logic's codes at one corner, in one run |
| `python3 benches/loop.py --full --fallback --corner C` | the whole transistor loop in fallback from the logic's fallback codes |
| `make margins` | every bench at every corner with cwire at 0.15 and 0.3 fF, written to doc/margins.md |
| `make supply-full` | the supply bench with whole ripple periods, recorded under doc/records |
| `make crossings`, `make crossing-slow-cold` (also fast-hot, slow-rc-low, fast-rc-high) | the vco, ldo, pump and model benches at the corner crossings (CROSSING_CORES=3 ngspice runs at once), recorded in doc/records/crossings/ with the rows in doc/records/crossings.md |
| `make power` | the supply power of each block of the core near lock at 3.0 GHz, in the 12-phase mode and in fallback (record doc/records/power-tt.txt) |
| `make signoff` | `signoff run signoff/guilloche.toml`, every row at every corner |

CI (.ci/run) installs what it uses, runs `make test`, then `signoff run` on every configuration in signoff/, prints signoff/pending and its own wall and CPU time. The CPU time of each bench at each corner, as the benches print it in the clean-clone run of .ci/run at 12:03 UTC on 23 December 2026 (commit 653d5db, 8 cores), is given below. The divider bench prints none; its ngspice runs took about 160 s of analysis time a corner in the run of 07:06 UTC, which the last column uses. The last column is each bench's slowest corner times 2.1 with one core to itself, an estimate that was not run; every time limit is at least three times it.

| Bench | tt (s) | ss (s) | ff (s) | Time limit (min) | Slowest corner on 2 cores at half speed (min) |
|---|---|---|---|---|---|
| vco | 364 | 327 | 372 | 80 | 13 |
| mismatch | 339 | 328 | 398 | 65 | 14 |
| jitter | 130 | 128 | 129 | 45 | 5 |
| ldo | 105 | 98 | 135 | 40 | 5 |
| supply | 246 | 233 | 337 (2 ps steps) | 65 | 12 |
| pump | 60 | 49 | 74 | 30 | 3 |
| divider | not printed | not printed | not printed | 20 | 6 |
| model (characterisation, model run) | 301 (276, 25) | 234 (209, 25) | 360 (336, 24) | 75 | 13 |
| loop (characterisation, settling run, run in lock) | 786 (126, 284, 376) | 649 (111, 187, 351) | 780 (207, 171, 403) | 150 | 28 |
| logic (once, no corner) | 82 | | | 35 | 3 |
| whole of .ci/run | 123.8 CPU minutes | | | | about 130 (estimate) |

That run of .ci/run passed, with its sign-off ending SIGNOFF OPEN (44 of 50 spec items met, every failing item in signoff/pending), in 1224 s of wall time and 123.8 CPU minutes (7409 s user, 21 s system, /usr/bin/time around .ci/run in a fresh clone with an empty HOME), under the 160 CPU minutes allowed. The run of 07:06 UTC (commit dad06dc) took 170.1 CPU minutes. Most of that drop is the host, whose speed moves by a quarter or more from run to run: same-time reruns of the changed benches against the unchanged ones gave 10 to 18 % less for the model bench's characterisation (its ring runs leave out the divider, which is held in reset there, and keep its clk load), 12 to 16 % less for the ldo and supply benches (their regulated ring keeps only the mode flops' input devices, since neither reads the mode word) and 37 and 46 CPU-s less over three corners for the jitter and mismatch band searches, which now stop after the first band at 3.0 GHz (doc/failures/ci-cpu-time.md). Of 1787 printed figures, 254 moved, and none changed the outcome of a row: the model and loop figures by 0.4 % at most, the vco, jitter and mismatch figures not at all, the ldo drift and error figures (microvolts, below the solver's tolerance on vreg, ldo_ring_window) and the supply bench's ripple figures (supply_ripple_noise) by more. A run of commit af59cba held to two cores (taskset, 01:07 to 02:37 UTC) took 90 minutes of wall time and 179.7 CPU minutes. On two cores 2.1 times slower the present CI would take about 130 minutes (123.8 CPU minutes times 2.1, over two cores), still past the 120 minutes within which a run lands, an estimate from the CPU time that was not run.

`make margins` reruns every bench at every corner with the wire loads doubled and writes doc/margins.md; it is not part of CI. Its last run, from 18:50 to 19:19 UTC on 22 December 2026 on commit 6e0367b, ran the doubled loads of every bench at every corner (the logic bench has no netlist and runs once) and read the single loads from the CI run of 18:24 UTC. Every run finished. One row that holds at 0.15 fF fails at 0.3 fF: the vctrl clamp at ff reads 320.2 mV against 320 mV (doc/failures/pump-clamp-wire-load.md). The rows that fail at both loads are those in signoff/pending. An earlier run of the divider bench alone found the PFD overlap at 68.3 ps at ss with doubled loads, which led to the reworked PFD (doc/failures/div-pfd-wire-load.md). It has not been run again since the fallback load, the buffers' hold device and the bench fixes of 23 December, so its figures at both loads belong to commit 6e0367b.

`make crossings` runs the vco, ldo, pump and model benches at four crossings: ss at -40 C and 0.665 V, ff at 125 C and 0.665 V, and each process corner with the passives at the other end of their spread (tt has its passives at nominal, so it has no such crossing). Its run of 20:42 to 21:25 UTC on 23 December 2026 (schematic, commits 65711a4 and 8e5491d) is summed up in doc/records/crossings.md, generated by benches/crossings.py from the records in doc/records/crossings/. The vco bench's band bottoms miss 2.0 GHz at fast-hot, the pump's clamp reference falls below 0.30 V at fast-hot and fast-rc-high and rises to 326 mV at slow-rc-low with the highest tap at 307 mV, the model loses lock on its 10 us temperature ramp at slow-cold and fast-rc-high and reads 16.17 MHz of bandwidth at fast-rc-high, and the ldo and model benches stop at fast-hot. The causes are in doc/failures/crossing-*.md.

## 9. Open items

signoff/pending lists every row of the specification that is not yet met, with its best figure and reason, and every part and planted fault that is not built yet. One planted fault is built: tests/faults/logic_fail_count_cleared.patch brings back the clearing of the failure count by a mode lost in lock, and row logic_fallback_paths catches it (logic bench on a patched copy at 21:17 UTC on 23 December 2026: fallback_failures 5, against 0 without it). doc/design_review.rst keeps the design review's findings with their covering tests, and doc/failures/ holds a short note on each design failure met so far.
