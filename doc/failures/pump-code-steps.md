# Pump: compressed current code

## What failed
The pump current spanned only 2.34 to 1 from code 0 to code 7 at tt instead of the intended 2.6 to 1, and the lower codes sat 8 % above their design value.

## Cause
The code fingers of the input diode bank had series switches of one or two fins, while the base diode had none. At about 0.5 uA a fin these diodes run in weak inversion, so a few millivolts of switch drop removed a fifth of a finger's current.

## Fix
Every finger, the base included, has a series switch with as many fins as the finger. The drops are then equal and the ratio is set by the fin counts alone. The NMOS code switches in the second mirror were widened for the same reason.

## Later change
The code fingers are now shared between the input diode and the second mirror, with a switch to each in the finger's drain. A drain switch does not change the finger's gate-source voltage, so the base fingers need no switch of their own.
