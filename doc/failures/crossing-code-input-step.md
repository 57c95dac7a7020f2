# Crossings: time step too small on a code input

## 1. What failed

The model bench at ff with the passives at +20 % (`--corner ff --at rscale=1.2 --at cscale=1.2`) stopped in its first block run. The set-voltage deck (taps and precharge) ended at 0.704 ns with "Timestep too small; trouble with node vsel0", and ngspice exited with code 1 (51.8 CPU-s for the whole bench run). The same deck runs through at tt, ss and ff.

A second fault sat in the VCO bench's retry. It retried at a 2 ps step only when the words "timestep too small" were in the exception text, which holds the last 20 lines of the log. When ngspice exits with code 1 after that message, those lines are its closing banner, so the retry was never made.

## 2. Cause

At 0.5 ns vsel0 steps from 0 to vdd through the bench's 1 kOhm (20 ps source edge) for tap code 1. The node carries about 200 fF, almost all of it the gates of the two 1200-fin select devices of the precharge tree (Nmpc5, Nmplob), so it rises over some 200 ps. At 0.68 to 0.70 ns it passes the threshold of the code-0 decode, sel0 falls and sel0b rises from 0.02 to 0.36 V within one step. The deck ran with method=trap and the default chgtol of 1e-14 C, which is far above the charge of any node here, so the error control never cut the step. The printed time points run at exactly 20 ps from 0.504 ns to the failure. Newton then failed 13 times in a row at vsel0 from 0.684 to 0.704 ns and the step fell to 2.5e-23 s. The pump's clamp output (cln) switches at the same instant, but a copy of the deck without the pump failed at the same time, so the decode is the fast edge.

With the error control on (chgtol = 1e-20, trtol = 1) the same deck cuts the step to about 0.2 ps through the decode edge and runs through at every corner and crossing. So did fixed maximum steps of 5 and 10 ps, and a 200 Ohm source. Those changes also moved the time points past the edge, so they are not taken as the fix.

## 3. Fix

The set-voltage deck runs under error control, with its largest step taken from the deck itself: its fastest source edge (the 20 ps code edge). Each input keeps its 1 kOhm, its wire load and 20 fF for the route from the control logic. With the 20 fF taken off, the select edges reach the tree sooner and the taps read up to 0.04 mV lower 6 ns later, which was enough to move the logic's codes on the fit (bw_max_mhz 15.18 to 15.78 MHz at tt). With the 20 fF kept, the taps and the precharge time constant of the new deck are within 0.016 mV and 0.03 % of the old one at tt, ss and ff, and it runs through at all four crossings (vset deck alone, 20:40 UTC).

Every code input of the decks of the vco, ldo, pump and model benches was checked:

| Deck | Code inputs | Change |
|---|---|---|
| model, set-voltage ladder | vsel, pre, enables, trims through 1 kOhm and 20 fF | error control, step from the fastest edge |
| model, regulator line (DC) | ldo_en on the source | 1 kOhm and wire load |
| pump and model, pump pulses | b0 to b2 and en on the source | 1 kOhm and wire load |
| vco, regulator operating point | en on the source | 1 kOhm and wire load |
| ldo, regulated ring | band, preset, fallback through 1 kOhm | step from the fastest ring period of the run instead of per corner |
| model ring runs, vco runs | through 1 kOhm or 500 Ohm, 20 ps edges | none (fixed 2 to 4 ps steps follow the edges) |

The regulated ring runs of the ldo bench take 60 steps a cycle of the fastest ring period that the bench's own load run measured, in whole picoseconds and at most 3 ps, where ff used to start at 2 ps by name. The retry at 2 ps stays. The VCO bench, the model bench's ring runs and the ldo bench now find a stalled run with `spice.stalled`, which reads the whole log that `spice.run` keeps with its exit code.

## 4. Runs before and after

The bench runs before the change are from commit b304eeb, the runs after from the working tree (schematic, one bench at a time next to others on 3 cores, CPU time as user and system).

| Bench and corner | Before (CPU-s) | After (CPU-s) | What moved |
|---|---|---|---|
| model, ff with passives at +20 % | 52, stopped at 0.70 ns | 515 | runs through |
| model, tt | 349 | 378 and 387 | see section 5 |
| vco, tt | 442 | 424 | none of 174 figures |
| ldo, tt | 129 | 121 and 163 | none of 137 figures, also after the stretched rerun of crossing-slow-cold.md was added |
| ldo, ff | 160 | 151 | the light ring now steps at 3 ps and ran through: 9 of 137 figures moved, light_vin300_error_pct 0.0240 to 0.0246 % and light_vin300_drift_mv -0.113 to -0.117 mV (microvolts), ldo_error_pct unchanged |
| pump, tt | 76 | 75 | 14 of 72 figures, by 0.002 % at most, except idn_iup_mismatch_pct 1.804 to 1.794 % |

The first model run at tt after the change was made without the 20 fF on the inputs, and its codes moved as section 3 gives. The second is the final deck, with the 20 fF kept.

## 5. Model bench at tt with the final deck

Against the run before the change, 141 of the 176 values of the fit file moved, by 0.10 % at most (ldo_tau), the ring tables by 0.05 % at most and the taps by 7 uV at most, inside the 0.4 % that the README gives for the model figures. Of the 43 printed figures, the rows bw_min_mhz, bw_max_mhz, peaking_db, cold_lock_ns, relock_n_ns, relock_dropout_ns and mode_flip_cold_lock_ns moved by 0.02 % at most or not at all. Two figures that follow a discrete choice of the logic moved more: at N = 13 the gain trim took another pump code (bw_n13_mhz 11.68 to 13.95 MHz, under bw_max_mhz), and cold_lock_fallback_ns went from 1142 to 1174 ns, against 1500 ns. temp_ramp_phase_error_max_ps, which no row reads, went from 12.8 to 9.6 ps.

The crossing records whose header reads "with uncommitted changes" ran while the working tree held the crossing script, the documents and, from 20:47 UTC, the model bench's stalled-run check written as a call to spice.stalled (the same whole-log test as before) ahead of commit 8e5491d.
