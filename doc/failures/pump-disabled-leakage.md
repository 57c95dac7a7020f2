# Pump: leakage with the pump disabled

## What failed
With en low and up or dn held high, 17 to 18 nA flowed into vctrl at ss and 125 C (0.09 % of the smallest Icp), which left almost no margin to the 0.1 % budget.

## Cause
Disabling clamped the bias rails, so the UP tail and the DN sink had zero gate-source voltage, but their steering switches still followed up and dn. The leakage of these wide devices at zero bias then reached vctrl through whichever switch was on.

## Fix
Each switch gate is now driven through a NAND or NOR gate with en and an inverter. With en low both legs are steered to the dump node, so the leakage of the disabled devices stays out of vctrl. All four switch paths have the same two gate delays. The worst held leakage at ss is now the DN switch at zero gate voltage, about 9.5 nA (0.05 %).

## Later change
The drivers were later cut to one transmission gate per vctrl switch, gated by en, with a pull-off device that holds the switch open while en is low. The UP dump switch follows up directly. Both bias rails are clamped with en low (see pump-disable-amp-path.md), so a leg left with both switches open carries only the leakage of a tail or sink at zero gate-source voltage.
