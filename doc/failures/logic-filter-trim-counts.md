# Control logic: filter trim misread from too few counts at ss

## 1. What failed

With the fit that the model bench wrote at ss, the model with the logic calibrated without a failure but never locked at N = 12 (model_tb cold case, 4 us limit). The logic had chosen R1 trim code 6 (about 280 ns of R1 C1) where code 0 (146 ns) was wanted, so the loop closed heavily overdamped, and 500 ns after the close vctrl still stood 6 to 8 mV above the C1 node with the phase error outside the lock window.

## 2. Cause

The trim reads R1 C1 from the ratio of the proportional to the integral count step of a pump pulse at code 0 over 16 reference cycles. At ss code 0 is 7.3 uA, so the integral step is 2.8 mV of vctrl and only about 3 VCO cycles in a 16-cycle window. One count of quantisation moves the ratio by a third. A trace of the sequencer and the model's vctrl and C1 node showed the pulse itself correct (9 mV proportional step, 2.7 mV ramp, both as the pump and filter fit give).

## 3. What was tried

1. The pulse at pump code 2 over 32 cycles (the window and target scaled to match): the trim chose code 3 at ss instead of 6, but every cold lock grew by 190 ns (1518 ns at tt, over the limit) and ss still did not lock within 4 us, because the loop was still overdamped. Reverted.
2. A shorter target R1 C1 set through the testbench's parameter override: the override did not reach the logic (the Icarus -P option sets only top-level parameters), so this attempt measured nothing and is not counted.

3. The pulse at code 0 over 24 cycles (scratch copy, C1 100 pF): the trim still chose code 2 at ss, N = 12, and every cold lock grew by about 100 ns. Not kept.

## 4. Fix

Part of the misreading was a pulse one cycle late against its window (logic-pulse-window.md). The pulse now runs at pump code 4, the middle of the range, over 16 cycles: at ss the integral step is about 11 counts at band 1 (4 at code 0) and the doubled proportional step about 39. Code 4's current over the other codes' differs from the tt law by at most 9 % at ss, no more than code 0's did. With the filter resized (loop-overdamped-tail.md) the model bench's trim chose code 2 at tt, 0 at ss (the lowest R1, about 94 ns) and 5 at ff at N = 12, and the loop locked at every N and corner.
