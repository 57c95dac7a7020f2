# VCO bench: time step too small on an unloaded net

## 1. What failed

The first VCO bench at band code 7 stopped with "Timestep too small" about 2 ns after preset, naming vsupply or vreg as the trouble node. The same ring had run in a scratch deck with an ideal vreg.

## 2. Cause

The dummy loads on the unused phase outputs were inverters whose outputs carried no capacitance other than their own drains. With trapezoidal integration that net is stiff, and the failure showed up while the phase buffer in front of it switched. The logic inputs driven through the bench resistors had the same lack of wire load.

## 3. Fix

Every net the bench drives (dummy load outputs, band, preset and fallback inputs) carries the wire load {cwire}. The run then completes at the 3 ps print step with trapezoidal integration.
