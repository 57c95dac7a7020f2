# vset: taps follow vdd

## What failed
The tap ladders divided vdd, so the taps moved by 5 % with the supply. At ss the lowest tap was 190 mV and the LDO would have been set below the pump's 0.20 V window (vset tap deck on the first vset, schematic).

## Cause
A divider from vdd has no mismatch but carries the full supply spread of the corners.

## Fix
Both ladders now hang from an NMOS diode biased by a resistor from vdd, at a current density where its Vgs (0.46 V) moves by 2 % or less from ss to ff. The first cut set the taps to 0.203 to 0.297 V at tt and gave 198.8 mV for the lowest tap at ss. The taps are now 0.205 to 0.295 V at tt, which gives 201 to 289 mV at ss and 208 to 300 mV at ff. The precharge ladder has the same ratios at 250 times the current and matches the LDO taps within 2 mV. Under mismatch the diode moves every tap by about 3 % (one sigma).
