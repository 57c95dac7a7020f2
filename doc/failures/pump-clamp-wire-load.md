# vctrl clamp just over 320 mV at ff with doubled wire loads

## What failed
`make margins` (pump bench at ff with `--at cwire=0.3e-15`, run of 22 December 2026 from 18:50 UTC on commit 6e0367b) gave vctrl_clamp 320.2 mV against the project row's 320 mV, where the same bench at 0.15 fF gives 319.4 mV. At tt and ss the clamp rose by 0.7 and 0.6 mV to 315.0 and 309.1 mV and still holds.

## Cause
The row had only 0.6 mV to spare at ff with single wire loads, and doubling the wire raised the clamp level by 0.6 to 0.9 mV at every corner. The clamp is read with the pump driving up, so a slower comparator and steering path lets vctrl rise a little further before UP is steered away, which fits a rise of that size. It was not traced device by device. Under mismatch the clamp spreads far more than this (23 mV a sigma, signoff/pending vctrl_clamp_spread), so the fix belongs with a trimmed or auto-zeroed clamp reference.

## Fix
None yet. The clamp reference is listed in signoff/pending (vctrl_clamp_spread).
