# Flow: clock tree stopped by a second clock on fb

## 1. What failed

The first run that reached clock tree synthesis stopped with CTS-0114 (clock fb_lock overlaps a previous clock).

## 2. Cause

The SDC puts two clocks on the fb port: fb at its highest free-running rate and fb_lock at the reference rate in lock, which times the watchdog's one-flop sampling of ref_gray. The tree builder accepts one clock for each source pin.

## 3. Fix

fb_lock and its exclusive group are created only when ::clock_tree_built is set. The flow builds and repairs against fb alone, in which the crossing is asynchronous, and the flow bench sets the variable before it reads the SDC, so the routed design is timed with fb_lock. The crossing is half a ref period long and is not repaired by the flow, which was accepted because its slack is reported by the bench.
