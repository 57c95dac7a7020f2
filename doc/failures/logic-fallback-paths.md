# Control logic: paths into fallback over 1.5 us, and no fallback for losses in lock

## 1. What failed

Cold lock into fallback met the 1.5 us limit only when every failure fell at the preset release. A probe in the logic bench (model, Icarus, fits in tests/cases/logic) made the ring lose its mode at the first band change after every preset release, at the first tap change of the gain step after every preset release, or 200 ns after every lock. Before the repair (commit b304eeb) the logic bench gave the figures below at N = 12, and 1628 ns (search) and 1936 ns (gain step) at tt and N = 8.

| Path | tt (ns) | ss (ns) | ff (ns) |
|---|---|---|---|
| Recheck after the search | 1580 | 1660 | 1636 |
| Gain step | 2112 | 2224 | 2204 |
| Losses in lock | no fallback | no fallback | no fallback |

With losses in lock the ring locked and lost its mode 8 times in 12 us at every corner, with fallback and the failure count still 0.

## 2. Cause

Each failed recheck preset the rings, skipped the next check and repeated the whole band search, so fallback came only after three failures and three searches, and the fallback then searched again from code 0. A mode lost in the gain step cost a search, a recount and a span check each time. A wrong word in lock cleared the failure count and returned to the regulator step, so the count never reached its limit.

## 3. Fix

The word is watched from the start of the band search until the loop closes, so a search that has lost the mode is abandoned at the window that shows it, and a mode lost in the search's last window is caught in the first cycle of the recount. A recheck that fails again in the same step sets fallback at once. A mode lost in the gain step presets the rings at the tap from which that step started and repeats only the gain step, because the search and span were read in the wanted mode. Fallback starts from the 12-phase kept code with the recount and span check, and searches only when the target is outside that span or no kept code was read in the wanted mode. A wrong word with the loop closed counts as a failed check, and the count is cleared after 1024 reference cycles of lock. MODE[7:6] reads the path taken.

After the repair the logic bench run of 20:47 UTC on 23 December 2026 (commit e520b74) gives the figures below, with the preset-release path unchanged (1064 / 1192 / 1152 ns), and 1200 ns (search), 1288 ns (gain step) and 940 ns (losses in lock) at tt and N = 8.

| Path | tt (ns) | ss (ns) | ff (ns) |
|---|---|---|---|
| Recheck during or after the search | 1116 | 1244 | 1204 |
| Gain step | 1328 | 1432 | 1412 |
| Losses in lock, from the last loss | 956 | 1180 | 1172 |

The gain step is now the slowest path, with 68 ns of margin at ss in the logic bench. After the second loss the fallback still runs the recount, the span check, three gain windows (the middle tap of ring A is not counted by the recount), the filter trim and the acquisition, about 950 ns at ss.

Three steps were tried on the way. Reading the word only from the first cycle of the recount, with the search always finished, gave 1356 / 1440 / 1412 ns on the search path. Skipping the span check when the fallback's starting code already had the drift margin saved the span windows but lengthened the acquisition (1424 ns at tt, 1508 ns at ss on the gain path), so it was dropped. Repeating the gain step from the tap at which the mode was lost, rather than from its starting tap, gave 1420 / 1500 / 1488 ns on the gain path, because the retry counted a whole window before the next tap change.

The logic bench's case for DR-19 counted finished searches. The first search is now abandoned when the flip is read, so the case counts searches where they start, and still requires two of them and one failed check.
