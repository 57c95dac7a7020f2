# LDO: supply rejection at the ring's load

## What failed
With the first-cut regulator the ring's frequency followed the supply almost one to one. `python3 benches/supply.py --corner ss --ldo FILE`, with FILE holding that subcircuit, gives pushing_pct_per_pct = 1.08 against the limit of 0.2 (band 3, 3.08 GHz, 1 % steps and ripple, schematic). `python3 benches/ldo.py --corner ss --ldo FILE` gives psrr_db_1mhz = 2.6 and psrr_db_10mhz = 2.6 at the coupled ring's load near 3 GHz (0.57 mA, ring replaced by its measured current and incremental conductance).

## Cause
The pass gate was held against vss by the NMOS mirror of the amplifier (ldo-supply-rejection.md). At the ring's load the loop was also out of regulation, with vreg 10 % or more above 2 x vin (ldo-ring-load-accuracy.md), so the amplifier had no gain left to correct the supply.

## Fix
In the redesign the pass device mirrors a PMOS diode on vdd, so its gate follows vdd at every frequency and a supply change reaches vreg only through the output conductance of the pass device. The loop, with its crossover at 50 to 600 MHz at the 3 GHz load, removes most of the rest. benches/ldo.py gives psrr_db_1mhz / psrr_db_10mhz = 52.4 / 56.2 dB (tt), 42.9 / 39.1 dB (ss) and 58.0 / 60.9 dB (ff) at the coupled ring's load near 3 GHz (schematic, ring replaced by its measured current and incremental conductance). The rejection falls near dropout: at vin 0.300 V with the coupled ring at band 7 it is 21 dB (tt), 7.4 dB (ss) and 37 dB (ff) at 10 MHz, because the pass device is then in triode. That point is 4.5 GHz at ss, far above the 3.0 GHz where the loop runs.

With the ring itself as the load, benches/supply.py gives pushing_pct_per_pct = 0.021 at tt (band 3), 0.072 at ss (band 5) and 0.038 at ff (band 2) near 3.0 GHz, against the limit of 0.2 (schematic, 1 % steps up and down and 1 % sine from its zero crossing for part of a period). The 1 MHz and 3 MHz runs reach only 0.05 % and 0.15 % of vdd in their 8 ns, where the frequency resolution of about 0.002 % bounds the figure at about 0.04.
