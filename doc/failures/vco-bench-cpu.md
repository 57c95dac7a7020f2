# VCO bench: over 10 CPU minutes a corner

## 1. What failed

With the regulator, the bias cell, the thirteenth buffer, the node loads, next-stage loads on every output and the static mode flops, the bench took 559 s at tt, 540 s at ss and 667 s at ff (run_cpu_s, on a loaded machine), against 290 s for the earlier bench at tt. Every run steps at the 3 ps maximum, so the cost follows the simulated time and the device count (about 600 transistors against 440 before).

## 2. Cause

The calibration run, the runt runs and the drift runs added about 50 ns of simulated time to the 110 ns of the staircase and fallback runs, and the fixed measurement windows were sized for code 0 at every code and vreg.

## 3. Fix, and what was tried

1. A 4 ps maximum step on the runs below 5 GHz took about 13 % fewer iterations but stopped at ff during start-up (time step too small at 0.27 ns, fast next-stage and local clock nodes), so every run stays at 3 ps.
2. Each window now holds a set number of ring periods (1.5 at each vreg step, 1.6 for ring A, 2.2 for a phase count) at a low guess of the frequency for its code and vreg, 0.85 of the typical curves at ss.
3. The band search steps of the calibration run continue from the code-4 staircase instead of a run of their own, the runt runs stop at 2.0 ns, and at ss and ff the corner's own temperature is taken from the staircase runs, so one drift run is left there.
