# Phase buffer: level restorer turns threshold offset into delay

## 1. What failed

The mismatch bench (`signoff sim signoff/guilloche.toml mismatch --corner tt`, 22 December 15:13 run, schematic, band 3, tap 0.2535 V, 3.002 GHz at zero sigma) gave the results below over seeds 1 to 10, against the 4 degree limit of phase_spacing_mismatch. In this run the ring part of each edge was taken at vreg/2. The bench now takes it at the node's own mean.

| Figure | Worst | Mean | Rms of a phase |
|---|---|---|---|
| Rising edges, buffered (deg) | 21.95 | 16.77 | 5.61 |
| Falling edges, buffered (deg) | 17.69 | 11.99 | 4.33 |
| Ring node crossing at vreg/2 (deg) | 11.44 | 9.19 | 3.39 |
| Buffer delay (deg) | 26.96 | 14.87 | 5.10 |
| Fundamental of the ring nodes (deg, rms) | | | 1.15 |
| Zero sigma (deg) | 1.09 | | |

## 2. Cause

The same seeds were run again with mismatch on one group of devices at a time (`benches/mismatch.py --only GROUP --seeds 1-8 --code 3 --vreg 0.504`, tt, 15:14 to 15:21). The regulator and its bias carry no mismatch in any run.

| Group on | Rising worst / mean (deg) | Rising rms (deg) | Falling rms (deg) | Ring crossing at vreg/2, rms (deg) | Fundamental rms (deg) |
|---|---|---|---|---|---|
| Restorer (Nr*) | 28.0 / 15.8 | 5.27 | 0.94 | 0.16 | 0.04 |
| vreg inverter (Ni*) | 1.82 / 1.48 | 0.56 | 2.35 | 0.16 | 0.03 |
| Output driver (No*) | 2.31 / 1.61 | 0.55 | 0.55 | 0.15 | 0.03 |
| Ring core inverters (vco_stage Nm*) | 9.06 / 7.02 | 2.74 | 3.09 | 3.07 | 0.81 |
| Starving fingers (vco_stage Nh*, Nf*) | 7.84 / 5.77 | 2.19 | 1.92 | 1.66 | 0.61 |

The rising output edge is decided by the restorer's pull-down (8 fins, gate on the ring node) overpowering a 1-fin cross-coupled pull-up, with its gate near threshold. Its trip point sits low on the node's slow rising edge (4.7 mV/ps at the node's mean), and an offset of one device moves both the trip and the time the latch takes to flip, so the restorer alone gives 5.3 degrees rms. The falling edge goes the same way through the inverter and the other pull-down. In the ring the core inverters slice their own slow inputs and carry more than the starving fingers.

## 3. Fix

The restorer was replaced by an AC-coupled inverter on vdd held at its own trip point (phase-self-biased-slicer.md).
