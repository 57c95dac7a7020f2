# CI: CPU time over its allowance

## 1. What failed

.ci/run must stay under 160 CPU minutes. The clean-clone runs of 23 December 2026 on this 8-core host took 180.8 (02:48 UTC) and 229.3 (03:26 UTC) CPU minutes with the same figures, 184.3 (06:22 UTC) and 170.1 (07:06 UTC) after the changes below.

## 2. Cause

Every transistor run that contains the ring costs 12 to 20 ms of CPU a time point, 90 % of it in the BSIM-CMG device evaluation, and runs at a fixed step, because ngspice's error control is inert at the default charge tolerance (doc/failures/loop-time-step.md). The step therefore saves little: 4 ps instead of 3 ps cut the Newton iterations of a vco deck by 9 %, and KLU saved 0 to 10 %. The lever is the simulated time, and the vco, model, LDO, supply and mismatch benches read their figures in windows where the ring, its self-biased buffers or the regulator still settle, so a shorter or warmer run reads another point of that settling. Each of these benches was cut by a trial at tt, and each trial moved figures by more than the bench repeats them (doc/failures/vco-bench-cpu.md and the rows vco_frequency_window, model_ring_window, ldo_ring_window, supply_ripple_noise and mismatch_window in signoff/pending).

## 3. What was changed

The table below gives each bench's CPU time over its three corners in the run of 03:26 UTC and in the run of 07:06 UTC. The unchanged supply bench took 5 % less in the later run, which is the host's share.

| Bench | 03:26 (s) | 07:06 (s) | Change |
|---|---|---|---|
| loop | 4050 | 2903 | settling run under error control (chgtol 1e-20, trtol 1, 20 ps ceiling) |
| vco | 2062 | 1362 | mode flop runts read from the mismatch bench's ten seeds instead of four runs of its own |
| jitter | 1169 | 561 | kick runs start from the operating-point run's settled ring, 3.2 ps step, pump codes bisected |
| ldo | 726 | 510 | ff regulated runs at 2 ps from the start, runs without a ring under error control |
| pump | 547 | 210 | pulse and clamp runs under error control, DC sweep over the 0.20 to 0.30 V window |
| model | 1676 | 1454 | timing run at 2 ps |
| mismatch | 1570 | 1417 | KLU |

Runs that did not hold their figures were left out: the whole-core run at 3 ps (stopped at ff, moved the tt errors by about 2.5 ps), the same run under error control (six times slower), warm starts of the mismatch seeds (moved seeds by 0.3 to 0.5 degrees), shorter staircase levels in the model bench (39 of 110 table entries over 0.3 %, the logic's codes changed) and shorter ripple and step windows in the supply bench (ripple figures at the level of the time-step noise). The divider decks, which run at a fixed 1 ps, took 43 to 54 % more CPU under the same error control with a 10 ps ceiling (divider_held and divider_n13 of the 07:06 run at tt, rerun alone at 07:58 UTC), because trtol 1 places steps under 1 ps at their clock edges, so they keep their fixed step.
