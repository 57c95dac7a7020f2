# Model bench: tuning tables extrapolated past the measured vreg

## 1. What failed

The ring staircase through the regulator at tt held each tap for 0.6 ns and walked one band at a time through the five taps. The fitted 12-phase tables came out with band 2 running from 2.33 to 4.38 GHz over the span, above band 3 at the lowest tap and steeper than any other band, and band 0 flattening to 2.70 GHz at the top.

## 2. Cause

The regulator follows a tap step with a time constant of about 1.7 ns (fitted from the same runs) and slews at about 66 mV/ns, so in 3 ns a band saw vreg move over only part of the 0.41 to 0.59 V span. The quadratic in ln f was then extrapolated well past the points it was fitted to.

## 3. Fix

Each run now holds one tap while the band code steps through all eight bands, 0.5 ns a band (0.65 ns in fallback), and then moves to the next tap. vreg has 4 ns to follow each tap, and every band takes a point at each tap, so each band's points span the range of vreg. One run a mode replaces the two runs of four bands, at the same simulated time. The mode word is checked at the end of every window, so a band step that tipped the mode would stop the bench.
