# Pump: code steps compressed by the level shift

## What failed
The first coded reference gave Icp steps of 8 % and 10 % for icp0 and icp1 instead of 29 % and 67 % (tt, 15.2 to 21.2 uA over codes 0 to 3, pump bench, schematic).

## Cause
The level-shift device ran on a fixed 1 uA from a resistor. As the code lowered the reference node, its current fell while the finger current rose, so its Vsg and the finger Vsg moved apart by 35 mV over the four codes and ate most of each step of the reference drop.

## Fix
The level shift is fed with a 1/16 copy of finger A, so it runs at the finger density at every code. About 72 % of each step now passes, and the segments were sized up to match, which gives 8.5 to 46 uA at tt in steps of 20 to 43 %.
