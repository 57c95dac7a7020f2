# Coupled ring: resistive averaging of neighbouring nodes

## 1. What failed

With the self-biased phase buffer in place the ring node's own spread carries about half of the phase error (1.76 degrees rms at the node's mean, tt, seeds 1 to 10). Ideal resistors between nodes 30 degrees apart were tried on the mismatch bench at tt with mismatch on the ring alone (`--only vco_stage,vco_ring`, seeds 1 to 4, 22 December 15:33 to 15:48, schematic).

| Resistors | Band, vreg | Zero sigma (GHz) | Ring crossing rms (deg) | Rising worst / mean (deg) |
|---|---|---|---|---|
| None | 2, 0.514 V | 3.02 | 1.59 (seeds 1 to 6) | 4.49 / 3.50 (seeds 1 to 6) |
| 2 kOhm across each coupling capacitor | 2, 0.492 V | 3.02 | 1.60 | 4.58 / 4.08 |
| 6 kOhm across each coupling capacitor | 2, 0.506 V | 3.02 | 1.51 | 4.49 / 3.82 |
| 1.5 kOhm from node to node | 0, 0.40 V | 3.51 | seed 4 left the mode | |

## 2. Cause

Across the coupling capacitor a resistor sits between the two isolation switches, whose on-resistance at mid-swing of the vreg domain sets the current, so the averaging is too weak to matter. Straight from node to node the resistors feed each node from its leading neighbour, which speeds the ring so far that band 0 at vreg 0.40 V runs at 3.5 GHz, and seed 4 read the mode word 1000. They would also load ring A with the held nodes of rings B to D in fallback.

## 3. Fix

None is kept. The ring is unchanged.
