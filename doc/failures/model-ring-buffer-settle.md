# Model bench: ring windows inside the buffer settling

## What failed
After the phase buffers became self-biased slicers (200 kOhm feedback), the model bench and the loop bench at tt stopped in the ring characterisation with "ring at 1.65-2.00 ns: edge spacing is too uneven" (`signoff sim signoff/guilloche.toml model --corner tt`, commit a7eb417, 17:08 UTC run).

## Cause
The characterisation steps the band every 0.5 ns and read the ring's frequency from the buffered phases. A self-biased buffer re-centres on its node's mean with a time constant of about 2 ns, so for several nanoseconds after the preset release and after each band step its edges are unevenly spaced.

## Fix
The frequency is now read from the ring nodes themselves at half of the window's mean vreg, in the same order of lag. The period does not depend on the crossing level, so the fit is unchanged where the buffers had settled. The runs of 17:27 UTC at tt and ss finished.
