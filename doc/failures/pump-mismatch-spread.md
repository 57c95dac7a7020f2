# Pump: current and Idn/Iup under mismatch

## What failed
With 15 mV of threshold offset a device (seeds 1 to 10, tt), the first pump gave Icp at code 4 from 4.3 to 76 uA (one sigma 61 % of the mean) and Idn/Iup - 1 with one sigma of 35 % and a worst seed of 107 % at code 0 (benches/pump_dc.sp with the seeded header, schematic).

## Cause
Every mirror ran in weak inversion, where 15 mV is 40 to 60 % of a device current, and Idn and Iup were set by four separate mirror pairs (bias output, code bank, DN sink, UP replica). Nothing compared the DN sink with the UP source that drive vctrl.

## Fix
The UP source copies a resistor drop of 83 to 200 mV onto degenerated fingers, and the bias output is a second follower with its own Rref, so Icp spreads by 12 to 16 % (one sigma) over the three corners. The DN sink is no longer a copy. Between pulses the UP source and the DN sink meet at a node (rep), and a servo drives the DN gate until rep equals vctrl, so Idn equals Iup of the same two devices. Idn/Iup is now measured from pulses, because the servo state is only defined between them. Over seeds 1 to 10 at codes 0 and 7 the worst Idn/Iup - 1 is 5.6 % at tt, 7.4 % at ss and 3.5 % at ff (pump bench, schematic), after the servo range was fixed (pump-servo-range.md).
