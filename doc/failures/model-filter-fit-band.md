# Model bench: filter fit spoiled outside the loop band

## 1. What failed

The first fit of R1, C1 and C2 to the admittance of the filter, taken from 10 kHz to 3 GHz at tt on the filter with switched C1 segments (R1 fixed at 1 kOhm), returned R1 falling from 1000 to 434 Ohm and C1 from 38 to 8.4 pF as the trim code rose, where the netlist gives 1 kOhm and 38 to 129 pF.

## 2. Cause

Two effects that the series RC with a shunt C cannot describe. Below about 100 kHz an off C1 segment still passes current through the leakage of its off switch (at code 0 the real part of the admittance at 10 kHz is 0.7 uS, a hundred times that of R1 and C1). Above about 50 MHz the 1 to 4 fin switches of the C2 segments no longer short their bottom plates, and the real part of the admittance at code 7 reaches 2.1 mS against 1 mS for R1.

## 3. Fix

The fit is made from 100 kHz to 50 MHz, which covers the specified loop bandwidth of 7 to 16 MHz with a factor of three to spare, and reweighted each pass so that its residual is relative to Y (1 + s R1 C1). On that filter at tt it then gave R1 of 1001 to 966 Ohm, C1 of 38.0 to 128.3 pF and C2 of 0.95 to 2.88 pF over the eight codes. The drop of R1 with code is the on resistance of the C1 segment switches, which the model then carries.
