# LDO: regulation at light load and at ss

## What failed
Below a few milliamps vreg rises above 2 x vin. With only the divider as load, benches/ldo_check.py (schematic) measures +18 % at tt, +45 % at ss and +9.6 % at ff for vin = 0.20 V. With a 3 mA load the error at vin = 0.20 V is +3.1 % at tt, +6.3 % at ss and +2.6 % at ff. The error is within 2 % from 5 mA at vin = 0.20 V, from 3 mA (tt) or 4 mA (ss) at 0.25 V, and from 2 mA at 0.30 V. At ss the loop gain is only 2.4 to 8 with load, so the closed-loop bandwidth at vin = 0.30 V is 75 to 95 MHz and vreg reaches 0.589 V rather than 0.600 V at 6 mA.

## Cause
The amplifier output cannot rise above its tail node, which sits near vin + 0.3 V (0.53 V at ss with vin = 0.20 V). The pass device therefore always sees at least 0.14 V of gate drive. At 125 C its 2000 fins conduct more than the divider bleed (0.32 mA) with that drive, so vreg climbs until the falling drain-source voltage of the pass device limits the current. Between no load and 5 mA the pass gate sits 0.05 V to 0.1 V above the NMOS mirror node, and the resulting mismatch in the mirror is a systematic offset that the low loop gain does not remove. A 3000-fin pass device reaches 0.598 V in dropout but raises the 3 mA error at ss to +11.5 %.

## Fix
Not fixed. The ring draws several milliamps whenever the regulator is enabled, so the no-load rise is not met in use, but the 2 % accuracy at 3 mA is not met at vin = 0.20 V. A larger bleed would trade quiescent current for the light-load figure.

The regulator was later redesigned with a gate driver that can turn the pass device off, and a measurement with the ring as the load replaced this one (ldo-ring-load-accuracy.md).
