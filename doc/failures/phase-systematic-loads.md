# Phase outputs: unequal node and output loads at zero sigma

## 1. What failed

With the self-biased phase buffer the mismatch bench gave 1.84 degrees of spacing error at zero sigma (tt, 22 December 16:04 run, 60 kOhm bias resistor) and 1.33 degrees with 200 kOhm (16:14 run at a fixed tap, phase-self-biased-slicer.md). That is a third of the 4 degree limit spent before any mismatch.

## 2. Cause

Two loads differed from node to node and from output to output.

1. Node a0 drives two phase buffers (ph00 and the internal clock), and each other ring node drove one buffer and a dummy that copied the input of the old level-restoring buffer (a 4-fin inverter on vreg and an 8-fin pull-down). The dummy was heavier than the coupling capacitor of the present buffer, so a0 led its neighbours by about 0.9 degrees.
2. ph02, ph03, ph09 and ph10 also drive a mode flop input (2 + 2 fins), and these four outputs were up to 1.7 degrees late.

## 3. Fix

Each ring node other than a0 now drives a second phase buffer of its own, so every node sees exactly the load of a0. The dummy buffer's output carries one flop input's worth of gate (a 2 + 2 fin inverter), the load that every real output has inside the core. The eight outputs that drive no mode flop carry the same gate, so all twelve outputs have equal loads inside the core. guilloche_core.sp and the VCO bench deck (vco_tran.sp, also used by the mismatch bench) were changed alike.

The mismatch bench at tt with these loads (`benches/mismatch.py --corner tt`, 22 December 16:23 to 16:30 run, schematic, band 2, tap 0.2550 V, 3.015 GHz at zero sigma, seeds 1 to 10, regulator and bias still without mismatch) gave the figures below.

| Figure | 200 kOhm, old loads (fixed tap, 2.87 GHz) | Equal loads (3.01 GHz) |
|---|---|---|
| Rising worst / mean (deg) | 9.05 / 6.88 | 8.62 / 6.95 |
| Falling worst / mean (deg) | 8.38 / 7.01 | 8.57 / 6.80 |
| Ring only worst / mean / rms (deg) | 6.82 / 4.63 / 1.77 | 7.11 / 4.58 / 1.74 |
| Buffers only worst / mean / rms (deg) | 8.62 / 5.19 / 1.84 | 8.79 / 5.19 / 1.85 |
| Zero sigma, rising / falling (deg) | 1.33 / 1.17 | 0.51 / 0.46 |
| Buffer power on vdd (mW) | 0.102 | 0.155 |

The eleven dummy buffers add about 0.05 mW on vdd. The systematic part is now small, and what is left of the mean comes from the random spread of the ring and the slicers (phase-self-biased-slicer.md).
