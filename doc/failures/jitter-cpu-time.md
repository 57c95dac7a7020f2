# Jitter bench: CPU time of a corner

## 1. What failed

The jitter bench took 469 to 500 CPU seconds a corner (`signoff sim signoff/guilloche.toml jitter --corner C`, runs of 16:14 to 16:22 UTC on the cells of commit 803d487), against about 250 s a corner that the CI budget leaves it. Four 20.7 ns transients at a 1.6 ps step took about 360 s of it: a kicked run and a run without kicks in each mode. The band and operating-point runs took about 100 s.

## 2. Cause

The run without kicks only took the ring's start-up and drift out of each kick's shift. Most of the drift came from the regulator's current settling into the 1 S hold on vreg, which moved vreg by 50 uV and the ring A period by 60 fs over 20 ns at tt. The band and operating-point runs measure frequency alone but used the step of the kick runs.

With the present phase buffer the old bench also fails at tt, because its kicked run and its run without kicks differ by 47 fs before the first kick (16:47 UTC). The coupled ring is still settling at 1.5 ns, where the kicks started.

## 3. Fix

Each kick's step is read in the kicked run alone. The free-running period is fitted over the 1.5 ns before the first kick, and every later edge is then fitted with that period, one offset for each node and edge, and a step at each kick. The kick run holds vreg through 100 S. The coupled ring's edges still scatter by 180 to 510 fs between 3 and 4.5 ns at ss, so its period is fitted from 5 ns and its first kick is at 6.5 ns. Ring A alone is fitted from 3 ns. Each linearity kick follows its small twin by three cycles, and kicks are 2.4 cycles apart. The band and operating-point runs take a 3.2 ps step, which moved s at tt from 3.9672 to 3.9624 per volt on the same deck.

## 4. Results

The table compares the new bench with the runs of 16:14 to 16:22 UTC on the same cells (the phase buffer and PFD of 803d487), rerun at 17:10 to 17:14 UTC. Every figure is an estimate from simulated sensitivities and device noise.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| rj_12_ps | 9.181 | 9.173 | 10.733 | 10.728 | 8.112 | 8.106 |
| rj_12_ring_ps | 1.648 | 1.639 | 2.186 | 2.197 | 1.441 | 1.445 |
| rj_12_vreg_ps | 8.970 | 8.963 | 10.436 | 10.429 | 7.934 | 7.927 |
| rj_12_pump_ps | 0.683 | 0.682 | 0.934 | 0.934 | 0.377 | 0.377 |
| rj_3_ps | 9.591 | 9.576 | 11.343 | 11.332 | 8.400 | 8.391 |
| rj_3_ring_ps | 2.550 | 2.517 | 3.239 | 3.227 | 2.508 | 2.502 |
| rj_3_vreg_ps | 9.184 | 9.178 | 10.801 | 10.793 | 7.968 | 7.961 |
| rj_3_pump_ps | 0.700 | 0.700 | 0.933 | 0.933 | 0.378 | 0.378 |
| cpu_s | 487 | 255 | 469 | 238 | 500 | 283 |

On the present cells the new bench takes 224 s at tt, 209 s at ss and 234 s at ff (17:03 to 17:07 UTC). Its kick runs take 132 to 145 s of that, the band and operating-point runs 47 to 55 s and the pump code runs 26 to 29 s. At tt on the present cells the old bench's kick and reference runs give an ISF rms of 1.562 and 4.724 ps/fC, and the new bench reads 1.583 and 4.664 ps/fC.

The older phase buffer costs more a step, so those cells still take up to 283 s at ff.

## 5. Settled start

The kick runs later took 196 s (12-phase) and 155 s (fallback) of ngspice time at tt (CI run of 03:26 UTC on 23 December 2026), and ring A alone was still settling where its period was fitted from 3 ns: its period moved by about 70 fs per ns there, and the mean of its ISF was +1.47 ps/fC. The operating-point run now saves every node, and each kick run starts from the ring, buffer and load node voltages one a1 rise before that run's end, with vreg at its 3.0 GHz level and no preset. The period is fitted from 1 ns and the first kick comes 8 cycles later. Kicks are 1.85 cycles apart, a linearity kick follows its twin by 2 cycles, and every ring run takes one 3.2 ps step. The gain trim bisects the pump codes (3 or 4 runs instead of 8).

The table below compares the old and new bench, run back to back at each corner (05:50 to 06:09 UTC on 23 December 2026, schematic). Every figure is an estimate from simulated sensitivities and device noise.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| rj_12_ps | 4.463 | 4.459 | 4.887 | 4.873 | 3.793 | 3.789 |
| isf_rms_12_ps_per_fc | 1.383 | 1.366 | 1.598 | 1.603 | 1.065 | 1.043 |
| rj_3_ps | 5.067 | 4.897 | 6.279 | 5.654 | 4.375 | 4.367 |
| isf_rms_3_ps_per_fc | 4.491 | 4.323 | 5.832 | 4.978 | 3.767 | 3.745 |
| cpu_s | 311 | 162 | 316 | 180 | 334 | 194 |

The fallback figures fall at tt and ss because the old fit window was biased. The old ss deck at its own 1.6 ps step, fitted from 5 or 7 ns instead of 3 ns, gave 4.96 and 4.90 ps/fC, where the new bench reads 4.98. The step alone moved the ISF rms by under 0.4 % (tt, 1.6 against 3.2 ps, same settled start). A settled ring's period still creeps by about 15 fs per ns, in the old bench and the new, which puts a small bias into each kick's step.
