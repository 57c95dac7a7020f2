# Power bench: fallback run started off lock

## 1. What failed

The first fallback run of the power bench at tt (`python3 benches/power.py --corner tt --mode fallback`, 265 CPU-s) started from the recorded lock vctrl of 247.2 mV but did not hold 3.0 GHz over its window. The ring ran at 3.14 GHz in the first nanoseconds after the close, the phase error reached -199 ps, the pump pulled vctrl down to 243.8 mV and the window of four reference cycles read 2.986 GHz with a mean phase error of -171 ps.

## 2. Cause

The bias and regulator were started at the operating point that the loop bench uses, which puts the 12-phase ring's load (0.46 pF times vreg times 3.0 GHz, about 725 Ohm) on vreg. Ring A alone draws about a fifth of that (0.10 pF, from the vreg current of the ring and buffers in that run), so the pass device started too far on and vreg rose to 508 mV after the release against 494 mV in lock.

## 3. Fix

The power bench takes the regulator's operating point with the load of the mode it runs (0.46 pF for the 12-phase mode, 0.10 pF in fallback). The rerun at tt (251 CPU-s) read 2.997 GHz over the window, a mean phase error of -6.4 ps and vctrl within 0.1 mV of 247.3 mV. The power by block moved by 8 uW in all, almost all of it in the regulator.
