# VCO bench: regulator too slow for the vreg staircase

## 1. What failed

With the ring supplied through spice/ldo.sp (the two-stage regulator with a lag-lead first stage), the first VCO bench run at tt, band code 3, gave vreg 0.002 V at 3 ns, 0.12 V at 6 ns and 0.34 V at 8 ns, so the ring never ran in the phase-check window. With the lag-lead node started at its operating point, vreg followed a 50 mV step of 2 vin in about 1.2 ns (0.402 to 0.446 V for a 0.45 V target), which uses up most of a 1.25 ns level (schematic, scratch runs of the bench deck).

## 2. Cause

The lag-lead capacitor (1.2 pF) charges from the 20 uA first stage, which takes tens of nanoseconds from zero, and until it does the gate driver holds the pass device off. After a vin step the fast path of the loop slews vreg at about 50 mV/ns into the 40 pF output capacitor.

## 3. Fix

Each run starts the lag-lead node at the regulator's operating point for the first vin, found by an .op of the regulator and bias with a 1 kOhm load, and a bench clamp (1 S from vreg to 2 vin) holds vreg until 0.3 ns after the preset falls and until 0.05 ns after each vin edge. The clamp is off before every measurement window opens (0.35 ns after each step), so the vreg that the bench prints and uses for S is the regulator's own. The clamp and the .ic name the regulator's internal node xldo.oz, so the bench fails if that node is renamed.
