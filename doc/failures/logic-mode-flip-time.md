# Control logic: cold lock after a mode flip over 1.5 us

## 1. What failed

With the ring flipped into the unwanted mode during the band search (logic bench case DR-19, model fitted by hand at tt), the first build of the sequencer locked 1612 ns after reset release, over the 1.5 us cold-lock limit. The failed recheck presets the rings and repeats the band search, and the repeated search with its six-window span check cost about 430 ns.

## 2. Cause

The span check counted the found code and both neighbours at both end taps, the tap-3 count of the search was not reused, each window spent four cycles on capture, and a word was read again after the recheck preset although the next search rechecks it anyway.

## 3. Fix

Only the neighbour on the found code's limiting side is counted (the other has strictly less room on that side), the tap-3 search count is reused as a gain window, capture takes three cycles, a band change needs no settling cycle, and the extra word read after the recheck preset was dropped. The attempts gave 1584, 1536 and 1388 ns at tt, and the final build 1396 ns at tt and 1488 ns at the hand-made ss fit (logic bench). Acquisition (200 to 330 ns) is now the largest share, so the ss case keeps only 12 ns of margin.
