# Model bench: regulator start-up stalls the ring runs

## 1. What failed

The first ring staircase through the regulator at tt (benches/model.py, model_ring12_b03, started with uic from 0 V) measured no ring edges in its first level. vreg stayed at 2 mV until 3 ns, reached 0.31 V at 8 ns and 0.47 V only at 12 ns, so the preset was released onto a dead supply. The same deck had started in under 2 ns with the earlier regulator, which had 20 pF on vreg.

## 2. Cause

From zero the bias block and the regulator take about 10 ns to come up behind the 40 pF output capacitor. Holding vreg at twice the first tap with .ic alone did not help, because the amplifier and bias nodes still started at 0 V and vreg drooped to 0.36 V by 5 ns. An operating point of the whole deck without uic fails with a singular matrix on the internal nodes of the gate-load devices on the ring nodes (drain, source and bulk on vss).

## 3. Fix

The bench first takes a DC operating point of the bias and regulator alone (1 kOhm on vreg, vin at the first tap) and starts every ring run with uic from those node voltages. vreg then holds 0.40 V at the first tap from t = 0 and the ring runs from the preset release at 0.5 ns.
