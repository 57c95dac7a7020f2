# VCO bench: time step too small on fast load nodes

## 1. What failed

The first VCO bench run through the regulator at ff, band code 0, stopped at 0.26 ns (4 ps step) and at 2.29 ns (3 ps step) with "Timestep too small", naming vin as the trouble node. A 10 fF capacitor on vin and rshunt = 1e12 did not help. After that was fixed, a later ff run of code 0 with shorter windows stopped the same way at 5.29 ns (3 ps step).

## 2. Cause

Runs that saved every node showed that the node at fault was never vin. In the first case the output of the single 16-fin inverter standing in for the divider input on clk swung 0.45 V in one 3 ps step. In the second, ph05 and the output of its next-stage inverter moved 0.30 V and 0.12 V in the last step. Both outputs carried only the wire load, so they were the fastest nodes in the deck, and when an edge of one fell badly on the step grid the solver gave up.

## 3. Fix

The divider input is stood in for by eight 2-fin inverters again (the same 32 fins of gate), and each next-stage inverter drives 1 fF of its own load. The ff run of code 0 that had stopped at 5.29 ns then went through at 3 ps. Because the stop moves with any change of the deck's timing, a run that still stops with a time step too small is repeated once at 2 ps.
