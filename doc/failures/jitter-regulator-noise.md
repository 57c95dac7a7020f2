# Jitter: regulator amplifier noise on vreg

## What failed
The 12-phase random jitter row allows 5 ps from 100 kHz to 125 MHz at 3.0 GHz. The jitter bench at tt (`signoff sim signoff/guilloche.toml jitter --corner tt`, 2026-12-22 15:38 UTC, schematic, estimate from charge kicks and .noise) gives rj_12_ps = 9.18 ps. Noise on vreg carries 8.97 ps of it, and the regulator's own amplifier alone 8.52 ps. The ring devices give 1.64 ps, the loop filter 2.54 ps, the regulator input path 0.94 ps, the pump and bias 0.68 ps in conduction and 0.74 ps idle, and the reference path its allocated 0.8 ps. Without the regulator amplifier the sum would be 3.4 ps. The fallback reads 9.60 ps against 10 ps, of which 8.72 ps is the same amplifier.

## Cause
The bench reads the noise of every device on vreg in lock with the loop open, one group of instances at a time from the per-device .noise contributions. At 1 MHz vreg carries 26.4 nV per root hertz, 25 of it from the regulator. The four devices of its first stage give almost all of that, each about 12 nV per root hertz at vreg, white from 100 kHz up: the input pair (Nmin1, Nmin2) and the NMOS mirror (Nmld1, Nmld2). The stage runs its 20 uA tail in weak inversion, where the mirror's transconductance equals the pair's, so the mirror adds as much noise as the pair. Referred to vctrl through the gain of 2 the amplifier is about 12.5 nV per root hertz, against the plan's 5 nV per root hertz for R1, the input path and the amplifier together (DR-24). The feedback divider (2 x 1 kOhm) adds 4 nV per root hertz at vreg. The ring's gain on vreg (S = 3.97 per volt, 11.9 GHz/V at 3.0 GHz) turns this into about -73 dBc/Hz at 1 MHz before the loop, and the 12 MHz loop removes only the part below its bandwidth.

## Fix
Not fixed here, since the regulator belongs to another block's owner. Thermal noise of a weak-inversion stage falls as the square root of its current, so reaching the plan's share of the budget needs several times the first-stage current, or a first stage whose load devices do not add their own noise, or a filter between the amplifier and vreg that the supply rejection and settling rows still allow.
