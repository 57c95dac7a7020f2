# Lock window too wide at the slow corner

## What failed
The first lock window delayed each input through two capacitor-loaded
inverters and sampled the other input directly. Its half-width was 56.5 ps at
tt, 52.5 ps at ff and more than 65 ps at ss (transistor transient, window
sweep in 1 ps steps), against a limit of 35 to 50 ps.

## Cause
Besides the loaded stages, the clock path held three plain inverters (the
delay line output and the clock buffers of the flop), whose delay grows by
about 30 % at ss, while the data path had none.

## Fix
One capacitor-loaded inverter per path now sets the window, and the sampled
input passes two plain inverters, which cancel the clock buffers of the
flop at every corner. The half-width is now 41 ps at tt and ss and 43 ps at
ff (2 ps sweep steps).
