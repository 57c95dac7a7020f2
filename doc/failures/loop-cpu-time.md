# Closed loop: CPU time of the whole-core run

## 1. What failed

The whole core on transistors from the preset tap took 33 to 35 CPU minutes a corner (2038 s at tt, 1952 s at ss, 2093 s at ff, loop bench in `signoff run`, 2 ps maximum step, about 790 transistors, 275 ns). A corner of the loop bench should stay near 15 CPU minutes with the characterisation included.

## 2. Cause

The BSIM-CMG device evaluation sets the cost, not the matrix solution, and the running ring holds the step at the maximum step. The 2 ps run costs 7.7 CPU seconds per ns of simulated time at tt, whatever the solver.

## 3. What was tried

The same 55 ns of the tt deck (band 2, pump code 7, C1 code 0, tap 3) was run with each change, one ngspice thread each.

| Change | CPU time | Phase errors against the 2 ps Sparse run |
|---|---|---|
| none (2 ps, Sparse 1.3) | 425 s | |
| KLU | 437 s | identical to 0.1 ps |
| 3 ps maximum step | 315 s | within 3 ps |
| 4 ps maximum step | 280 s | up to 7 ps |

KLU brings nothing here. The 3 ps step costs a quarter less and moves the errors by under a tenth of the 30 ps limit, and it ran at tt and ss, but the full run at ff with the preset codes stopped with a time step too small at 28.6 ns (trouble node p0). A 5 ps step in the settling run below stopped the same way at 27 ns at tt (trouble node icp0). Every loop run therefore keeps the 2 ps step, and the CPU times below, taken at 3 ps, grow by about a third.

The full run now ends once the 16 cycles of the lock window are in, with its length set by a count of reference cycles (1.5 times the model's lock cycle, plus 18, between 30 and 250 cycles, or 65 cycles when no model is there). It still took 2250 CPU seconds at tt for 65 cycles with the preset codes (`benches/loop.py --corner tt --preset --full`, on a machine loaded with other runs), so CI runs the two-run substitute, and the full run stays as `benches/loop.py --full`:

1. A settling run with the oscillator and divider behavioural and fitted at the corner (the kept band's f(vreg) from the fit file and the divider's first-edge count and delay), with the bias, set-voltage ladder, LDO, PFD, lock window, pump and filter on transistors, from the same start as the full run.
2. Eleven reference cycles of the whole core on transistors, started in lock from the settling run's last state. A reference delay of 100 ps from the sixth edge on must be corrected. A 3.5 ns probe run first finds the first feedback edge after the divider release, so that the reference is aligned to it.

At tt with the logic's codes (band 4, pump code 3, C1 code 4, tap 3) the settling run took 312 CPU seconds for 100 cycles and the run started in lock 404 s, against 450 s for the characterisation with one job, so the corner took 1171 CPU seconds in all, about 20 minutes against the 15 aimed for.
