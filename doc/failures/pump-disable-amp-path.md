# Pump: hold leakage through the UP bias amplifier

## What failed
In a reduced netlist where en clamped only vbp and the DN rails were gated by their switches, the pump pushed 50 to 74 nA into vctrl at ss (0.665 V, 125 C) with en low and up held high. That is 0.36 % of the smallest Icp, against a budget of 0.1 %. Widening the vbp clamp from 4 to 16 fins only brought it to 19 to 50 nA.

## Cause
With vbn still biased, the replica sink pulled the replica node to ground and the diode feed kept drawing about 10 uA from vbp. The amplifier's vctrl input then conducted backwards from vbp into its tail node and on through the replica-side input, and its NMOS mirror sank the same current again from vbp. vbp settled 90 mV below vdd, so the UP tail stayed slightly on. With up held high both UP switches are open, so the tail charged uts towards vdd and the UP switch to vctrl leaked at zero gate-source voltage.

## Fix
en low clamps vbn to vss as well as vbp to vdd. The diode feed and the replica sink are then off, the amplifier has no path to conduct, and the held leakage at ss is the DN switch at zero gate voltage, 9.1 nA (0.05 %).
