# Flow: STATUS read from the fb-domain hold misses at the slow corner

## 1. What failed

With the multi-cycle trim unit (commit 667bf64, flow bench run of 22:19 to 22:46 UTC on 23 December 2026) the slow corner misses setup by 0.073 ns, so flow_slack_slow reads -0.073 ns. Hold holds there (0.058 ns), and the fast corner holds both (setup 0.170 ns, hold 0.013 ns). The router left no violation.

## 2. Cause

The worst path starts at watchdog.hold_fb, which is clocked on the falling edge of fb in the fb_lock group, and ends at the output port reg_rdata[0]. It runs through locked (lock_flag and not hold) and the STATUS entry of the register read multiplexer in ctrl_regs.sv, five cells in all, and arrives at 2453 ps against 2380 ps required. Launch at the falling edge leaves 2000 ps to the ref edge, and the host output delay of 1600 ps leaves about 0.4 ns for the flop and the read logic. The path was there before, hidden behind the 3.5 ns miss of the single-cycle trim unit.

## 3. Fix

Not fixed here. The read path must not start at an fb-domain flop with half a ref period to go. Reading STATUS[0] from hold_seen (the ref-domain copy of hold after its synchroniser) instead of the raw hold would make the path a ref-to-output path with the whole period, at the cost of two ref cycles of delay on the read bit only. The locked port keeps the direct hold. That change alters what the logic bench reads in STATUS, so it needs its own logic bench run and flow run. No setting in the constraints is changed.
