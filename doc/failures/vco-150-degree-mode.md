# Coupled ring: the 150 degree mode is not held

## 1. What failed

The coupled ring was preset into a snapshot of the 150 degree mode (each coupling capacitor 150 degrees of lag, word 0110) and released at band code 3, vreg 0.50 V, tt. With 8 fF coupling capacitors the nodes never settled into twelve phases and the waveforms stayed irregular for the 8 ns simulated. With 2 fF and 4 fF the ring left the preset pattern and had moved into the 330 degree mode (each capacitor 30 degrees of lead) by 8 ns, with every phase step within 15 degrees of 30 degrees and still closing.

## 2. Cause

In the 150 degree mode every coupling capacitor sees nearly antiphase plates, so it loads both of its nodes heavily (3.73 Cc a node) while the neighbours that lead and lag cancel in quadrature. The 150 degree pattern did not survive in any of these runs, so it is not a stable mode of this ring, and the ring slides into the 330 degree mode, where each capacitor carries only the 30 degree difference of its plates (0.27 Cc a node). With the final sizing a 150 degree preset (code 3, vreg 0.50 V, tt) was again in the 330 degree mode 2 ns after release, with every step within 0.4 degrees of 30 degrees on the ring nodes.

## 3. Fix

The preset forces a snapshot of the 330 degree mode, which the ring reaches and holds at every band. The phase map and the mode word follow that mode.

| Output | ph00 | ph01 | ph02 | ph03 | ph04 | ph05 | ph06 | ph07 | ph08 | ph09 | ph10 | ph11 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Node | a0 | d2 | c2 | b2 | a2 | d1 | c1 | b1 | a1 | d0 | c0 | b0 |

The mode word (d0 b2 c0 c2 sampled at the rising edge of a0) is 1010 in this mode. The 150 degree mode would read 0110 and the six- and three-phase modes xx01.
