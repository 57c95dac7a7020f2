# LDO: still on with en low

## What failed
With en low the first netlist still drew 0.3 mA from vdd and held vreg near 0.40 V at tt (0.37 V at ss).

## Cause
The gate clamp pulled the pass gate towards vdd, which turned the vin-side input device on in reverse. Current ran from the gate node through that device into the tail node, on through the feedback-side device into the NMOS mirror, and the mirror output sank it from the gate node again. A one-fin clamp could not hold the gate against the 64-fin mirror.

## Fix
The mirror sources return to vss through an NMOS foot switch gated by en (128 fins, about 10 mV drop in operation). With en low the mirror cannot sink, the gate node rises to vdd and the pass device turns off. In benches/ldo_check.py (schematic, vin 0.25 V, no load) the supply current with en low is the 10 uA bias sink plus leakage, and vreg stays below 10 mV at every corner.

In the redesigned regulator the pass gate is no longer a node of the amplifier, so the foot switch was dropped. With en low the tail and the fixed source are off, the driver gate is held at vss and the pass gate at vdd. benches/ldo.py gives off_idd_ua = 0.06 (tt), 2.2 (ss) and 0.002 (ff), and off_vreg_mv = 1.3 or less (schematic, bias cell included).
