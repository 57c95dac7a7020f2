# Switch bench: buffered fallback steps at doubled wire loads

## 1. What failed

With every wire load doubled (`make margins`, run of 21:41 to 22:49 UTC on 23 December 2026, commit 329c5dc, schematic) the switch bench at ff reads 3.418 degrees for the worst 120 degree step of ph00, ph04 and ph08 over the last four cycles in fallback, against the project row's 3 degrees. At the corners' own load it reads 1.812 degrees, and the same run's ring-node steps hold at both loads.

## 2. Cause

The bench raises fallback 1.3 ns after a cold start, so ring A's buffers are still settling their slicer bias (10 fF into 200 kOhm, doc/failures/switch-buffer-settling.md) over the cycles that the row reads. The doubled load on the slicer nodes lengthens that settling. The split between the slicer bias and the buffer delay was not measured by a separate run.

## 3. Status

Not fixed. A later start of the fallback window, or a reading after the buffers have settled, would judge the steady state; the row stays as set and the miss is listed in signoff/pending.
