# Control logic: pump pulse one cycle late against its count window

## 1. What failed

With C1 made smaller (section 3 of loop-overdamped-tail.md) the filter trim chose R1 code 7, the top of its range, at tt, where the fit wants code 2 or 3. On the model testbench's cold case at N = 12 (tt fit of 04:00 with C1 scaled to 100 pF in a scratch copy, not kept) the pulse counts were 148 resting, 167 pulsed and 159 settled over 16-cycle windows: a doubled proportional step of 27 counts and an integral step of 11, where the fit's pump current, R1, C1 and tuning slope give 35.7 and 9.7. The ratio read R1 C1 a third short.

## 2. Cause

The pump current started about two cycles after cp_en (one cycle in the sequencer's output register, then the PFD's first ref edge), and cp_en was set one cycle ahead of the second window for 17 cycles. The current therefore ran one cycle into the settled window, which took part of the proportional step and added it to the integral. Shifting cp_en by -2, -1, +1 and +2 cycles in scratch copies moved the reading: one cycle earlier and 16 cycles long gave 32 and 8 counts, a ratio of 2.0 against 1.85 from the fit.

## 3. Fix

cp_en is set from k = PULSE_LENGTH - 2 for PULSE_LENGTH cycles (ctrl_seq.sv). What is left of the error is the proportional step's rise and fall through R1 C2 and the regulator's lag, about 11 % at tt and 19 % at ss on the fits, which the trim target now allows for (ctrl_trim.sv, TAU_TARGET_Q8 = 310 for about 89 ns). The gain trim reads the same step, so its target was set again (GAIN_TARGET_Q8 = 41): the model bench's linear loop gives 10.8 to 12.97 MHz over N and the three corners.
