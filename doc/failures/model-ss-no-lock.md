# Model at ss: the cold case never locks

## 1. What failed

With the fit of the model bench at ss (`python3 benches/model.py --corner ss`, fit written at 04:00 with the frozen netlists) the model and the control logic do not lock in the cold case at N = 12. The scenario ends with "no lock within 4 us (calibrating 0, cal_fail 0)", and a run with a 12 us limit ends the same way, so calibration finishes without a failure and the closed loop does not settle. Every other scenario at ss fails at its first cold lock, and no figure is printed.

## 2. Cause

Not found by placing the ss groups one at a time. A trace of the sequencer state, vctrl and the phase error against time (model testbench with a trace module, scratch build) found it: the loop closed overdamped, since the trim read R1 C1 long at ss and the gain target with R1 C1 = 140 ns already gave a damping of 1.2, so the phase error fell with a 110 to 130 ns tail and was still outside the window at the 500 ns acquisition limit; the recount then closed again from the same tap (loop-overdamped-tail.md, logic-filter-trim-counts.md, logic-pulse-window.md).

## 3. Fix

C1 90 pF with R1 C1 aimed at 89 ns, the pump pulse aligned with its count window and run at code 4. The model bench at ss (fit written afresh) locks at every N: cold lock 1188 ns worst, 1122 ns at N = 12.
