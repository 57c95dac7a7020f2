# Measurements lost under ngspice -b -r

## 1. What failed

A deck with .meas cards run through measure/spice.py printed no measure at all, so Result.measure raised "not found". The log holds "No .measure possible in batch mode (-b) with -r rawfile set!", which does not match any of the fatal words the runner checks, so the run itself is reported as good. A deck with a .control section run the same way simulates twice (once for the control section and once more for the raw file), which doubles its run time.

## 2. Cause

ngspice ignores .meas cards in batch mode when -r is given, and runs the circuit again for the raw file when the deck carries its own control section.

## 3. Fix

Measures are made in Python from the raw file with measure/waves.py. measure/spice.py now treats the "No .measure possible" line as an error, so a deck that relies on a .meas card fails instead of passing with no figure (tests/test_spice.py, test_measure_card_under_raw_file_raises). benches/behavioural_loop.py strips the control section of its deck before calling spice.run, so the transient runs once.
