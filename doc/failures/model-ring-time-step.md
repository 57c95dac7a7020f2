# Model bench: ring runs stopped at the regulator input

## 1. What failed

The ring runs through the regulator stopped with a time step too small at the regulator input (node vin) three times: at tt with a 5 ps largest step (7.1 ns into the run), in the -40 C run at tt with 4 ps (5.4 ns), and in the 12-phase run at ff with 4 ps (0.9 ns, 0.4 ns after the preset release). The ff run with 100 fF on vin stopped at 1.7 ns instead, and with gear integration at 0.13 ns.

## 2. Cause

vin is driven through 1 kOhm and carries only the gate of the amplifier input and a cwire load, so under trapezoidal integration it is the stiffest node of the deck when the ring starts or vin steps.

## 3. Fix

The bench source on vin carries 20 fF (a 20 ps pole), which cleared the -40 C run at tt. The largest step is 4 ps, and a run that stops with a time step too small is repeated at 3 ps and then 2 ps. The ff run that stopped at 4 ps ran through its first 3 ns at 3 ps, at about 30 % more CPU.
