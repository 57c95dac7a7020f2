# Pump bench: operating point with the bias start-up

## What failed
Pulse and clamp runs stopped at the operating point ("timestep too small, initial timepoint, trouble with node ben") for some seeds and corners: seed 4 at tt without a node shunt, and the zero-sigma clamp run at tt with a 10 GOhm shunt (pump bench, schematic).

## Cause
The bias start-up circuit gives the DC solution more than one basin, and whether gmin or source stepping finds it depends on small changes to the matrix. The same deck converged with shunts of 1, 100 and 1000 GOhm.

## Fix
Every pump bench run carries a 10 GOhm shunt, and a run whose operating point fails is repeated with the shunt a decade higher and then a decade lower. The metered currents change by at most 30 pA. The seeded pulse runs and the clamp run also start Newton from the node voltages of the zero-sigma pulse run (.nodeset), which found the operating point of seed 3 at ff where all three shunts had failed.
