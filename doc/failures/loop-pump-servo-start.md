# Loop bench: pump servo node started at 0 V

## 1. What failed

After the filter was resized, the settling runs from the logic's codes slipped a cycle at tt and ff (loop bench, 07:00 runs): from -713 ps at the first edge the phase error grew to -1694 ps by cycle 6 and wrapped, while the model's turned at -1074 ps. The ff run did not lock within its 83 cycles (49 ps at the end), and model_error_pct read 121 % (tt) and 94 % (ff). At ss, where the close was nearer the target, the run locked and the model agreed to 27 %.

## 2. Cause

In the first 15 ns after the close vctrl fell by only about 1.5 mV at each feedback edge and the C1 node hardly moved, where the pump's DN current should have pulled vctrl about 9 mV down for each 0.8 ns pulse. A 32 ns rerun of the settling deck with the pump's inner nodes saved showed the servo's balance node rep at 34 mV instead of vctrl (250 mV): the runs start with `uic` and initial conditions only on vctrl, the C1 node and vreg, so rep (10 pF) began at 0 V and charged from the UP source at about 2.4 mV/ns. Until it reached vctrl the servo held the DN sink's gate low, and the DN pulses moved only the sink's drain charge. In the chip the servo runs through the whole calibration with the pump disabled and holds rep at vctrl before the close.

## 3. Fix

Both loop decks (loop_settle.sp and loop_tran.sp) start rep at the tap voltage beside vctrl. The rerun showed vctrl dropping 8 to 9 mV in each DN pulse from the first edge on.
