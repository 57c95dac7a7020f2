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

## Attempt 1: first stage ten times wider at 200 uA
The first stage was scaled by ten. The tail (Nmtail) went to 80 fins and 200 uA, the pair and the mirror to 640 fins each at unchanged lengths, Cz to 12 pF and Rz to 1 kOhm. Every current density, and so every node voltage, stays as before, while every transconductance and capacitance of the stage grows ten times and its output resistance falls ten times. The low-frequency gain, the lag-lead zero and every pole of the loop therefore stay where they were, and the channel noise of the stage falls by the square root of ten.

The noise at vreg at 1 MHz is listed below. It comes from .noise of the regulator alone (schematic, runs of 2026-12-22 at 16:31 UTC), loaded at 1 mA by a resistor at vreg 0.5 V at tt and 0.4 V at ss, with vin through 1 kOhm as in the ldo bench.

| Noise at vreg, 1 MHz (nV per root hertz) | Before, tt | Attempt 1, tt | Before, ss | Attempt 1, ss |
|---|---|---|---|---|
| Total | 26.2 | 12.6 | 38.7 | 16.6 |
| Each pair device (Nmin1, Nmin2) | 12.3 | 3.9 | 18.7 | 5.9 |
| Each mirror device (Nmld1, Nmld2) | 12.0 | 3.8 | 18.1 | 5.7 |
| First stage, four devices | 24.3 | 7.7 | 36.6 | 11.6 |
| Feedback divider (Rtop, Rbot) | 5.7 | 5.7 | 7.2 | 7.2 |

Referred to vctrl through the gain of 2, the first stage now gives 3.9 nV per root hertz at tt. The divider's 2.9 nV per root hertz at vctrl is now almost as large.

The regulator rows hold at every corner, and every figure of the ldo bench stays within a few percent of the earlier stage except the quiescent current. The table below compares the two. The new stage was run as `signoff sim signoff/guilloche.toml ldo --corner C` (schematic, 2026-12-22 at 16:31 UTC tt, 16:33 ss, 16:34 ff). The earlier stage was run through signoff at tt (16:30 UTC) and at ss and ff by `python3 benches/ldo.py --corner C --ldo` with the earlier regulator (16:50 and 16:51 UTC).

| ldo bench figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| ldo_error_pct | 0.210 | 0.207 | 0.721 | 0.714 | 0.117 | 0.116 |
| map_error_pct | 0.173 | 0.173 | 0.718 | 0.709 | 0.098 | 0.098 |
| phase_margin_min_deg | 68.8 | 70.3 | 77.2 | 77.8 | 54.1 | 56.0 |
| psrr_db_1mhz | 52.5 | 52.5 | 43.5 | 43.5 | 58.1 | 58.1 |
| psrr_db_10mhz | 53.3 | 52.4 | 45.3 | 45.3 | 60.5 | 59.7 |
| psrr_db_worst_to_10mhz_heavy_taps | 21.3 | 21.4 | 7.5 | 7.5 | 37.1 | 37.1 |
| settle_1pct_ns | 1.08 | 1.10 | 6.48 | 6.50 | 0.64 | 0.68 |
| settle_0p2pct_ns | 11.8 | 11.8 | 39.2 | 39.2 | 4.22 | 4.30 |
| step_overshoot_pct | 0.00 | 0.00 | 0.00 | 0.00 | 1.04 | 1.15 |
| load_step_droop_mv | 12.2 | 12.1 | 21.0 | 21.0 | 9.4 | 9.4 |
| turn_on_ns | 44.8 | 44.9 | 66.4 | 66.6 | 27.7 | 27.8 |
| ldo_quiescent_ua | 310 | 480 | 258 | 396 | 386 | 607 |
| ldo_power_mw | 0.558 | 0.677 | 0.493 | 0.585 | 0.680 | 0.842 |
| cpu_s | 132 | 140 | 116 | 135 | 148 | 159 |

The supply bench at tt (`signoff sim signoff/guilloche.toml supply --corner tt`, schematic, run of 2026-12-22 at 16:36 UTC, 273 CPU-s) gives pushing_pct_per_pct 0.087 against the limit of 0.2.

The jitter bench at tt (`signoff sim signoff/guilloche.toml jitter --corner tt`, 16:40 UTC) stopped with "edges move before the first kick". The check reads edges from two periods before the first kick up to the kick's centre (1.508 ns). With the new stage the ring settles a few femtoseconds differently, and a falling edge of b0 lands at 1.504 ns, inside the kick's rise (1.500 to 1.504 ns), where it moves 43 fs with the kick. Every edge before 1.500 ns matches the run without kicks exactly. The bench was therefore run by hand with that window ending where the first kick starts and nothing else changed (schematic, 2026-12-22 at 16:46 UTC tt, 16:53 ss and 16:57 UTC ff, 396, 363 and 387 CPU-s). The random jitter figures below are estimates from simulated sensitivities and device noise. The earlier figures are those of the first table.

| Figure (ps) | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| rj_12_ps | 9.18 | 4.72 | 10.73 | 4.95 | 8.11 | 4.22 |
| vreg noise, all groups | 8.97 | 4.18 | 10.44 | 4.17 | 7.93 | 3.83 |
| of which the regulator | 8.52 | 3.20 | 10.10 | 3.45 | 7.27 | 2.61 |
| rj_3_ps | 9.59 | 5.27 | 11.34 | 5.63 | 8.40 | 4.71 |
| of which the regulator | 8.72 | 3.30 | 10.46 | 3.60 | 7.30 | 2.60 |

vreg now carries 12.8 nV per root hertz at 1 MHz in lock at tt (16.5 at ss, 10.6 at ff).

## Second attempt: twenty times
With the reworked phase buffers, PFD and the jitter bench that reads each kick from the one kicked run (commit 746d75a, `signoff sim signoff/guilloche.toml jitter --corner C`, 17:15 to 17:22 UTC) the tenfold stage gave rj_12_ps 4.83 at tt, 5.36 at ss and 4.02 at ff, so ss missed again. The ring's share at ss had grown from 2.19 to 2.30 ps and the regulator's was 3.88 ps. The first stage was then doubled once more in the same way (400 uA tail, 1280-fin pair and mirror, Rz 500 Ohm, Cz 24 pF). The ldo bench (17:19 to 17:24 UTC) gives the same accuracy, margins, rejection and settling as before within a few per cent (ldo_accuracy 0.197 / 0.702 / 0.110 %, least phase margin 69.4 / 77.9 / 53.8 degrees, tt / ss / ff) at 0.835 / 0.720 / 1.037 mW, and the jitter bench at ss (17:19 UTC) gives rj_12_ps 4.87 ps (regulator 3.18, ring 2.30, filter 2.17) and rj_3_ps 5.90 ps, estimates from simulated sensitivities and device noise.

## What is left
rj_12_ps at ss holds with about 0.13 ps to spare. Within the regulator the feedback divider (2.9 nV per root hertz at vctrl) is now as large as the first stage, and the loop filter and the ring give about 2.2 and 2.3 ps at ss. More margin needs a quieter divider (lower resistance at a higher bleed) or a lower-noise filter resistor.
