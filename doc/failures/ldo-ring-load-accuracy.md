# LDO: accuracy at the ring's load

## What failed
The first-cut regulator (the 5T amplifier driving a 2000-fin pass device) could not hold vreg at 2 x vin with the ring as its load. `python3 benches/ldo.py --corner ss --ldo FILE`, with FILE holding that subcircuit, gives ldo_error_pct = 40.6 (schematic, real ring, buffers and next-stage loads). The error is +40.6 % with ring A alone at band 0 and vin 0.200 V (0.056 mA) and +26.7 % with the coupled ring at band 7 and the same vin (0.37 mA). It falls to +2.3 % only at vin 0.300 V with the coupled ring (1.26 mA).

## Cause
The amplifier output stops at its tail node, so the pass device always has gate drive and passes more than the ring and the bleed draw (ldo-light-load.md). The ring draws 0.05 to 0.4 mA at vreg 0.40 V, far below the 1.5 to 5 mA that the first cut needed.

## Fix
The regulator was redesigned with two stages. A PMOS-input first stage with an NMOS mirror drives an NMOS that sinks from a PMOS diode, and the 800-fin pass device mirrors that diode 50 to 1. A fixed 20 uA source into the diode narrows the driver's current range, and a lag-lead (10 kOhm, 1.2 pF) on the first-stage output gives the low-frequency gain. The pass gate can now reach vdd (pass device off) and near vss (dropout). The attempts, each measured as block operating points with current loads of 0.05 to 2 mA:

1. First stage with 16-fin, 40 nm inputs and a 4-fin, 80 nm mirror, a 4-fin driver and no fixed source gave +2.3 % to -1.4 % at tt at vin 0.200 V. The first-stage gain was only about 16 and the driver gate moved 120 mV over the load.
2. Longer devices (80 nm inputs, 160 nm mirror) gave +4.4 % to -0.5 % at tt, but +13.8 % and -8.4 % at ss (ldo-first-stage-headroom.md).
3. Weak-inversion devices throughout (64-fin, 80 nm inputs, 64-fin, 160 nm mirror, 64-fin driver) and the fixed source gave +0.63 % to -0.47 % at ss. This version was kept.

With the ring, benches/ldo.py gives ldo_error_pct = 0.21 at tt, 0.73 at ss and 0.12 at ff (schematic). The worst case is the coupled ring at vin 0.300 V at ss (-0.73 %), where the pass device is in dropout with 65 mV across it. The DC map with current loads of 0.05 to 1.2 mA stays within 0.17 % (tt), 0.72 % (ss) and 0.10 % (ff).
