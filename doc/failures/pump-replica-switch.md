# Pump: replica without its UP switch

## What failed
With the UP switch copy removed from the replica branch, Idn/Iup was 4.2 % off at tt and 6.6 % off at ss at code 7 over vctrl 0.20 to 0.30 V (benches/pump.py, schematic), against a limit of 5 %. Code 0 stayed within 1 %.

## Cause
The UP switch is a PMOS with its gate at vss and its source near vctrl, so it has only about 0.3 V of gate drive and drops tens of millivolts at the larger codes. Without the copy, the replica tail saw a larger drain-source voltage than the real tail, and channel-length modulation made the loop match the wrong current. The error grows with the code because the drop does.

## Fix
The replica keeps its 4-fin UP switch copy (a quarter of the 16-fin switch). With it the mismatch is 0.43 % at tt, 3.2 % at ss and 0.45 % at ff.
