# Mode flop: runt toward vdd after every clock edge

## 1. What failed

The TSPC mode flop put out a runt on a bit that should read 0, once after every rising edge of the a0 clock. In the VCO bench runt measurement (core clock arrangement, regulator, ss, band code 3, vreg 0.50 V, 15 mV mismatch, 2.0 ns after preset), the b2 bit (mode2) rose to 0.036, 0.086, 0.046 and 0.198 V over seeds 1 to 4 and the c2 bit (mode0) to 0.061 V. Scratch runs of the same deck with vreg from the 2 Ohm source and 3.5 ns gave up to 0.227 V over seeds 1 to 4, 0.259 V on b2 with seed 5 and 0.254 V on c2 with seed 7. With the flops clocked from ph00 as the bench had them before, the highest was 0.088 V (seed 2, code 0, vreg 0.40 V). The word sampled at the clock edge still read 1010, so only logic that samples the word at another instant is misled. These runs did not reach the 0.41 to 0.43 V that an earlier run with another seed sequence showed (schematic).

## 2. Cause

The output stage of the TSPC flop is precharged. While the clock is low, y is precharged high and z floats. At the rising edge z discharges through the y and clock devices until the precharge stage pulls y low, and in that race z fell to 0.32 V (seed 2, code 0), which drives q up through the output inverter. Mismatch in the precharge and output stages moves the race, which is why the height depends on the seed. Mismatch on the flop devices alone (seed 4, source supply) gave 0.038 V and on the ring and buffers alone 0.063 V, against 0.227 V with both, so the timing of clock and data from the ring and the flop's own offsets add.

## 3. Fix

The flop was replaced by a static master-slave flop built from clocked inverters, with local clocks (clk to ckb to ck) and the clear on a NOR in each latch. Each storage node is driven in both clock phases, so q can only move when the sampled bit changes. The clear needs no clock, so a stopped ring reads 0000 (dead_word_ok = 1). Over seeds 1 to 4 the highest excursion of any bit is 0.011 to 0.013 V at tt, ss and ff (clock feedthrough), the word reads 1010 in every run, and the word read at vreg 0.60 V at code 7 (5.9 GHz at ff) is also 1010.
