# Closed loop: time step too small

## 1. What failed

Runs of the whole core at tt stopped with "Timestep too small" at 5 to 115 ns, each naming a quiet node next to a bench source (ref, ref_mid, p0) as the trouble node. The failure came at a different time in every variant: trapezoidal and Gear integration, itl4 = 60, looser vntol and abstol, tighter reltol and trtol, and no rshunt all failed. The divider bench met the same failure after its clock edges at ff.

## 2. Cause

Not found. Every failure came soon after a source breakpoint (a PULSE or PWL corner, or the ring preset release) once the step had grown back to its maximum, and runs with a maximum step of 1 to 3 ps did not fail. Disabling gate tunnelling and GIDL in a copy of the model card let some divider and PFD decks run, which points at the BSIM-CMG models and ngspice's step control rather than at a floating node in the design. That is an inference from these runs, not a proof.

## 3. Fix

The loop bench takes its reference from a sine squared by two inverters, which sets no breakpoint, and runs with a maximum step of 2 ps. Such a run cost only about 10 % more CPU than one at 4 ps, because the running ring already holds the step near 3 ps. The 2 ps runs at tt, ss and ff of the sign-off reached their stop time.

## 4. Cause in the settling run

ngspice's charge tolerance (chgtol, 1e-14 C by default) enters the truncation error bound of every capacitor and device charge. Every node of this design holds well under 1e-15 C, so the bound never limited the step, and the step stayed at its maximum through each edge. With a 10 ps maximum the settling deck walked through the falling reference edge in 10 ps steps (ref fell 0.37 V in one step) and the next step failed to converge at 2.1 or 6.1 ns, whatever the other options were.

With chgtol = 1e-20 and trtol = 1 the error control follows the edges. The settling deck (fitted ring, loop blocks on transistors) then ran through with maximum steps of 10, 20 and 50 ps. The table below compares the decks of the CI run of 03:26 UTC on 23 December 2026 (commit a8e688b) with a 20 ps maximum, each run alone with one thread.

| Corner | Old CPU (fixed 2 ps) | New CPU | Old static error | New static error |
|---|---|---|---|---|
| tt | 710 s | 276 s | 8.21 ps | 7.91 ps |
| ss | 609 s | 246 s | 12.04 ps | 11.92 ps |
| ff | 347 s | 214 s | 17.50 ps | 16.66 ps |

The static error here is the mean over the last 16 of 90 cycles, read by the bench's own functions from each raw file. At tt the same error control with a 2 ps maximum gave 7.909 ps in 648 CPU-s, so the new figure is the converged one and the old fixed step carried about 0.3 ps of integration error. Trapezoidal integration with trtol 2 or 3 still failed at an edge, and Gear failed sooner.

The whole-core runs keep the fixed 2 ps maximum. With the same error control and a 5 ps maximum, the tt run started in lock covered 3.8 ns in about 290 CPU-s, where the fixed 2 ps run covers its 46 ns in 600, so the running ring makes the error control about six times dearer than the fixed step.
