# Flow: STATUS read from the fb-domain hold misses at the slow corner

## 1. What failed

With the multi-cycle trim unit (commit 667bf64, flow bench run of 22:19 to 22:46 UTC on 23 December 2026) the slow corner misses setup by 0.073 ns, so flow_slack_slow reads -0.073 ns. Hold holds there (0.058 ns), and the fast corner holds both (setup 0.170 ns, hold 0.013 ns). The router left no violation.

## 2. Cause

The worst path starts at watchdog.hold_fb, which is clocked on the falling edge of fb in the fb_lock group, and ends at the output port reg_rdata[0]. It runs through locked (lock_flag and not hold) and the STATUS entry of the register read multiplexer in ctrl_regs.sv, five cells in all, and arrives at 2453 ps against 2380 ps required. Launch at the falling edge leaves 2000 ps to the ref edge, and the host output delay of 1600 ps leaves about 0.4 ns for the flop and the read logic. The path was there before, hidden behind the 3.5 ns miss of the single-cycle trim unit.

## 3. Fix

STATUS[0] now reads the lock flag with the hold taken after its two-flop ref-domain synchroniser (hold_seen), so the read path starts at a ref flop and has the whole period. The bit lags the locked port by two ref cycles, and the locked port keeps the direct hold. The logic bench gave the same outcome as before the change (fallback_failures 0, and the same eight DR-3 gain checks outside the bench's bar), and the flow bench run of 00:56 to 01:17 UTC on 24 December 2026 (commit 9e945dd with utilisation 35 and density 0.50, three flow runs sharing the machine) gave 0 route violations, +0.063 ns at the slow corner (setup +0.079, hold +0.063) and +0.018 ns at the fast corner. No setting in the constraints was changed.
