# VCO bench: over 10 CPU minutes a corner

## 1. What failed

With the regulator, the bias cell, the thirteenth buffer, the node loads, next-stage loads on every output and the static mode flops, the bench took 559 s at tt, 540 s at ss and 667 s at ff (run_cpu_s, on a loaded machine), against 290 s for the earlier bench at tt. Every run steps at the 3 ps maximum, so the cost follows the simulated time and the device count (about 600 transistors against 440 before).

## 2. Cause

The calibration run, the runt runs and the drift runs added about 50 ns of simulated time to the 110 ns of the staircase and fallback runs, and the fixed measurement windows were sized for code 0 at every code and vreg.

## 3. Fix, and what was tried

1. A 4 ps maximum step on the runs below 5 GHz took about 13 % fewer iterations but stopped at ff during start-up (time step too small at 0.27 ns, fast next-stage and local clock nodes), so every run stays at 3 ps.
2. Each window now holds a set number of ring periods (1.5 at each vreg step, 1.6 for ring A, 2.2 for a phase count) at a low guess of the frequency for its code and vreg, 0.85 of the typical curves at ss.
3. The band search steps of the calibration run continue from the code-4 staircase instead of a run of their own, the runt runs stop at 2.0 ns, and at ss and ff the corner's own temperature is taken from the staircase runs, so one drift run is left there.

## 4. Windows inside the settling

A later attempt to cut the bench's CPU time by 40 % found no cut of simulated time that keeps the printed frequencies within 0.2 %. Every frequency window of the staircase, fallback and drift runs lies inside the settling that follows the cold start and each vreg step, so each figure is a point of that settling. The bench repeats it exactly from run to run (the CI runs of 02:48 and 03:26 UTC on 23 December printed the same figures), but a shorter start, a start from saved node voltages or a moved window reads another point of it.

The staircase deck of codes 0 and 4 was run with vreg held at its first step for 12 ns (tt, schematic, bench deck without the later steps, 05:12 UTC runs). The frequency over 1.5 ns windows falls as below.

| Window (ns) | Code 0 (GHz) | Code 0 vreg (V) | Code 4 (GHz) | Code 4 vreg (V) |
|---|---|---|---|---|
| 2.0 to 3.5 (the bench's) | 1.5335 | 0.4047 | 2.1204 | 0.4030 |
| 4.0 to 5.5 | 1.5102 | 0.4032 | 2.0960 | 0.4019 |
| 6.0 to 7.5 | 1.5042 | 0.4028 | 2.0909 | 0.4016 |
| 10.0 to 11.5 | 1.4976 | 0.4021 | 2.0856 | 0.4013 |

About 60 % of the fall follows vreg, which the regulator is still moving by about 0.1 mV/ns at 10 ns. Moved along the printed S to the vreg of the bench's window, the 10 ns frequency is still 0.94 % (code 0) and 0.64 % (code 4) under the printed figure, which is the settling of the ring and its self-biased buffers. Within the bench's window the second half already reads 0.9 % (code 7) to 1.5 % (code 4) lower than the first (CI run of 03:26 UTC).

A larger fixed step saves little, because the Newton iterations per time point rise with the step. The code-4 staircase deck at tt gave the figures below (05:15 to 05:19 UTC runs with ngspice's acct option, schematic).

| Step | Time points | Newton iterations | Frequency at 0.40 / 0.50 / 0.60 V (GHz) |
|---|---|---|---|
| 2 ps | 6334 | 23338 | 2.1206 / 3.3416 / 4.4796 |
| 3 ps | 4282 | 17383 | 2.1204 / 3.3406 / 4.4771 |
| 4 ps | 3242 | 15759 | 2.1201 / 3.3394 / 4.4736 |
| 5 ps | 2632 | 15532 | 2.1197 / 3.3377 / 4.4692 |

Looser Newton tolerances (abstol 1e-10, vntol 1e-5 or reltol 2e-3) changed the iteration count of the first 3 ns of the code-0 deck by under 3 % (3699 iterations over 1027 points at the defaults, tt, 05:18 UTC runs). The matrix load of the BSIM-CMG devices takes 91 % of the analysis time, so a different linear solver would not help either.

The runt figure is the only one with room. Over seeds 1 to 4 the highest excursion of each mode bit in any 3 ns window after 1.4 ns is within 0.3 mV of the printed one (tt, CI run of 03:26 UTC), but the word check at 8.0 ns and the settled buffers in the window are the reasons the runs last 8 ns, and ending each at 5 ns would save only 12 ns of the 139 ns of ring time at tt. The bench is therefore unchanged. A real cut needs a decision on what is measured, for example reading the ring's frequency from its own nodes as the model bench does, which takes the buffer term out of the period but moves the printed frequencies by an amount not yet measured.

The four runt runs were later dropped from the vco bench. The mismatch bench already runs seeds 1 to 10 with every mode flop under mismatch at 3.0 GHz, and reads the runt of each mode bit over its own window from 5.0 ns (0.012 / 0.012 / 0.013 V, CI run of 07:06 UTC on 23 December 2026, against 0.012 / 0.011 / 0.013 V over four seeds here before). The vco bench took 1362 CPU-s over its corners in that run, against 1888 in the run of 06:22 UTC.
