# Filter and pump: code range with the R1 trim

## What failed
With the R1 trim, the loop gain 2 S fref Icp R1 needs Icp from 8 to 56 uA (tt scale) over S = 2 to 8 per volt, the four tap intervals and the three corners, 6.8 to 1. The first code law, 1 to 4.9 in steps of 16 to 29 %, left ff too fast and ss too slow: the linear loop gave 6.6 to 26 MHz over the corners (measure/linear_loop.py with the measured S, model).

## Cause
Trimming R1 instead of C1 makes R1 track 1 / cscale, while Icp tracks 1 / rscale, so Icp x R1 moves by 0.70 at ss and 1.47 at ff. That adds to the S spread, which is also lowest at ss and highest at ff.

## Fix
The code law was widened to 1 to 5.4 in steps of up to 44 % (bits 0 and 1 scale the reference drop, bit 2 adds a finger of 1.8 times), and R1 C1 was raised to 140 ns so that peaking stays low at the small end of the gain. The linear loop then gives 7.2 to 14.7 MHz with at most 1.4 dB of peaking at every corner, tap interval and N from 8 to 13, and 7.0 to 15.3 MHz with 1.6 dB when the gain count and the trim are both 10 % off (model). A constant Icp x R1 would need the bias or the pump to take the trim code, which changes their ports.
