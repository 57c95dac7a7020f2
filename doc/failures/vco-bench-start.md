# VCO bench: operating point and start-up failures

## 1. What failed

The fallback run for codes 0 to 3 at tt stopped before the transient with "The operating point could not be simulated successfully" after gmin and source stepping had both failed. The same deck for codes 4 to 7 and every twelve-phase deck found their operating points. Once the runs started from initial conditions instead, decks at ff stopped at about 0.15 ns with "Timestep too small" on vreg, every deck with a 4 ps print step and later one with 3 ps (code 5).

## 2. Cause

The bench holds many bistable nets (level restorers, flop latches and the stopped rings), so the DC solution is not unique and the Newton search can fail to settle on any of them. From initial conditions vdd and vreg stepped from zero at t = 0, and at ff the surge while vreg charges its decoupling through the 2 Ohm source, with the time step pinned at the print step, was too much for trapezoidal integration.

## 3. Fix

Every run starts from initial conditions (uic), vdd and the vreg source ramp up over the first 0.1 ns, and preset stays high until 0.5 ns, which forces the ring nodes and settles vreg before the ring is released. Every deck uses a 3 ps print step, which is also 50 points a cycle at 6.2 GHz, the top of the ff range.
