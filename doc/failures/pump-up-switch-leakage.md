# Pump: UP switch leakage at 125 C

## What failed
With the UP switch placed in the source of the UP current source, the pump leaked 40 to 50 nA into vctrl at ss (0.665 V, 125 C) with up = dn = 0. That is 0.25 % of the smallest Icp, against a budget of 0.1 %.

## Cause
The off switch had a gate-source voltage of zero and about 0.4 V across it. A 12-fin lvt device leaks close to 2 nA a fin at 125 C, and stacking it with the current source gives little relief on this FinFET model, because the intermediate node hardly moves.

## Fix
The UP leg is now a tail current source steered by a PMOS pair whose gates swing from rail to rail. The pair's common source sits near 0.35 to 0.4 V, so the off device has its gate about 0.3 V above its source and its leakage is negligible. The DN leg keeps its switch in the source of the sink, and that switch was moved to l = 40 nm, which halves its leakage for a 30 % higher on-resistance.
