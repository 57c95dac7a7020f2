# LDO: first stage out of saturation at ss

## What failed
In the second attempt of the redesign (ldo-ring-load-accuracy.md) the first stage had 80 nm inputs and a 160 nm NMOS mirror. Block operating points at ss gave +13.8 % at vin 0.200 V and 0.05 mA and -8.4 % at vin 0.300 V and 2 mA with a 4-fin mirror and driver, and +6.5 % and -3.4 % with 8 fins each. In the 8-fin case the first-stage gain fell to 4.8 at 2 mA (broken-loop .ac, schematic).

## Cause
At ss with vin 0.200 V the tail sits at 0.46 V. To sink the diode current at full load the driver gate (the first-stage output) had to rise to 0.33 V, and to 0.42 V at vin 0.300 V. That left 0.12 V across the output-side input device, which is out of saturation at 125 C. The mirror node sat near 0.33 V, which put the vin-side device close to triode as well and added an offset.

## Fix
Every device of the first stage and the driver was made wide enough to run in weak inversion (64 fins), which brought the mirror to 0.22 V and the driver gate to 0.20 to 0.26 V at ss. A fixed 20 uA source into the gate node holds the driver between about 25 and 65 uA over the load, so its gate moves by tens of millivolts rather than 0.1 V. The result is +0.63 % to -0.47 % at ss with current loads of 0.05 to 2 mA.
