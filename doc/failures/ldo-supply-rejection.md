# LDO: supply rejection below target

## What failed
The target is 25 dB of rejection from vdd to vreg between DC and 10 MHz. benches/ldo_check.py (schematic, resistive load) measures 10 to 20 dB at tt, 5 to 14 dB at ss and 14 to 24 dB at ff with a 3 to 6 mA load, flat from DC to 10 MHz. At no load it falls to 0 to 19 dB.

## Cause
The five-transistor amplifier has an NMOS mirror load, so the pass gate is held against vss. A step on vdd then appears in full across the gate and source of the pass device, and only the loop removes it. The closed-loop rejection is close to the product of the divider ratio (0.5) and the amplifier gain, and that gain is only 6 to 35 here. Longer devices in the mirror (80 nm to 160 nm) and twice the tail current moved the figure by 1 to 3 dB. The gain is lowest at ss because the tail device and the input pair share about 0.3 V between vdd and the pass gate, and the 0.1 V span of vin moves that split, so one of them is near triode at each end of the range.

## Fix
Not fixed. The figure needs a gate drive referred to vdd (a PMOS mirror load, which needs an NMOS or level-shifted input for vin of 0.2 V) or a second gain stage. Either changes the amplifier topology that this block was given.

The regulator was later redesigned with the pass gate referred to vdd through a diode mirror (ldo-ring-load-rejection.md).
