# Loop bench: regulator short of its operating point at the close

## 1. What failed

With the pump's servo node started at vctrl (loop-pump-servo-start.md), the settling runs locked at every corner but disagreed with the model by 47.9 % (tt), 70.4 % (ss) and 43.6 % (ff), and their phase error was still drifting at the end of the run (tt: +16 to +19 ps over the last ten cycles), which the bench reported as static phase error (17.1, 16.4 and 27.4 ps).

## 2. Cause

At the close of the ss run vreg stood at 481 mV where the regulator holds 490 mV for a 244.8 mV tap, so the ring ran 3 % slow and the phase error took the frequency step; vreg then crept up over about 50 ns. The deck started from 0 V with vdd ramped in 1 ns, the ring's load switched on at the preset release, and only the lag-lead node set, from an operating point with 1 kOhm on vreg. Under the ring's load (about 0.64 mA at ss, 725 Ohm) that node sits at 235 mV, not 226 mV, and it settles through 10 kOhm and 1.2 pF behind the slow first stage. Runs of 40 ns of the ss deck: with the node from the ring's load alone vreg was still 4 mV low at the close; the model's regulator, a line with a first-order lag, starts settled. In the chip the ring and regulator run through the whole calibration before the close.

## 3. Fix

The settling deck takes the operating point of the bias and regulator with the tap on the input and the ring's load on the output, starts every bias and regulator node there with vdd at its full value, and draws the ring's load from the start (loop.py, regulator_state; loop_settle.sp). In a 40 ns run at ss vreg held 489.8 mV at the close. The whole-core deck of make lock keeps its start from 0 V with the lag-lead node set from the ring's load.
