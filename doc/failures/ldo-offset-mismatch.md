# LDO: amplifier offset under mismatch

## What failed
The accuracy figure of benches/ldo.py is taken without mismatch. With 15 mV of threshold offset on every device, drawn over eight fixed seeds, the error of vreg against 2 x vin at vin 0.250 V and a 0.6 mA load is 9.4 % rms and -17.2 % at worst at tt, and 9.3 % rms and -16.8 % at worst at ss (block operating points with the bias cell, schematic). The limit without mismatch is 2 %.

## Cause
With mismatch on the input pair alone the same seeds give 8.4 % rms, and with mismatch on the NMOS mirror alone 8.9 % rms. The driver, diode, fixed source, pass device, tail and bias together give 0.2 to 0.5 %. Each pair carries about 21 mV of offset (15 mV on each of two instances), which the gain of 2 doubles at vreg. Wider devices do not help, because the offset is set per instance whatever its size.

## Fix
Not fixed. The offset needs a trim (switched mirror fingers with a code from the control logic, which the port list of the block does not carry) or a chopped or auto-zeroed first stage. In the loop the offset moves the vreg reached at each tap, so the precharge and the band search land up to about 85 mV of vreg away from their targets at the worst seed.
