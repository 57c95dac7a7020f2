# Mismatch bench: regulator and bias draws

## 1. What failed

The mismatch bench multiplied the draws of the regulator, its bias and the pump bias device by zero and ran every seed at the zero-sigma tap. That departs from mismatch on every transistor. With those draws on and the tap left alone, a seed's vreg moves by the regulator's offset (9.4 % rms of vreg, ldo-offset-mismatch.md), so the seed no longer runs near 3.0 GHz.

## 2. Cause

In lock the loop moves the tap until the ring runs at the target, which takes the regulator's offset out of vreg. A fixed tap does not.

## 3. Fix

Every transistor now keeps its draw. Before its transient each seed gets a DC sweep of the regulator alone (tap 80 mV either side of the zero-sigma tap, 1 kOhm load, the load of the zero-sigma fit). The bias, regulator and pump bias device come first in that deck and in the same order as in the transient deck, so the sweep sees the same draws. The seed's tap is the one at which its regulator gives the zero-sigma vreg at the bench's tap, and the lag-lead node of the regulator starts from the sweep at that tap. A sweep that saw other draws than the transient would leave the lag-lead node away from its own value, and vreg would creep through the window. The mean of vreg over the two halves of the window differs by at most 2.7 mV over the zero-sigma run and seeds 1 to 10 at tt (vreg_creep_mv), small beside the seed offsets of up to 85 mV that a wrong start would leave to settle.

The bench at tt (`signoff sim signoff/guilloche.toml mismatch --corner tt`, 22 December 16:35 to 16:41, schematic, band 2, zero-sigma tap 0.2550 V, 3.015 GHz, seeds 1 to 10) gave the figures below against the run before it with the regulator and bias draws multiplied by zero (`benches/mismatch.py --corner tt`, 16:23 run).

| Figure | Regulator draws at zero | Every draw, own tap |
|---|---|---|
| Seed taps (V) | 0.2550 | 0.2132 to 0.2982 |
| Seed frequencies (GHz) | 2.920 to 3.073 | 2.814 to 3.042 |
| Rising worst / mean (deg) | 8.62 / 6.95 | 8.61 / 6.99 |
| Ring only worst / mean (deg) | 7.11 / 4.58 | 7.20 / 4.63 |
| Buffers only worst / mean (deg) | 8.79 / 5.19 | 8.78 / 5.17 |
| Zero sigma (deg) | 0.51 | 0.51 |
| CPU (s) | 393 | 357 |

Note that the seed taps span 0.213 to 0.298 V, nearly the whole tap range of 0.2 to 0.3 V, because of the regulator's offset. The seed frequencies still spread by the ring's own mismatch and by the regulator's load error, which the sweep at 1 kOhm does not see. A correction from each seed's measured frequency would need a second transient a seed.
