# Pump: replica bias loop

## What failed
Two faults were met in the loop that sets the UP bias. First, with 2-fin NMOS loads in its amplifier, the replica node settled 55 mV below vctrl at vctrl = 0.20 V, so Idn/Iup was off by 9 % at ss. Second, once that was fixed, a transient with 100 ps pulses showed vbp and the dump node oscillating near 12 GHz with a swing of 0.3 V, and the UP pulse delivered only 81 % of its charge. The DC benches could not see the oscillation.

## Cause
The small loads ran at a gate-source voltage of 0.35 V, which left the input pair of the amplifier in triode at low common-mode input. The oscillation came from the loop having two high-impedance nodes (the amplifier output on vbp and the replica node) with poles close together, and no capacitor could be added that is large enough in this process.

## Fix
The loads are 16-fin weak-inversion devices. vbp is now a diode-connected PMOS fed by a quarter-size copy of the DN leg, so it is a low-impedance node. The amplifier only adds the correction current into that diode, and a 10-fin, 1 um PMOS capacitor on the replica node sets the single dominant pole. A plain diode without the amplifier was also tried: it was stable but left Idn/Iup 6 % off at tt at code 0.
