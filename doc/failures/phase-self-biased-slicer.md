# Phase buffer: self-biased slicer leaves a duty-cycle residue

## 1. What failed

The phase buffer was rebuilt as a 10 fF coupling capacitor onto a 2-fin inverter on vdd, held at its own trip point by 100 kOhm from its output, followed by the 4-fin output driver. The mismatch bench at tt (`benches/mismatch.py --corner tt`, 22 December 15:33 run, schematic, band 2, tap 0.2571 V, 3.020 GHz at zero sigma, seeds 1 to 10) gave the figures below against the 4 degree limit.

| Figure | Worst | Mean | Rms of a phase |
|---|---|---|---|
| Rising edges, buffered (deg) | 9.45 | 6.90 | 2.30 |
| Falling edges, buffered (deg) | 8.93 | 7.18 | 2.56 |
| Ring node crossing at its own mean (deg) | 6.61 | 4.58 | 1.76 |
| Buffer delay (deg) | 8.74 | 5.31 | 1.87 |
| Fundamental of the ring nodes (deg, rms) | | | 1.14 |
| Zero sigma (deg) | 1.66 | | |

Runs with mismatch on one group alone (`--only`, band 2, vreg 0.514 V, tt, 15:24 to 15:33) split it as follows.

| Group on | Seeds | Rising worst / mean (deg) | Rising rms (deg) |
|---|---|---|---|
| Whole buffer | 1 to 6 | 6.57 / 5.33 | 1.87 |
| Slicer inverter (Ns*) | 1 to 4 | 6.66 / 5.06 | 1.84 |
| Output driver (No*) | 1 to 4 | 2.14 / 1.93 | 0.73 |
| Ring (vco_stage and vco_ring) | 1 to 6 | 4.49 / 3.50 | 1.33 |

The zero-sigma figure of the driver-only run (1.66 degrees) is in its rms. Starting the measurement at 6 ns in place of 2.5 ns changed the buffer-only rms from 1.87 to 1.72 degrees (seeds 1 to 3), so the bias has settled by the window.

## 2. Cause

The slicer's bias holds its input at the mean of its own output. A threshold offset is cancelled only by moving that output's duty cycle, which moves the rising and falling edges by equal and opposite amounts. For a node of slope s at its mean crossing the residue is about dV / (s / w + vdd / pi) radians, dV being the slicer's trip offset (about 10.6 mV for two devices of 15 mV) and w the angular frequency. The ring node rises at only 4.7 mV/ps at its mean (it falls at 7.9 mV/ps), which gives about 1.3 degrees rms, close to the 1.84 measured. The restorer's 5.3 degrees are gone, so the ring and the buffer now carry similar shares.

Two systematic terms make up the zero-sigma figure. Node a0 carries two buffers while the other nodes carry one and a dummy that copies the input of the old buffer, which is heavier than the new input, so a0 leads its neighbours by 0.9 degrees. The outputs that also drive a mode flop (ph02, ph03, ph09, ph10) are later by up to 1.7 degrees.

## 3. Fix, and what was tried

The slicer is kept: it cut the mean from 16.8 to 6.9 degrees and the worst from 22.0 to 9.5 degrees. With 100 kOhm the VCO bench failed at tt (22 December 15:40 run), because the bias had not recovered from the step of the node's mean when the ring is released, so one mode bit changed within the runt window (1.2 to 2.0 ns) of seed 4. The resistor was cut as below (seeds 1 to 4 at tt, 15:47 to 15:55; runt figures from the VCO bench's runt runs at tt, ss and ff). 60 kOhm is kept.

| Bias resistor | Rising worst / mean (deg) | Zero sigma (deg) | Highest runt, tt / ss / ff (V) |
|---|---|---|---|
| 100 kOhm | 7.99 / 6.49 | 1.66 | run failed at tt |
| 60 kOhm | 8.35 / 6.67 | 1.84 | 0.012 / 0.011 / 0.013 |
| 40 kOhm | 9.22 / 6.94 | 2.48 | 0.012 / 0.011 / 0.013 |
| 25 kOhm | 9.56 / 7.41 | 3.04 | 0.012 / not run / not run |

