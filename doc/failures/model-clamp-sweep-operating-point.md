# Model bench: clamp sweep loses its operating point

## 1. What failed

In the clean-clone CI run from 22:51 UTC on 23 December 2026 the planted pump fault (code ports listed in reverse) stopped the model bench at ss. Its clamp deck, a DC sweep of vctrl with UP on at code 7, failed at 0.31 V: gmin and source stepping failed, and the transient operating point stopped with a time step too small at the up input node. With no figure at ss the fault counted as no catch, although the same run moved bandwidth_high to 25.2 MHz at tt and 27.3 MHz at ff.

## 2. Cause

Code 7 sets every code bit, so reversing the code ports leaves the circuit of this deck unchanged. Only the order of the nodes in the matrix differs, which shows that the DC sweep sits close to the edge of convergence near the clamp. The ramp run of the patched copy at ss shows why: the UP current at code 7 holds at 35 to 36 uA up to 0.307 V and then falls to zero within about a millivolt, as the clamp turns the source off, so the sweep's 5 mV step lands on a switching edge rather than a smooth curve. The unpatched pump converges at every corner, and nothing in the circuit was wrong.

## 3. Fix

The model bench keeps the DC sweep and, when it fails, sweeps the same range by a slow transient ramp (0.15 V to vdd in 200 ns, 20 ps steps), with the loop filter on the source side of the current probe so that its capacitors' charge is not read. On the CI run's own ss netlists the patched copy now gives a clamp of 307.5 mV through the ramp, and the bench runs through (signoff sim of the model bench at ss on the patched copy, 00:55 to 01:02 UTC on 24 December 2026, bandwidth_high 13.90 MHz there). On the unpatched netlists the ramp reads 312.5 / 307.5 / 316.9 mV against the DC sweep's 314.5 / 309.5 / 319.5 mV at tt, ss and ff, so the two methods agree within 2.6 mV, the ramp's lag included. The ramp was run on those netlists only to compare the two methods; the bench takes it only when the sweep fails.
