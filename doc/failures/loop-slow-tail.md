# Closed loop: slow settling tail at C1 code 4

## 1. What failed

At tt with pump code 4 and C1 code 4 (90 pF) the transistor loop took the phase error from -0.77 ns through an overshoot of +540 ps and then down at only about 3 % a cycle, a time constant near 125 ns. It was still about 400 ps off 85 ns after loop close, so it could not meet the 16 cycles within 50 ps in a run of practical length.

## 2. Cause

The filter was sized for an oscillator gain of 2.5 per volt. The ring measures about 4 per volt at vreg 0.50 V, so with the gain of 2 of the LDO the loop gain is 1.6 times the plan's and the damping with R1 C1 = 90 ns is well above 1. The loop's slow pole then follows R1 C1.

## 3. Fix

The loop bench presets C1 code 0 (38 pF) and pump code 7 (60 uA). The behavioural loop deck, run by hand with its .param lines set to 4 per volt, 60 uA, 38 pF and 0.95 pF, gives a damping of 1.07 and a lock time near 90 ns from -0.77 ns at these settings. The transistor loop at tt then locked 101 ns after loop close. The filter and pump range are to be resized from the measured gain before the trims are built, since this setting's bandwidth (about 28 MHz in the behavioural deck) is above the 16 MHz that the trimmed loop must hold.
