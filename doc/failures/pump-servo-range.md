# Pump: servo range under mismatch

## What failed
The DN servo ran out of range on some seeds, so rep went to a rail and Idn no longer followed Iup. Attempts, at tt unless stated, over seeds 1 to 10, codes 0 and 7, 1 and 2 ns pulses (pump bench, schematic). Attempts 1 to 3 ran with only the bias and pump in the deck, so their seeds draw differently from the later ones.

1. A 1/12.8 copy of the UP source fed the DN diode and the servo tail followed Idn. Worst Idn/Iup - 1 was -67 % (seed 7, code 0).
2. No copy, a servo tail of twice the diode current taken from the UP fingers. Worst -76 % (seed 2, code 0).
3. DN fingers degenerated with 50 to 100 mV, tail three times the diode current. Worst -29 % (seed 5, code 0), where the bias and pump offsets add.
4. Tail chain degenerated, four times the diode current. Worst 8.6 % at tt, but -20 % at ff (seed 7, code 0).
5. Tail of ten times the diode current with a sink of four to keep the pair balanced. Worst 54 % at tt and 100 % at ff, because the sink was exact while the undegenerated PMOS tail mirror was not.

## Cause
The DN sink and its diode run with little degeneration because vctrl may be as low as 0.20 V, so their ratio spreads by about 25 % a sigma, and the undegenerated mirrors that made the servo tail spread its range by as much again. Seeds beyond about two sigma needed more current than the tail could give. A larger tail with the pair left unbalanced is no cure, because the pair offset reaches Idn through the output conductance (8 % at ss with a 5 to 1 split).

## Fix
The tail is four times the nominal diode current, and every mirror in its chain is degenerated, the PMOS one with the 20 to 45 mV that the pair leaves at vctrl = 0.30 V. The pair is 16 fins a side for the same headroom. The worst seed is now 5.6 % at tt, 7.4 % at ss and 3.5 % at ff, and the 3 to 1 split of the pair costs 1 to 3 % at zero sigma.
