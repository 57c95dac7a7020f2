# Control logic: a mode flip during the search failed the span check at ss

## 1. What failed

With the ring flipped into the unwanted mode at the first band change after the preset (model bench case mode_flip, ss fit with the new filter, scratch run), the model reported cal_fail = 1 and no lock. The ring in the unwanted mode runs at 0.136 of its frequency, so the search climbed to band 7 and the span check found the target above every band and stopped with the reason "above" before the mode was read again.

## 2. Cause

The mode recheck was read only during the first gain windows after the span decision, so a failed span check of a search made in the wrong mode ended calibration first.

## 3. Fix

The recheck is armed once more at the end of the search, and reads the word during the recount windows (ctrl_seq.sv); the recheck at the kept code follows as before. A flip during the search now presets the rings and repeats the search before the span check: mode_flip_cold_lock 1326 ns (tt), 1314 ns (ss), 1290 ns (ff) in the model bench, where tt had taken 1614 ns.
