# Fallback: the nine unused phase outputs rest at mid-supply

## 1. What failed

The whole core on transistors in fallback (`python3 benches/loop.py --full --fallback --corner C`, schematic, runs of 00:32 to 01:27 UTC on 23 December 2026, commit 87543ce) locked at tt, ss and ff, but the nine outputs of rings B to D (ph01 to ph03, ph05 to ph07, ph09 to ph11) sat at 0.337 V over the last 40 ns at tt, with 10 to 30 mV of ripple, where they should rest at a rail. Four of them crossed vdd/2 after the close at tt (outputs_moving_outside_ring_a = 4). The core drew 1.24 mW at tt, 1.01 mW at ss and 1.73 mW at ff in fallback, against 0.44 mW at tt in the run of 16:01 UTC on 22 December with the first buffers.

## 2. Cause

The phase buffer couples its ring node through 10 fF onto a slicer held at its own trip point by 200 kOhm. A stopped ring node carries no signal, so the slicer rests at its trip point and its output driver and the next stage sit at mid-supply, conducting from vdd to vss. The first buffers were DC-coupled level shifters, whose outputs followed the stopped node to a rail.

## 3. Fix

Each phase buffer has a hold input, a 1-fin NMOS from the slicer gate to vss. The buffers and dummies on rings B to D take the core's fallback signal, and those on ring A, with the clock buffer, tie it to vss, so every node keeps the same load. An operating point of one buffer (schematic, no mismatch) puts the held slicer gate at 18 mV at tt and 20 mV at ss, with the output at 0 V. Off, the device leaks 0.1 nA at tt and 1.8 nA at ss, read from the drop across the bias resistor, which moves the slicer's bias by 0.02 and 0.44 mV. The fallback loop runs after the fix are recorded in doc/records/lock-fallback-tt.txt and README section 7.

## 4. Effect on the mismatch sample

Every transistor draws its threshold offset in netlist order, so the hold device moved the draws of every buffer device after the first. The mismatch bench at tt (run of 01:36 UTC on 23 December 2026, schematic) read 10.10 degrees worst and 6.40 mean over seeds 1 to 10, against 8.02 and 5.24 before. The ring-only part stayed at 4.57 degrees mean, and the buffers-only part went from 4.54 to 4.95. A diagnostic run with the hold device's own draw left out, so that the other devices get their old draws, read 8.05 and 5.25 (ring only 4.56, buffers only 4.54). The hold device therefore does not move the spacing itself, and ten seeds give a worst-case figure that moves by about 2 degrees from one sample of the buffers' offsets to the next.
