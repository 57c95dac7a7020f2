# VCO bench: band drift read the regulator, not the ring

## 1. What failed

The first drift runs through the regulator gave 8 to 26 % from -40 to 125 C at ss and 2.6 to 8.6 % at ff, against about 1 % at tt with vreg from the 2 Ohm source. At ss the cold vreg was 0.462 to 0.491 V and at ff the hot vreg 0.510 to 0.544 V, where 0.500 V was asked (schematic, vco bench drift runs).

## 2. Cause

The lag-lead node of the regulator was started at its operating point at the corner's own temperature (0.230 V at ss, 125 C), while at -40 C it sits at 0.285 V. The regulator then spent the whole run settling, and its error read as drift. An .op of the regulator at each temperature holds 2 vin within 1 mV from -40 to 125 C at every corner, so the DC drift of the supply is small.

## 3. Fix

The lag-lead node is started from an .op at the run's own temperature, vreg is clamped to 2 vin through each preset pulse, and each frequency is moved to vreg = 0.50 V along the measured S of its code before the ratio is taken, because a few mV of load error are left after the clamp. The corner's own temperature (125 C at ss, -40 C at ff) is taken from the staircase runs.
