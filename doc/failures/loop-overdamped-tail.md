# Calibrated loop: overdamped close with a slow tail

## 1. What failed

The model with the logic locked at N = 12 at tt and ff but not at N = 8, 10 and 13 at tt, 9 and 10 at ff or any N at ss (model bench of 04:00, C1 140 pF, trim target 140 ns). A trace of the model testbench's cold case at tt, N = 12, showed the close at 858 ns only 0.8 % fast, yet the phase error rose to 153 ps and then fell with a time constant of about 175 ns, reaching the 41 ps window 330 ns after the close. Where the nearest tap was farther off (N = 8 at tt, 10 % at band 0) the error was still outside the window when the 500 ns acquisition limit ran out, the recount closed again from the same tap, and the loop never locked.

## 2. Cause

The loop's damping is 0.5 sqrt(K R1 C1), with K = Icp R1 Kvco / N. At the gain target of 42 per us and R1 C1 = 140 ns it is 1.21, so one closed-loop pole sits near 1 / (R1 C1) (about 109 ns) and carries the tail after a frequency step. At ss the trim misread R1 C1 long (logic-filter-trim-counts.md, logic-pulse-window.md), which raised the damping further (1.3, a 110 to 130 ns tail in the ss traces).

## 3. Fix

C1 is 90 pF and C2 2.25 pF (loop_filter.sp), and the trim aims R1 C1 at about 89 ns, a damping near 1 at the gain target, where the decay rate is K / 2 (about 48 ns). The R1 range (720 to 1500 Ohm) then reaches 89 ns within 6 % at both ends of the passives' spread. The linear loop at the logic's codes keeps peaking at 1.83 dB at worst (tt), under the 2 dB limit, and C2 at C1 / 40 keeps the C2 pole at 41 times the zero. With the pulse fix and the trim at code 4 the model bench locks at every N and corner: cold lock 1160 ns (tt), 1188 ns (ss), 1188 ns (ff), relock within the band 348, 388 and 324 ns.
