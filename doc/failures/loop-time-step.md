# Closed loop: time step too small

## 1. What failed

Runs of the whole core at tt stopped with "Timestep too small" at 5 to 115 ns, each naming a quiet node next to a bench source (ref, ref_mid, p0) as the trouble node. The failure came at a different time in every variant: trapezoidal and Gear integration, itl4 = 60, looser vntol and abstol, tighter reltol and trtol, and no rshunt all failed. The divider bench met the same failure after its clock edges at ff.

## 2. Cause

Not found. Every failure came soon after a source breakpoint (a PULSE or PWL corner, or the ring preset release) once the step had grown back to its maximum, and runs with a maximum step of 1 to 3 ps did not fail. Disabling gate tunnelling and GIDL in a copy of the model card let some divider and PFD decks run, which points at the BSIM-CMG models and ngspice's step control rather than at a floating node in the design. That is an inference from these runs, not a proof.

## 3. Fix

The loop bench takes its reference from a sine squared by two inverters, which sets no breakpoint, and runs with a maximum step of 2 ps. Such a run cost only about 10 % more CPU than one at 4 ps, because the running ring already holds the step near 3 ps. The 2 ps runs at tt, ss and ff of the sign-off reached their stop time.
