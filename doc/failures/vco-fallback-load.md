# Coupled ring: ring A speeds up in fallback

## 1. What failed

The fallback was first planned with the coupling capacitor on the ring-A side of each branch, so that the freed plate, pulled to vss, leaves the capacitor on ring A as a load standing in for the coupling load of the 150 degree mode. In the 330 degree mode that the ring actually holds, the coupling load of a node is only about 0.27 Cc, so that layout would have put about 2 Cc (80 fF) on each ring-A node in fallback and slowed ring A far beyond the 10 % allowed. With both plates switched off and a 2 fF switched load, ring A alone still ran 3 % (code 3, vreg 0.50 V) to 7 % (code 0, vreg 0.40 V) faster than the coupled ring at tt.

## 2. Cause

The load that the coupling capacitors put on a node depends on the mode. It is small in the 330 degree mode, and the switches and capacitors, once isolated, leave ring A lighter than in the coupled ring.

## 3. Fix

Every branch is switch, capacitor and switch, and both plates are pulled to vss in fallback, so every node sees the same two switches in normal operation. Ring A nodes get a switched capacitor in fallback, and rings B to D carry the same branch with the switch held off. With 4 fF the fallback frequency at codes 0 to 7, vreg 0.40 and 0.60 V, lay between -4.3 % and +3.9 % of the coupled ring at tt, between -10.6 % and -5.3 % at ss and between -0.6 % and +4.6 % at ff (codes 4 to 7 only). The capacitor was cut to 2.5 fF, which moved every corner up by about 3 %. The table gives the worst difference of ring A alone from the coupled ring with 2.5 fF, over codes 0 to 7 at vreg 0.40 and 0.60 V.

| Corner | Least | Greatest | Worst point |
|---|---|---|---|
| tt | -0.5 % | +7.5 % | code 0, 0.60 V |
| ss | -6.1 % | -1.6 % | code 2, 0.40 V |
| ff | +3.1 % | +12.6 % | code 0, 0.60 V |

The limit is still missed at ff in the low bands. The spread over corners and codes (19 %) is wider than any single capacitor can centre, so the remaining fix is a load that also depends on the band, for example a second switched segment for codes 0 to 3.

The spread over corners was traced to the capacitor following cscale while the coupling load seen through the switches does not, and the load was rebuilt from MOS capacitors (vco-fallback-corner.md).
