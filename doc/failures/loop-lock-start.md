# Closed loop: run started in lock loses vreg

## 1. What failed

The first run of the whole core started in lock (tt, band 2, pump code 7, C1 code 0, from a settling run on the model's hand-made test fit) set only vctrl, the C1 node and vreg, at 262.6, 262.6 and 524.6 mV. The supply was ramped in 1 ns and the ring released at 2 ns. vreg fell to 0.41 V by 8 ns, and after the loop closed at 4 ns the phase error ran from -1313 to +1331 ps, so the loop slipped cycles in a run that was meant to begin in lock.

## 2. Cause

With uic every node without an initial condition starts at 0 V. The regulator's compensation network and pass gate, the bias and the pump's replica loop then charge up from zero over tens of nanoseconds, and the regulator meanwhile cannot hold vreg under the ring's load.

## 3. Fix

The run started in lock begins with vdd already up and sets every analog node of the loop blocks (64 nodes at tt, in the bias, set-voltage ladder, regulator, pump and filter) to the settling run's last values, which carry the same blocks on transistors at the lock point. The PFD and lock window are left to their own reset. The ring is released at 0.2 ns and the loop closes at 2 ns. In the probe run that followed, vreg stayed between 0.522 and 0.527 V until the loop closed.
