# vset: no operating point at -40 C

## What failed
The DC operating point of a bench holding vset does not converge at the ff corner (-40 C) for codes 3 to 7 with pre low. Every node voltage is NaN after the first Newton pass, and gmin stepping, source stepping and the transient operating point all fail. Raising itl1 to 10000, lowering gmin, adding rshunt and switching to KLU made no difference. The same deck converges at -20 C and above, and at -40 C for codes 0 to 2.

## Cause
Not found. The failure appears only when the five precharge select gates (the NOR2 gates that make psel1 to psel5) are present together with the tap decode. Each group converges on its own. No bias point of the circuit is unusual, so this looks like a numerical fault of the simulator with the cold model rather than a circuit fault.

## Fix
Not fixed in the netlist. benches/ldo_check.py reads the taps at the end of a 40 ns transient started with uic, which runs at every corner and gives the expected taps (0.21 to 0.315 V at ff). A bench that includes vset at -40 C needs the same start (uic with .ic on vctrl and c1) until the cause is known. With itl1=1000 the deck converges for codes 0 to 2 at -40 C, which the default limit of 100 does not reach.
