# Jitter: regulator amplifier noise on vreg

## What failed
The 12-phase random jitter row allows 5 ps and the fallback row 10 ps from 100 kHz to 125 MHz at 3.0 GHz. The jitter bench (`signoff sim signoff/guilloche.toml jitter --corner C`, schematic, runs of 2026-12-22 at 16:14 tt, 16:18 ss and 16:22 UTC ff) estimates the figures below from charge kicks and .noise.

| Figure (ps) | tt | ss | ff |
|---|---|---|---|
| rj_12_ps | 9.18 | 10.73 | 8.11 |
| vreg noise, all groups | 8.97 | 10.44 | 7.93 |
| of which the regulator amplifier | 8.52 | 10.10 | 7.27 |
| ring devices | 1.65 | 2.19 | 1.44 |
| rj_3_ps | 9.59 | 11.34 | 8.40 |
| of which the regulator amplifier | 8.72 | 10.46 | 7.30 |

Without the regulator amplifier the 12-phase sum would be 3.4 ps at tt, 3.6 ps at ss and 3.6 ps at ff, and the fallback 4.0, 4.4 and 4.2 ps.

## Cause
The bench reads every device's contribution to vreg in lock with the loop open, one group of instances at a time. At tt vreg carries 26.4 nV per root hertz at 1 MHz, 25 of it from the regulator (38.1 at ss, 19.2 at ff). The four devices of the regulator's first stage give almost all of it, each about 12 nV per root hertz at vreg at tt and white from 100 kHz up: the input pair (Nmin1, Nmin2) and the NMOS mirror (Nmld1, Nmld2). The stage runs its 20 uA tail in weak inversion, where the mirror's transconductance equals the pair's, so the mirror adds as much noise as the pair. Referred to vctrl through the gain of 2 the amplifier gives about 12.5 nV per root hertz at tt, against the plan's 5 nV per root hertz for R1, the input path and the amplifier together (DR-24). The feedback divider (2 x 1 kOhm) adds 4 nV per root hertz at vreg. The ring's gain on vreg (S = 3.97 per volt at tt, 11.9 GHz/V at 3.0 GHz) turns this into about -73 dBc/Hz at 1 MHz before the loop, and the 9 to 12 MHz loop removes only the part well below its bandwidth.

## Fix
Not fixed here, since the change belongs to the regulator. Thermal noise of a weak-inversion stage falls as the square root of its current, so reaching the plan's share needs several times the first-stage current, a first stage whose load devices add less noise, or a filter between the amplifier and vreg that the supply rejection and settling rows still allow.
