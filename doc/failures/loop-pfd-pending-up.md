# Closed loop: pumping the wrong way after loop close

## 1. What failed

The first closed-loop runs at tt, ss and ff started with the feedback edge 0.4 to 1.0 ns ahead of the reference, yet vctrl rose after loop close and the phase error grew by 200 to 500 ps a cycle until the loop slipped a cycle. A PFD and pump run on their own gave the right sign for both UP and DN.

## 2. Cause

The reference ran from the start of the run, while the divider was held in reset and gave no edges. Each reference edge set the PFD's UP flop, and with no feedback edge to reset it, UP was still set when the loop closed. The first feedback edge after close only cleared that state, so the next reference edge began an UP pulse that lasted until the following feedback edge, almost a whole reference period. At tt the PFD saw a lag of about 3.7 ns where there was a lead of about 0.3 ns.

## 3. Fix

The loop bench holds its reference low until a quarter period before the first edge it wants after loop close (a sine source with a delay and a -90 degree phase, squared by two inverters), so the PFD holds no pending state when the pump is enabled. The sequencer must keep the same order when the loop is closed from the logic, or the PFD must gain a reset; this stays an open item in signoff/pending.
