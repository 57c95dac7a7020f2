# Mismatch bench in fallback: regulator still settling in the window

## 1. What failed

The first fallback runs of the mismatch bench (`make mismatch-fallback CORNER=C`, schematic, window 5.0 to 7.7 ns as in the 12-phase run, 21:43 to 22:01 UTC on 23 December 2026) completed at tt and ff but stopped at ss, where the zero-sigma run read 3.092 GHz against the bench's 3 % tolerance on 3.0 GHz. At tt and ff vreg still moved through the window. The mean of vreg over its two halves differed by up to 14.3 mV at tt and 18.9 mV at ff (vreg_creep_3_mv), against 2.2 mV in the 12-phase run at tt, and the seed frequencies spread over 2.88 to 3.31 GHz at tt and 2.81 to 3.43 GHz at ff. The vreg of seed 5 at tt fell from 0.570 V over 1 to 2 ns to 0.505 V over 6.3 to 7.7 ns, and its ring A period went from 299 to 325 ps inside the window.

## 2. Cause

Each seed's tap and the start of the regulator's lag-lead node are taken from a DC sweep of the regulator into 1 kOhm, the load of the 12-phase zero-sigma fit. Ring A alone draws much less (0.58 mW from vdd in fallback against 0.96 mW in the 12-phase mode, regulator included, zero sigma at tt), so the lag-lead node starts away from its own value at the lighter load and vreg settles over more than 10 ns. The regulator's load error at ring A's load also differs from seed to seed, which the sweep does not see, so the settled seeds still spread in frequency. The phase buffers add a smaller part, because their slicer bias is still settling from the cold start at 5 ns (switch-buffer-settling.md).

A diagnostic run at tt with the window moved to 15.0 ns (`python3 benches/mismatch.py --fallback --corner tt --code 3 --vreg 0.49282 --seeds 5,8 --start 15 --jobs 2`, 21:50 UTC, 203 CPU-s) gave the figures below, each read on the same run at both windows.

| Run | Window from (ns) | Frequency (GHz) | Rising error (deg) | Falling error (deg) |
|---|---|---|---|---|
| Zero sigma | 5 | 3.037 | 0.56 | 0.47 |
| Zero sigma | 15 | 3.004 | 0.05 | 0.16 |
| Seed 5 | 5 | 3.203 | 0.55 | 5.25 |
| Seed 5 | 15 | 2.864 | 1.31 | 5.59 |
| Seed 8 | 5 | 3.306 | 3.85 | 2.97 |
| Seed 8 | 15 | 3.422 | 3.73 | 2.49 |

Seed 8's vreg settles near 0.529 V against the 0.493 V of the zero-sigma target, and seed 5's overshoots to 0.476 V before it turns back.

## 3. Fix

Partly fixed. The window start is a make variable (MISMATCH_START, 5 ns by default), and runs from 15 ns are recorded beside the 5 ns ones as doc/records/mismatch-fallback-C-start15.txt. From 15 ns vreg_creep_3_mv falls to 1.5 mV at tt, 0.7 mV at ss and 3.0 mV at ff, and the zero-sigma runs read 3.004 and 3.056 GHz, so the ss run completes. At tt the later window moved the worst rising error from 7.41 to 7.59 degrees and the worst falling error from 10.55 to 10.35 degrees, and the zero-sigma rising error from 0.56 to 0.05 degrees. Each such run costs about 2.4 times the CPU of a 5 ns run. The seed frequencies still spread over 2.86 to 3.42 GHz at tt and 2.86 to 3.34 GHz at ss, because each seed runs at the tap that gives the zero-sigma vreg and not at the one that gives 3.0 GHz. A sweep load that draws ring A's current, or a second transient a seed that trims its tap on the measured frequency, would remove most of that spread. Neither was tried.