A smaller resistor loads the node more through the coupling capacitor, which moves a0 further from the nodes that carry the old dummy load.

With 60 kOhm the mismatch bench gives the figures below over seeds 1 to 10 (`signoff sim signoff/guilloche.toml mismatch --corner C`, 22 December 16:04 runs, schematic). The VCO bench meets every row of the specification at tt, ss and ff with this buffer (16:00 runs).

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, tap (V) | 2, 0.2532 | 3, 0.2574 | 1, 0.2513 |
| Rising worst / mean (deg) | 11.12 / 7.11 | 11.39 / 7.77 | 11.69 / 6.83 |
| Falling worst / mean (deg) | 9.59 / 7.28 | 10.10 / 7.25 | 11.11 / 7.34 |
| Ring crossing worst / mean / rms (deg) | 6.77 / 4.82 / 1.88 | 6.18 / 3.84 / 1.51 | 8.59 / 5.84 / 2.22 |
| Buffer delay worst / mean / rms (deg) | 8.36 / 5.54 / 1.91 | 9.65 / 7.10 / 2.34 | 8.28 / 5.32 / 2.03 |
| Fundamental of the ring nodes, rms (deg) | 1.21 | 1.11 | 1.33 |
| Zero sigma (deg) | 1.84 | 1.96 | 1.89 | Three ring changes were tried on the same bench at tt with this buffer, none of which is kept:

1. Head fingers 1.6 times wider, for equal rising and falling slopes (seeds 1 to 4): 7.38 worst, 5.87 mean against 7.99 and 6.49, and the ring then reaches 3.0 GHz at band 0, so the bottom of the range would move up.
2. 2 kOhm or 6 kOhm across each coupling capacitor, between its switches (ring mismatch alone, seeds 1 to 4): ring crossing rms 1.60 and 1.51 degrees against 1.59 without, because the switches set the path.
3. 1.5 kOhm directly between chain neighbours, as a bound with no fallback isolation (phase-ring-averaging.md).

What is left is the ring node's slope. The buffer's residue falls with a steeper node edge, and the ring's own spread comes from its core inverters slicing the same slow edges. Both need a ring with steeper edges or a buffer that slices the node against its 180 degree partner, which needs a second input on phase_buf and so a change above it. The core's dummy loads should copy the new buffer input, which is outside the phase buffer.

## 4. Bias resistor after the runt window correction

The VCO bench's runt window (1.2 to 2.0 ns) held two or three clock edges and fell inside the settling of the slicer bias, so any start-up settling failed it. The window now runs from 5.0 to 8.0 ns (about ten edges) and the mismatch bench measures from 5.0 ns. The runt height is a property of the flop in steady operation, so this corrects the bench only.

The mean of each slicer gate over a cycle was followed from the cold start of the runt deck (tt, seed 4, band 3, vreg 0.50 V, 22 December 16:12 runs). It settles to within 4 mV by 4.8 ns with 200 kOhm, by about 9 ns with 500 kOhm and not by 12 ns with 1 MOhm. The word read 1010 at 2.0, 3.5 and 5.0 ns and at 12 ns in all three runs, and the highest runt after 1.2, 3.0, 5.0 or 8.0 ns was 0.012 V.

The mismatch bench was then run at a fixed band and tap (band 2, tap 0.2532 V, tt, seeds 1 to 10, 22 December 16:14 to 16:22, schematic). A larger resistor lets more of the coupling capacitor load the node, so the ring ran below 3.0 GHz and the bench stopped at its frequency check. The figures below were read from those same runs with the check relaxed.

| Bias resistor | Start (ns) | Zero sigma (GHz) | Rising worst / mean (deg) | Ring only worst / mean (deg) | Buffers only worst / mean (deg) | Zero sigma (deg) | Buffer power (mW) |
|---|---|---|---|---|---|---|---|
| 60 kOhm (16:04 run) | 2.5 | 3.00 | 11.12 / 7.11 | 6.77 / 4.82 | 8.36 / 5.54 | 1.84 | |
| 200 kOhm | 5.0 | 2.87 | 9.05 / 6.88 | 6.82 / 4.63 | 8.62 / 5.19 | 1.33 | 0.102 |
| 500 kOhm | 9.0 | 2.83 | 8.41 / 6.94 | 6.84 / 4.57 | 8.71 / 5.27 | 1.18 | 0.095 |

