.. ==============================================================================
..  design_review.rst  findings of the design review and their cover
.. ==============================================================================

1. Design review
================

The architecture was reviewed before design work by reviewers who had only the
requirements and the architecture. Each finding below was shown with a failing
case, the architecture was fixed, and the fix is carried into the circuits and
benches listed. The table gives each finding with its failing case, severity,
fix as built, the covering test or run, and whether that test exists in this
tree today.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 6 34 8 26 18 8

   * - ID
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Covering test or run
     - Test exists
   * - DR-1
     - A supply-tuned FinFET ring has S of 2 to 3 per volt, not 0.6, so the loop gain was 4 times too high and the gain trim could not succeed.
     - serious
     - The loop is sized from S measured by the VCO bench (Icp R1 = 40 mV, R1 C1 = 90 ns, Kvco/N = 2 S fref).
     - vco bench prints S at vreg 0.40, 0.50 and 0.60 V for every code; model bench bandwidth with the pump code at each end.
     - vco bench yes; model bench no
   * - DR-2
     - R1 and C1 move together over the corners, so R1 C1 spans 0.64 to 1.44 and no untrimmed C1 meets bandwidth, peaking and relock together.
     - serious
     - C1 is built of a base and 3-bit trim segments switched at the bottom plate (loop_filter).
     - model bench bandwidth and peaking over N and corners with each trim one step off; linear-loop unit test.
     - no (model bench not built)
   * - DR-3
     - Counting cnt_clk alone over 32 reference cycles leaves the gain estimate up to 26 % off at N = 8.
     - serious
     - The prescaler brings out its state bits (div4 q0, q1) so a count resolves one VCO cycle; pump codes step geometrically.
     - logic bench at N = 8, 12, 13 with the window phase swept; unit test of the trim arithmetic.
     - no (logic not built)
   * - DR-4
     - A binary search at the middle tap keeps a band that reaches only 6 % above that tap, so N = 12 can fail at a corner.
     - serious
     - The search is followed by a span check at the lowest and highest taps (control logic).
     - logic bench with the target swept across a band; model cold lock at N = 8 and 13 at ss and ff.
     - no (logic not built)
   * - DR-5
     - With the DN switch in the drain, the DN leg needs vctrl above 0.24 V at 0.665 V, so a 0.15 V window start gives a 50 ps offset.
     - serious
     - The vctrl window is 0.20 to 0.30 V and the DN switch sits in the source of the sink (charge_pump).
     - pump bench Idn/Iup over vctrl 0.20 to 0.30 V (a project row) and over 0.15 to 0.32 V (printed) at every corner.
     - pump bench yes (0.20 to 0.30 V and 0.15 to 0.32 V)
   * - DR-6
     - The precharge reached C1 only through R1, so the loop closed at ss with vreg near 0.24 V, below the span.
     - serious
     - The filter brings out the C1 node and the precharge drives vctrl and C1 directly through T-switches (vset).
     - loop bench prints vctrl at loop close.
     - loop bench yes (from preset voltages); precharge from 0 V at ss only in benches/ldo_check.py
   * - DR-7
     - Leakage of 0.5 % of Icp at 125 C alone costs 20 ps of static phase error.
     - serious
     - T-switch precharge; pump output switches at near-zero Vds through the replica-held dump node.
     - pump bench leakage over Icp at ss with the pump held; loop bench static phase error.
     - pump bench yes; filter and LDO input not in it
   * - DR-8
     - With the isolation switches open the freed plates float, ring A loses its coupling load and runs 1.4 to 2 times faster in fallback.
     - serious
     - In fallback the freed plates go to vss and a switched load keeps ring A near the coupled frequency (vco_ring).
     - vco bench in fallback at code 0 and vreg 0.40 V, printing fmin_3 and the freed plates' level.
     - vco bench yes
   * - DR-9
     - Every band's bottom sits near the temperature inversion point, so at ss (125 C) the bottom rose above 2.0 GHz.
     - serious
     - The typical span is set wide in each mode, the bottom held against the hot corner and the top against the cold one.
     - vco bench at ss and ff; crossing runs (fast-hot at low supply, slow-cold).
     - vco bench at ss and ff yes; crossing runs no
   * - DR-10
     - The mode word was read once, before the band search and trim moved the code and vreg, so a code change can drop the mode unseen.
     - serious
     - The word is read again after the search and trim and watched in lock (control logic).
     - vco bench steps every code and tap after one preset and counts distinct phases; logic bench word-flip case.
     - vco bench yes; logic bench no
   * - DR-11
     - Recovery kept the band and pump codes forever, dropouts inside count windows gave wrong counts, and a target outside every band ended in a closed loop with no error.
     - serious
     - Recount after a change of N or no lock, discard of windows with a missing reference edge, and a calibration failure status bit (control logic).
     - logic bench cases for each.
     - no (logic not built)
   * - DR-12
     - The lock detector ran on the reference, so lock stayed asserted through a dropout while vctrl drifted.
     - minor
     - A watchdog clears lock and holds the pump on the first missing reference edge (control logic).
     - logic bench dropout case.
     - no (logic not built)
   * - DR-13
     - Isolation switches only in the branches that touch ring A load the b and d nodes alone, a systematic offset between the rings.
     - minor
     - The same switch sits in every coupling branch (vco_ring).
     - mismatch bench at zero sigma, printing the systematic spacing error.
     - vco bench prints the zero-sigma spacing; mismatch bench no
   * - DR-14
     - The two 12-phase modes load the nodes differently and only one may be stable from preset, but the 150 degree mode was assumed without a bench.
     - serious
     - The VCO bench decides the mode reached from preset at every band and corner. The 150 degree pattern drifts into the 330 degree mode, so the preset, mode word (1010) and phase map follow the 330 degree mode.
     - vco bench prints the capacitor step, the mode word and all twelve phases at every band.
     - vco bench yes
