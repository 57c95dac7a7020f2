# Model at ss: the cold case never locks

## 1. What failed

With the fit of the model bench at ss (`python3 benches/model.py --corner ss`, fit written at 04:00 with the frozen netlists) the model and the control logic do not lock in the cold case at N = 12. The scenario ends with "no lock within 4 us (calibrating 0, cal_fail 0)", and a run with a 12 us limit ends the same way, so calibration finishes without a failure and the closed loop does not settle. Every other scenario at ss fails at its first cold lock, and no figure is printed.

## 2. Cause

Not found. The tuning tables cover 3.0 GHz with room (band 5 at 3.00 GHz at the middle tap, bands 4 to 7 reach it) and the pump is matched to 2 % (pulse run). Each group of ss values (regulator, precharge, clamp, filter, pump, tuning tables, taps, timing) placed alone in the tt fit still locked, between 910 and 1902 ns, and each group of tt values placed in the ss fit still failed. The failure needs several ss groups together, and the slowest single groups are the precharge (pre_tau 26.5 ns against 18.0 ns) and the tuning tables (1898 and 1902 ns alone).

## 3. Fix

None yet. The cold case at ss needs a run that prints the sequencer state and vctrl against time, which belongs with the control logic and its scenario testbench.
