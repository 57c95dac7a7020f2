# Coupled ring: fallback frequency moves with the corner

## 1. What failed

With the 2.5 fF switched capacitor of the first cut, ring A alone ran up to 15.5 % faster than the coupled ring at ff, 9.0 % at tt and 4.9 % slower at ss (vco bench through the regulator, worst of codes 0 to 7 at vreg 0.40 and 0.60 V). The plan allows 10 % at every code and corner. The table gives the same comparison from scratch runs of the bench's own 12-phase and fallback runs for codes 0, 3 and 7 (2026-12-22, schematic, one fallback run a corner).

| Corner | Least | Greatest | Worst point |
|---|---|---|---|
| tt | +1.6 % | +9.0 % | code 0, 0.60 V |
| ss | -4.9 % | +0.9 % | code 7, 0.60 V |
| ff | +2.1 % | +15.5 % | code 0, 0.60 V |

## 2. Cause

A node's own capacitance is about 15 fF, which follows from the speed-up of ring A when the 2.5 fF was replaced by a load hidden behind a 2-fin gate (14 to 18 % at tt, attempt 2 below). The coupling capacitors load a node only through their isolation switches, whose resistance is a device property. The fallback load that puts ring A on the coupled ring's frequency is estimated from the table at 2.1 to 2.9 fF at ss, 2.8 to 4.0 fF at tt and 2.4 to 4.1 fF at ff, so the coupling load seen by a node does not follow cscale. The first cut's capacitor does follow cscale (2.0 fF at ff, 3.0 fF at ss), which makes ring A too light at ff and too heavy at ss. A constant load between about 2.9 and 3.9 fF would meet the limit at all three corners.

Two effects of the bench add to the spread. The regulator carries a quarter of the ring's load in fallback, so vreg sits up to 14 mV higher than in the 12-phase run at ss (codes 3 and 7 at 0.40 V, about +6 %) and 11 to 13 mV higher at ff and 0.60 V (about +3 %). Ring A's speed-up is also largest at code 0 and smallest at code 7 at every corner (8 % apart at ff).

## 3. Attempts

Every attempt changed only the fallback load and was run at codes 0, 3 and 7 as above. Attempts marked "fallback only" repeated the fallback runs and took the 12-phase frequencies of the first cut, which holds only while the added devices leave the 12-phase node unchanged.

| Attempt | tt | ss | ff | Result |
|---|---|---|---|---|
| First cut: 2.5 fF, 4-fin NMOS to vss | +1.6 to +9.0 | -4.9 to +0.9 | +2.1 to +15.5 | ff misses |
| 10.7 fF (0.27 Cc) to vss through a 2-fin transmission gate, fallback only | +15.2 to +26.6 | +10.4 to +22.9 | +13.9 to +21.2 | the gate hides most of the capacitor |
| 10.7 fF through an 8-fin gate, fallback only | no figure | no figure | -1.9 to +1.5 (codes 0, 7) | ring A too slow for the bench's windows at tt and ss |
| 8 fF through a 4-fin gate, fallback only | +2.7 to +8.4 | -4.3 to +13.0 | +6.0 to +8.9 (codes 0, 7) | ss misses at code 7 |
| 9.5 fF through a 4-fin gate, fallback only | +4.4 to +12.1 | -2.0 to +17.7 | +2.6 to +8.5 | lighter than 8 fF: the plate sits at mid-supply where the gate conducts least |
| 5 fF, 1-fin NMOS to vss, fallback only | +7.9 to +13.2 | +3.5 to +12.3 | +2.6 to +16.4 | misses |
| 4 fF, 2-fin NMOS to vss, fallback only | +2.0 to +7.2 | -4.1 to +2.1 | -0.1 to +13.5 | ff misses |
| 24 + 24 fins of MOS capacitor on the node, gates switched, fallback only | +2.0 to +10.7 | no figure | +2.8 to +14.2 | heavy at ss (too slow for the windows) |
| 24 + 24 fins as above and 1.5 fF | | -4.6 to +3.0 | +2.9 to +13.9 | the devices slow the 12-phase ring by about 4 % as well |
| 36 + 36 fins as above and 1.0 fF | | -4.2 to +4.2 | +3.4 to +13.4 | as above, 5 to 6 % |
| NMOS and PMOS capacitors of 36 fins with their gates on the node and their plates switched to vss and vreg by 8-fin devices, and 1.0 fF | -2.7 to +4.8 | -8.0 to -1.1 | -1.4 to +9.1 | meets 10 % at the three codes, 12-phase ring 0.7 to 1.5 % slower |
| as above, 60 + 60 fins, no capacitor | | no figure | -3.9 to +5.5 | heavy at ss |
| as above, 40 + 40 fins, 2-fin plate switches | | -5.7 to +0.2 | -1.4 to +9.8 | narrower spread, ff at the limit |
| as above, 44 + 44 fins, 1-fin plate switches | | -1.6 to +4.3 | +0.1 to +12.8 | ff misses |
| as above, 48 + 48 fins, 2-fin plate switches | | no figure | -2.5 to +8.7 | ss too slow for the windows |
| as above, 56 + 56 fins, 1-fin plate switches and 1.5 fF | | -2.7 to +5.6 | -0.8 to +12.7 | ff misses |

