# Closed loop: vreg sags before the loop closes

## 1. What failed

With the regulator of 02:37 the loop closed far below its target and slipped cycles at tt and ss. In the settling run at tt with the logic's codes (band 4, pump code 3, C1 code 4, tap 3) vreg fell from 0.50 V to 0.39 V within 10 ns of the start for a 0.250 V tap, the phase error after the close ran through several slipped cycles, and 100 cycles after the close the error was still -139 ps (static_phase_error_ps 175, settle_locked 0). In the full run at ss with the preset codes (band 4, pump code 7, C1 code 0, tap 0.2375 V) the probe showed vreg falling from 0.475 V to 0.347 V by the close at 15 ns, with the ring at 1.66 GHz, and the loop slipped three cycles in the first 30 (error 694 ps at cycle 30). The first loop had the opposite fault at ss, vreg held 14 % above twice the tap.

## 2. Cause

The regulator settles over tens of nanoseconds after the supply ramps and cannot supply the ring's current meanwhile (0.64 mA at vreg 0.50 V and 2.9 GHz at ss, from a scratch run of the ring part on an ideal vreg). Once the loop has pulled vctrl up, vreg follows at twice vctrl (484.8 mV for 242.5 mV at tt). The model's regulator is a static line with a first-order lag, so the model's first feedback edge came 0.70 ns earlier than the settling run's, and the model did not slip.

## 3. Fix

Not in the loop bench. The regulator must reach twice the tap under the ring's load before the loop closes, or the close must wait for it. The run started in lock avoids the start-up by beginning from the settling run's regulator state, and there the whole core held the count of 12 and corrected a 100 ps reference delay.
