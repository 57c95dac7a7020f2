# Pump: clamp comparator offset

## What failed
With the clamp set to 0.30 V, the clamp comparator held UP off at vctrl = 0.25 V on one seed in ten (seed 6 at tt in one draw, seed 4 at ff in another), so Iup was zero and, at ff, the operating point of the pulse run did not converge (pump bench, schematic).

## Cause
The comparator compares vctrl with a divided NMOS diode voltage. Its two input devices, its load and the diode each carry 15 mV, which adds up to about 25 mV of offset (one sigma), and 50 mV of margin is two sigma.

## Fix
The load is degenerated so that it adds little to the pair offset, and the divided reference is 0.306 V, which puts the clamp at 308 mV at ss, 314 mV at tt and 319 mV at ff (pump bench, schematic) and leaves the 0.25 V runs more than two sigma of margin. A second gain stage copied from the load diode, meant to remove the 11 mV that the clamp moves over the corners, stopped the DC operating points from converging and was taken out. Over seeds 1 to 10 at tt the clamp sits at 290 to 361 mV (mean 314, one sigma 23 mV, scratch run of the clamp deck with the seeded header, schematic), so four seeds in ten clamp below 0.30 V. A clamp that holds within 10 mV of 0.30 V under mismatch is not reached with a plain comparator and needs a trimmed or auto-zeroed reference.
