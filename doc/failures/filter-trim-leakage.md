# Filter: C1 trim segments drain C1

## What failed
With the C1 trim switched at the bottom plates, an off segment's plate is left near the tap voltage after the precharge, and its off switch drains it through C1. At ss with trim code 0 (all three segments off) and the plates released from 0.25 V, the filter drew 0.45 uA from vctrl and C1 for more than 2 us (scratch transient of the first filter, schematic), against a budget of 0.1 % of the least Icp.

## Cause
An off nmos_lvt leaks 1.7 nA a fin at ss with 0.25 V across it and the off switches had 259 fins. Any segment whose plate does not follow C1 draws the plate charge out of C1 over the plate's own time constant, whether the plate floats, is tied to vss through a large resistor or is driven from a fixed level, and a follower that holds the plate at vctrl puts the segment across R1.

## Fix
The trim is now on R1: a 680 ohm base and segments of 110, 220 and 480 ohm in series, each shorted by a switch. Every switch sits between nodes at the same DC voltage, so an off switch has no drain-source voltage. The worst leakage out of vctrl and C1 with the pump held, the filter at trim codes 0 and 7 and vset in lock is 4.0 nA, 0.055 % of the least Icp, at ss (pump bench, schematic). Icp x R1 now moves with the trim code, by 0.70 at ss and 1.47 at ff against tt, so the pump code spans 5.4 to 1 in steps of 20 to 44 %.
