# Coupled ring: fallback frequency moves with the corner

## 1. What failed

With the 2.5 fF switched capacitor of the first cut, ring A alone ran up to 15.5 % faster than the coupled ring at ff, 9.0 % at tt and 4.9 % slower at ss (vco bench through the regulator, worst of codes 0 to 7 at vreg 0.40 and 0.60 V). The plan allows 10 % at every code and corner. The table gives the same comparison from scratch runs of the bench's own 12-phase and fallback runs for codes 0, 3 and 7 (2026-12-22, schematic, one fallback run a corner).

| Corner | Least | Greatest | Worst point |
|---|---|---|---|
| tt | +1.6 % | +9.0 % | code 0, 0.60 V |
| ss | -4.9 % | +0.9 % | code 7, 0.60 V |
| ff | +2.1 % | +15.5 % | code 0, 0.60 V |

The first MOS-capacitor fix (36 + 36 fins, 8-fin plate switches and 1.0 fF) met the limit (4.8 / 8.0 / 8.9 % at tt, ss and ff, vco bench runs of 16:24, 16:30 and 16:38 UTC). After the regulator's first stage went to 400 uA and the phase buffers were reworked, the same load gave 5.3 / 9.1 / 10.2 % (vco bench in the CI run of 17:39 UTC, 2026-12-22), so ff missed again. A rerun of the bench on that design (schematic, ff and ss at 23:51 UTC) gave 10.16 % at ff, worst at code 0 and 0.40 V, and 9.06 % at ss, worst at code 7 and 0.60 V.

## 2. Cause

A node's own capacitance is about 15 fF, which follows from the speed-up of ring A when the 2.5 fF was replaced by a load hidden behind a 2-fin gate (14 to 18 % at tt, attempt 2 below). The coupling capacitors load a node only through their isolation switches, whose resistance is a device property. The fallback load that puts ring A on the coupled ring's frequency is estimated from the table at 2.1 to 2.9 fF at ss, 2.8 to 4.0 fF at tt and 2.4 to 4.1 fF at ff, so the coupling load seen by a node does not follow cscale. The first cut's capacitor does follow cscale (2.0 fF at ff, 3.0 fF at ss), which makes ring A too light at ff and too heavy at ss. A constant load between about 2.9 and 3.9 fF would meet the limit at all three corners.

Two effects of the bench add to the spread. The regulator carries a quarter of the ring's load in fallback, so vreg sits up to 14 mV higher than in the 12-phase run at ss (codes 3 and 7 at 0.40 V, about +6 %) and 11 to 13 mV higher at ff and 0.60 V (about +3 %). Ring A's speed-up is also largest at code 0 and smallest at code 7 at every corner (8 % apart at ff).

In the 23:51 runs the two worst points pull in opposite directions and lie at opposite ends of the band. The ff point (code 0, 0.40 V) is the first window of the fallback run (1.0 to 2.3 ns), where vreg sits 5.5 mV above the 12-phase run because the regulator starts at its 1 kOhm operating point and ring A alone draws less, and ring A is still settling after the preset. On an ideal vreg, ring A alone runs only 3.4 % above the coupled ring there (scratch runs of the bench deck with the vreg source, schematic). The same runs slow ring A by about 3 % for 1 fF more on each node, which puts a node's effective capacitance nearer 30 fF than the 15 fF above. The ss points at 0.60 V run from -6.8 % at code 0 to -9.1 % at code 7, so ring A is too heavy in the high bands, where the coupling capacitors are hidden most behind their isolation switches. A load that follows this needs a resistance in series that hides it at high frequency, and the plate switches are that resistance.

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
| 36 + 36 fins, 8-fin plate switches and 1.0 fF (section 4 before the change), rerun at 23:51 UTC, codes 0 to 7 | | -9.1 to -3.8 | -1.5 to +10.2 | ff misses at code 0, 0.40 V |
| 36 NMOS and 64 PMOS fins, 2-fin plate switches and 1.0 fF, codes 0 to 7 (runs of 00:15 UTC at ff and ss, 00:27 UTC at tt) | -2.3 to +3.3 | -7.9 to -2.7 | -2.7 to +7.5 | meets 10 % at every code and corner |

"No figure" means that the bench found fewer than two whole periods in the window of code 0 at 0.60 V (0.65 ns at ss), which happens once ring A at ss runs below about 2.35 GHz there. The MOS capacitor came out heavier at ss than at ff, presumably because 125 C against -40 C moves its inversion at mid-swing more than the thinner oxide of ff does, so it narrows the corner spread only by leaving cscale out of most of the load. It grows with vreg as the channel inverts over more of the swing, which takes up part of the higher vreg of the fallback runs at 0.60 V.

