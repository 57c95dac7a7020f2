# Coupled ring: phase spacing under mismatch

## 1. What failed

With 15 mV of threshold offset on every transistor (vtsigma 0.015, tt, band code 3, vreg 0.50 V, about 3.05 GHz, one 5 ns transient a seed) the twelve buffered phases stayed distinct but their worst step deviated from 30 degrees by 11 to 20 degrees over four seeds, against the 4 degree limit. Measured on the ring nodes before the buffers, the worst deviation was 9.5 degrees on two of those seeds.

| Seed | Buffered outputs | Ring nodes |
|---|---|---|
| 1 | 10.8 deg | not saved |
| 2 | 16.4 deg | 9.5 deg |
| 3 | 11.2 deg | not saved |
| 0 | 12.0 deg | 9.5 deg |

Two runs with seed 0 gave 20.4 and 12.0 degrees, so that seed is not repeatable here.

## 2. Cause

Not yet established. Raising the coupling capacitors from 40 fF to 120 fF did not help on seed 2 (12.5 degrees on the ring nodes), so a weak coupling is not the main cause. The ring stages are heavily starved and their edges slow, so an offset in a head or foot finger shifts the rising crossing of a node much more than it shifts the phase of the fundamental, and the coupling corrects only the latter. The phase buffers add about 7 degrees on seed 2, because their small vreg-domain inverters and the level restorer turn a 15 mV offset into several picoseconds of delay.

## 3. Fix

Open. The candidates are faster edges in the ring (less starving with more load, within the 3.0 mW budget that the present 0.33 mW leaves unused) and buffers with fewer, faster stages in the vreg domain. Either change has to be followed by the range, mode and fallback runs at all three corners.
