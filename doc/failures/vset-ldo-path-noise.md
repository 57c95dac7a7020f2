# vset: LDO input path noise in lock

## What failed
In lock the LDO input reached vctrl through the code-0 path of the tap tree, three 2-fin switches in series. The noise density at the LDO input with the filter and the held pump attached was 21 nV per root hertz at 1 MHz at ss (the first vset, pump bench noise deck, schematic), against 5 nV per root hertz for R1 and the LDO amplifier together.

## Cause
Each 2-fin switch is 2 to 3 kOhm with about 0.4 V of gate drive, and its thermal noise reaches the LDO input unfiltered.

## Fix
Code 0 now opens the tree output and closes one transmission gate from vctrl (64 NMOS and 32 PMOS fins, about 150 ohm). The taps still reach the LDO input for codes 1 to 5. The noise at the LDO input in lock is 4.7 nV per root hertz at 1 MHz at ss, most of it from R1.