The last attempt was sized from scratch runs of ring A alone on an ideal vreg at the two worst points of the 23:51 runs (bench deck with the vreg source, schematic, 2026-12-23). The table gives the change of ring A's frequency from the 36 + 36 fin load with 8-fin plate switches and 1.0 fF.

| Change | ff, code 0, 0.40 V | ss, code 7, 0.60 V |
|---|---|---|
| 0.5 fF more on each node | -1.6 % | -1.5 % |
| no 1.0 fF capacitor | +2.8 % | +3.4 % |
| NMOS capacitor of 48 fins | -1.1 % | -1.1 % |
| PMOS capacitor of 48 fins | -1.4 % | -1.4 % |
| 2-fin PMOS plate switch | +0.3 % | +1.3 % |
| 2-fin plate switches | +0.8 % | +3.5 % |
| 2-fin plate switches, PMOS capacitor of 60 fins | -1.6 % | +3.1 % |
| 2-fin plate switches, PMOS capacitor of 72 fins | -2.8 % | +3.4 % |

Added capacitance moves both points by about the same fraction, so no size of capacitor alone can move ff down and ss up. With 2-fin plate switches the load behind them is hidden at high frequency, and even more at ss, where the switches are slowest. Past 60 fins the PMOS capacitor behind its 2-fin switch adds no load at ss and code 7 (ring A runs faster with 72 fins than with 60), while it still slows ff at code 0. The same runs showed the coupled ring about 0.3 % faster with the smaller plate switches on every node. 64 fins was taken between 60 and 72, where the estimates gave about 7.8 % at ff and 7.6 % at ss.

## 4. Fix

Each node carries an NMOS capacitor of 36 fins and a PMOS capacitor of 64 fins with the gate on the node, whose plates are switched to vss and vreg in fallback by 2-fin devices, and 1.0 fF from the node to the NMOS plate. The 2-fin switches hide part of the load in the high bands and at ss, as the isolation switches hide the coupling capacitors, and the larger PMOS capacitor slows ring A in the low bands at ff. In the 12-phase mode the plates float, and rings B to D carry the same devices with the plate switches held off.

The smaller plate switches put less capacitance on every node in the 12-phase mode, so the coupled ring runs 0.25 to 0.37 % faster than with the 8-fin switches at every code and vreg step (vco bench at ff and ss, runs of 23:51 and 00:15 UTC). At tt the lowest and highest 12-phase frequencies went from 1.529 / 5.383 GHz (CI run of 17:39 UTC) to 1.535 / 5.400 GHz (run of 00:27 UTC).

With the load of the first fix, the bench's window of code 2 at 0.60 V in the fallback run held only one whole period at ss (run of 16:09), so the vco bench measures 2.0 periods of ring A at each point after the first, not 1.6.

## 5. Result

The vco bench runs of the fix (`signoff sim signoff/guilloche.toml vco --corner C`, schematic, through the regulator, 2026-12-23) give the difference of ring A alone from the coupled ring below, in per cent, at vreg 0.40 / 0.60 V.

| Code | tt (00:27 UTC) | ss (00:15 UTC) | ff (00:15 UTC) |
|---|---|---|---|
| 0 | +3.3 / +1.3 | -6.5 / -7.0 | +7.5 / +6.5 |
| 1 | -0.7 / -0.1 | -5.7 / -7.7 | +0.3 / +5.4 |
| 2 | -1.4 / -1.0 | -5.7 / -7.9 | -0.9 / +4.6 |
| 3 | -1.8 / -1.5 | -5.0 / -7.8 | -1.8 / +3.9 |
| 4 | +1.7 / -1.7 | -4.8 / -7.3 | +4.8 / +3.8 |
| 5 | -1.3 / -2.0 | -3.5 / -7.2 | -1.6 / +3.4 |
| 6 | -1.6 / -2.2 | -3.2 / -7.0 | -2.1 / +3.1 |
| 7 | -1.7 / -2.3 | -2.7 / -6.6 | -2.7 / +2.9 |

The worst difference (fallback_error_pct) is 3.35 % at tt, 7.87 % at ss (code 2, 0.60 V) and 7.53 % at ff (code 0, 0.40 V), against 10 % in the plan. Codes 0 and 4 at 0.40 V are the first windows of the two fallback runs, where vreg and ring A have not settled. The other rows of the bench stay met at the three corners, and the fallback band overlap grows (45.9 to 46.5 % at ss, 113.3 to 117.8 % at ff). No bench covers mismatch of the fallback frequency, and the 2-fin switches make the load depend on their resistance.