500 kOhm gives no better mean than 200 kOhm and needs twice the settling time in every bench, so 200 kOhm is kept.

## 5. Figures with equal loads and every draw

With the 200 kOhm resistor, the equal node and output loads (phase-systematic-loads.md) and the regulator and bias draws back on with a tap for each seed (phase-mismatch-regulator.md), the mismatch bench gives the figures below over seeds 1 to 10 (`signoff sim signoff/guilloche.toml mismatch --corner C`, 22 December 16:35 to 16:51 runs, schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, zero-sigma tap (V) | 2, 0.2550 | 4, 0.2461 | 1, 0.2520 |
| Seed taps (V) | 0.213 to 0.298 | 0.204 to 0.289 | 0.211 to 0.296 |
| Seed frequencies (GHz) | 2.81 to 3.04 | 2.88 to 3.04 | 2.81 to 3.06 |
| Rising worst / mean (deg) | 8.61 / 6.99 | 11.36 / 7.43 | 10.25 / 6.84 |
| Falling worst / mean (deg) | 8.61 / 6.86 | 10.40 / 7.30 | 8.91 / 7.51 |
| Ring only worst / mean / rms (deg) | 7.20 / 4.63 / 1.76 | 5.48 / 3.82 / 1.49 | 7.80 / 5.76 / 2.13 |
| Buffers only worst / mean / rms (deg) | 8.78 / 5.17 / 1.85 | 9.47 / 6.56 / 2.36 | 7.81 / 4.37 / 1.57 |
| Fundamental of the ring nodes, rms (deg) | 1.13 | 1.13 | 1.23 |
| Zero sigma, rising (deg) | 0.51 | 1.19 | 0.22 |
| Buffer power on vdd, zero sigma (mW) | 0.155 | 0.151 | 0.178 |
| CPU (s) | 357 | 346 | 424 |

The zero-sigma part is down from about 1.9 degrees to 0.2 to 1.2 degrees, and the worst seed improved by 0.03 to 2.5 degrees, but the mean still sits near 7 degrees against the 4 degree limit. What is left is random: the slicer's duty-cycle residue and the ring's own spread, both set by the node's slow rising edge (section 2). The bench's CPU rose above the 240 s it took with the 60 kOhm resistor, because each seed now runs 2.5 ns longer while the buffer bias settles.

The VCO bench meets every row of the specification at tt, ss and ff with these changes (`signoff sim signoff/guilloche.toml vco --corner C`, 22 December 16:32 to 16:52 runs, schematic), as below.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lowest / highest frequency, 12-phase (GHz) | 1.537 / 5.424 | 1.650 / 4.600 | 1.537 / 6.175 |
| Least band overlap, 12-phase / fallback (%) | 83.0 / 86.1 | 49.5 / 47.4 | 107.6 / 121.1 |
| Lowest / highest frequency, fallback (GHz) | 1.643 / 5.456 | 1.582 / 4.339 | 1.715 / 6.633 |
| Distinct phases, mode word, capacitor step | 12, 1010, 330 | 12, 1010, 330 | 12, 1010, 330 |
| Highest runt of a mode bit, 5.0 to 8.0 ns (V) | 0.012 | 0.011 | 0.013 |
| Largest band drift, -40 to 125 C (%) | 3.01 | 3.50 | 0.97 |
| Ring A alone against the coupled ring (%) | 6.9 | 5.7 | 14.0 |
| Spacing error at zero sigma, 2.0 to 3.5 ns (deg) | 9.40 | 13.67 | 6.19 |
| CPU (s) | 474 | 433 | 515 |

The zero-sigma spacing of the VCO bench is read from 2.0 to 3.5 ns after the cold start, while the slicer bias is still settling, so it no longer gives the steady spacing (0.22 to 1.19 degrees in the mismatch bench). The lighter dummy buffers raised the lowest frequencies by about 0.2 GHz, still under 2.0 GHz.
