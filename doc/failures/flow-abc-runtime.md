# Flow: synthesis stalled in the generic abc pass

## 1. What failed

The first runs of flow/run.sh did not leave synthesis. With the mapping target at the cnt_clk period (632 ps) yosys-abc ran for over seven CPU minutes on one netlist, and with the target at the ref period (4000 ps) for over a quarter of an hour, before each run was stopped.

## 2. Cause

The pass that ran was the generic abc of Yosys's own synth script, not the flow's mapping to the cell library. Its script (fraig, scorr, dc2, dretime, dch, nf) worked on an input of about 100,000 lines of BLIF, most of it the trim unit's multipliers (ctrl_trim.sv: eight 9 by 32-bit products for the filter trim, and a chain of 30 and 56-bit products for the pump code).

## 3. Fix

flow/config.mk sets SYNTH_ARGS = -noabc, so the generic pass is skipped and only the flow's own abc mapping runs, and ABC_CLOCK_PERIOD_IN_PS = 4000, since the SDC's periods are Tcl variables that the flow's own scan for a period does not read. Synthesis then took 54 s.
