# Model bench: bandwidth over 16 MHz at tt

## What failed
After the phase buffers, the PFD and the regulator were reworked, the model bench at tt (`signoff sim signoff/guilloche.toml model --corner tt`, 17:27 UTC run on the schematic fits) gave bandwidth_high 16.01 MHz at N = 12 against the 16 MHz limit. The other N lie at 10.9 to 15.8 MHz, and ss (9.5 to 14.1 MHz) and ff (10.4 to 11.5 MHz) hold. Before the rework the same bench gave 11.1 to 12.7 MHz at tt.

## Cause
At N = 12 the logic now keeps band 3 (band 4 before) and stores pump codes 3, 5, 5 and 7 for the four tap intervals. The loop locks at vctrl 245 mV, in the second interval, with code 5. The linear loop at that point has Kvco 25.1 GHz/V, and one code lower (a step of about 1.27 in Icp) would give about 12.6 MHz. Why the interval's gain count rounds to code 5 has not been traced yet. The count averages the gain over the interval while the loop sits near one end of it, and the code steps are coarse (signoff/pending pump_code_range).

## Fix
None yet. The row is listed in signoff/pending with its figure.
