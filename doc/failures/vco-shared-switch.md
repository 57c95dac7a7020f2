# Coupled ring: one coupling switch a node

## 1. What failed

To cut 36 devices, the two switches that each ring node has (one in each of its two coupling branches) were merged into one transmission gate a node, connecting the node to a plate shared by its two coupling capacitors, with one pull-down a plate for fallback. With the old gate size (16 fins a side) the VCO bench at tt kept the mode word, the twelve phases and the 330 degree step, but the coupled ring ran 13 % to 17 % slower over codes 0 to 7 while ring A alone in fallback moved by less than 1.5 %, so the fallback error rose from 7.5 % to 26 %.

Single twelve-phase runs at tt (code 3) then set the gate size by frequency.

| Gate fins | Code 3, 0.40 V | Code 3, 0.50 V | Code 3, 0.60 V | Phases |
|---|---|---|---|---|
| two 16-fin gates a branch | 1.798 GHz | 3.043 GHz | 4.138 GHz | 12 |
| 16 | 1.533 GHz | 2.559 GHz | 3.443 GHz | 12 |
| 8 | 1.643 GHz | 2.756 GHz | 3.727 GHz | 12 |
| 6 | 1.741 GHz | 2.908 GHz | 3.928 GHz | 12 |
| 5 | 1.847 GHz | 3.051 GHz | 4.105 GHz | 12 |
| 4 | 2.045 GHz | 3.279 GHz | 4.375 GHz | 12 |
| 2 | 2.291 GHz | 3.947 GHz | 5.460 GHz | 7 (word 0100) |

With 5 fins the full bench at tt held the mode at every code, with the coupled frequency within -2 % to +9 % of before and a fallback error of 10.6 % (code 0, 0.60 V). At ss the ring left the 330 degree mode at codes 5 to 7 (words 0111, 0111 and 0010, 9 distinct phases, up to 45 % above the old frequency).

## 2. Cause

The gates work at low overdrive (their gates are at vreg and vss), so their on-resistance is large and sits in series with the coupling capacitors. Before, each capacitor sat behind two gates of its own. After the merge, a node reaches both its capacitors through one gate that carries only the small sum of the two capacitor currents, so much less resistance is in series and the ring sees more of the coupling load, mainly on its edges. Small gates restore the frequency at tt, but their resistance then rises enough at ss (125 C, vdd 0.665 V) and in the fast bands to weaken the coupling below what holds the mode.

## 3. Fix

The per-branch switches (switch, capacitor, switch, with a pull-down on each plate) were kept. No gate size of the shared switch was found that matches the old frequency and still holds the mode at ss, and the frequency depends steeply on the gate size between 4 and 6 fins.
