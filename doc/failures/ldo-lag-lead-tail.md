# LDO: slow tail after a tap step

## What failed
The VCO bench steps vin in a staircase and reads the ring 0.2 ns after each step. The regulator does not settle that fast. After a 25 mV tap step (0.250 to 0.275 V) with the coupled ring's load near 3 GHz, benches/ldo.py gives settle_1pct_ns = 1.1 (tt), 7.2 (ss) and 0.6 (ff), and settle_0p2pct_ns = 12.5, 40.9 and 4.5 (schematic, ring replaced by its measured current and incremental conductance).

## Cause
Above the lag-lead zero the first stage has a gain of about 2, so the output impedance between the zero and the crossover is about 1/(2 pi fu Cdec), 40 Ohm at ss. The change of ring current with the step (about 0.25 mA) leaves an error of about 2 % of vreg that only the low-frequency gain removes, with the time constant of the lag-lead.

## Fix
Tried: the first lag-lead (5 kOhm, 5 pF, zero near 6 MHz) left -2.0 % at 10 ns and -0.6 % at 80 ns at ss. Moving the zero to 13 MHz (10 kOhm, 1.2 pF, the netlist) gives -1.0 % at 10 ns and -0.26 % at 40 ns, with the least phase margin still 54 degrees (ff, ring A alone). A faster zero would approach the ss crossover (50 to 80 MHz). Not fixed: a bench that steps vin needs about 10 ns (tt) to 40 ns (ss) before it reads the ring, or a start from the regulator's operating point as benches/ldo.py and benches/supply.py use.
