# Flow: trim arithmetic misses the ref period at the slow corner

## 1. What failed

The routed control logic (flow/run.sh on commit c716c71, run of 20:51 to 21:26 UTC on 23 December 2026, timed by benches/flow.py --reuse after it) misses setup at the slow corner by 3.507 ns, with the 5 % derate, so flow_slack_slow reads -3.507 ns. Hold holds there (0.064 ns), and the fast corner holds both (setup 0.157 ns, hold 0.020 ns). Fifteen endpoints fail, all of them bits of the pump code register in ctrl_trim.sv.

## 2. Cause

The worst path runs from trim_unit.double_p to trim_unit.pump in one ref cycle and takes 7.61 ns at the slow Liberty corner (SS, 0.63 V, 100 C) against 4.10 ns required. In that cycle double_p feeds the eight filter trim products and their comparison, the chosen trim code selects the R1 factor of the 30-bit product, and that product and two constant factors feed seven 56-bit comparisons against the right-hand side. The flow's setup repair moved the worst slack by about 0.1 ns.

## 3. Fix

The trim unit now runs over eight ref cycles after its start, with every product made by one of four shared multipliers of 30 by 11 bits and registered before the next phase. Each cycle holds one operand multiplexer, one product and one comparison of at most 48 bits. The filter trim is a binary search over the seven midpoints of the rising R1 law, with two steps taken together in the first phase (64 (R(k) + R(k+1)) Pp against TAU_TARGET_Q8 R(4) I) and the last in the second. A zero Pp keeps code 0, as the nearest-error search did. Each pump code is a binary search over the seven thresholds, three phases an interval, and the factor 256 is folded into the right-hand side (RIGHT_SCALE carries 2^5, so the left side is shifted by 3 only). The schedule is given in the table below.

| Phase | Lane 0 | Lanes 1 to 3 |
|---|---|---|
| 1 | I times the target scale | first two trim search steps |
| 2 | last trim search step | RIGHT_FACTOR G_0 (lane 1) |
| 3 | Pp R_kept | right side Y_i |
| 4 | right side Y_0 | Pp G_i R_kept |
| 5 | Pp G_0 R_kept | pump search, bit 2 |
| 6, 7 | pump search, bits 2 and 1 | pump search, bits 1 and 0 |
| 8 | pump search, bit 0, done | |

done now comes 9 ref cycles after the start is sampled, against 5 before, so the gain step path into fallback grows by at most 16 ns. The outputs at done match the previous RTL bit for bit on 21,705 vectors (20,000 random and ramp vectors, saturation and zero or negative steps of every operand, the trim midpoints and a restart while busy), in tests/test_trim.py against the copy in tests/cases/trim.

Yosys (read_slang, synth -flatten, no Liberty) gives 10,786 generic cells for the new unit (482 flops) against 13,370 for the previous one. The four multipliers take about 7,400 of them. The aim of 4,000 was not reached: the searches need 12 products of 29 by 11 bits and the right and left sides 8 more, so with done allowed at most 6 cycles later at least three such multipliers must work in parallel.

The flow bench on commit 667bf64 (run of 22:19 to 22:46 UTC on 23 December 2026, 26.0 minutes of wall time, 46.9 CPU minutes on 2 cores) placed 16,859 cells and left no routing violation. At the slow corner the worst path ending in the trim unit (trim_unit.phase to the trim code register) has 1.054 ns of setup slack with the 5 % derate, from a separate STA run on the routed design. The slow corner still misses by 0.073 ns on a path outside the trim unit (flow-status-read-slow-corner.md).