"No figure" means that the bench found fewer than two whole periods in the window of code 0 at 0.60 V (0.65 ns at ss), which happens once ring A at ss runs below about 2.35 GHz there. The MOS capacitor came out heavier at ss than at ff, presumably because 125 C against -40 C moves its inversion at mid-swing more than the thinner oxide of ff does, so it narrows the corner spread only by leaving cscale out of most of the load. It grows with vreg as the channel inverts over more of the swing, which takes up part of the higher vreg of the fallback runs at 0.60 V.

## 4. Fix

Each node carries an NMOS and a PMOS capacitor of 36 fins with the gate on the node, whose plates are switched to vss and vreg by 8-fin devices in fallback, and 1.0 fF from the node to the NMOS plate. In the 12-phase mode the plates float, so the node sees mainly the devices' overlap, and the 12-phase ring runs 0.6 to 0.9 % slower than with the first cut (lowest and highest frequency at the three corners). Rings B to D carry the same devices with the plate switches held off.

With this load the bench's window of code 2 at 0.60 V in the fallback run held only one whole period at ss (run of 16:09), so the vco bench now measures 2.0 periods of ring A at each point after the first, not 1.6. At ff the shorter windows had given 9.06 % (run of 16:16) against 8.93 % now.

## 5. Result

The vco bench runs of the fix (`signoff sim signoff/guilloche.toml vco --corner C`, schematic, through the regulator, 2026-12-22) give the difference of ring A alone from the coupled ring below, in per cent, at vreg 0.40 / 0.60 V.

| Code | tt (16:24) | ss (16:30) | ff (16:38) |
|---|---|---|---|
| 0 | +4.8 / +4.4 | -3.6 / -4.0 | +6.3 / +8.9 |
| 1 | +4.2 / +2.4 | -0.5 / -5.5 | +2.9 / +7.3 |
| 2 | +3.0 / +0.9 | -1.1 / -6.5 | +1.1 / +6.1 |
| 3 | +2.0 / -0.3 | -1.4 / -7.1 | 0.0 / +5.2 |
| 4 | +1.1 / -0.9 | -5.2 / -7.3 | +3.7 / +4.8 |
| 5 | +1.3 / -1.7 | -1.3 / -7.7 | +0.3 / +3.9 |
| 6 | +0.8 / -2.2 | -1.4 / -7.9 | -0.5 / +3.2 |
| 7 | +0.4 / -2.7 | -1.4 / -8.0 | -1.4 / +2.8 |

The worst difference is 4.8 % at tt, 8.0 % at ss and 8.9 % at ff, inside the 10 % of the plan. The margin at ff (code 0 at 0.60 V) and at ss (code 7 at 0.60 V) is 1 to 2 %, and it does not cover mismatch, which no bench of the fallback frequency runs yet.
