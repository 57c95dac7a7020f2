# Flow: trim arithmetic misses the ref period at the slow corner

## 1. What failed

The routed control logic (flow/run.sh on commit c716c71, run of 20:51 to 21:26 UTC on 23 December 2026, timed by benches/flow.py --reuse after it) misses setup at the slow corner by 3.507 ns, with the 5 % derate, so flow_slack_slow reads -3.507 ns. Hold holds there (0.064 ns), and the fast corner holds both (setup 0.157 ns, hold 0.020 ns). Fifteen endpoints fail, all of them bits of the pump code register in ctrl_trim.sv.

## 2. Cause

The worst path runs from trim_unit.double_p to trim_unit.pump in one ref cycle and takes 7.61 ns at the slow Liberty corner (SS, 0.63 V, 100 C) against 4.10 ns required. In that cycle double_p feeds the eight filter trim products and their comparison, the chosen trim code selects the R1 factor of the 30-bit product, and that product and two constant factors feed seven 56-bit comparisons against the right-hand side. The flow's setup repair moved the worst slack by about 0.1 ns.

## 3. Fix

Not fixed here, since the RTL is outside the flow's scope. The path needs at least two ref cycles. The trim code can be taken one cycle before the pump codes (best_code does not depend on index), or the unit can register product and right and step index every second cycle. A multicycle exception in the SDC would need such a change in the RTL first, because index steps every cycle now.
