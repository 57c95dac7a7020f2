# CI: CPU time over its allowance

## 1. What failed

.ci/run must stay under 160 CPU minutes. The clean-clone runs of 23 December 2026 on this 8-core host took 180.8 (02:48 UTC) and 229.3 (03:26 UTC) CPU minutes with the same figures, 184.3 (06:22 UTC) and 170.1 (07:06 UTC) after the changes of section 3, and 123.8 (12:03 UTC, commit 653d5db) after those of section 4, of which same-time reruns credit the changes with about a tenth and the host with the rest.

## 2. Cause

Every transistor run that contains the ring costs 12 to 20 ms of CPU a time point, 90 % of it in the BSIM-CMG device evaluation, and runs at a fixed step, because ngspice's error control is inert at the default charge tolerance (doc/failures/loop-time-step.md). The step therefore saves little: 4 ps instead of 3 ps cut the Newton iterations of a vco deck by 9 %, and KLU saved 0 to 10 %. The lever is the simulated time, and the vco, model, LDO, supply and mismatch benches read their figures in windows where the ring, its self-biased buffers or the regulator still settle, so a shorter or warmer run reads another point of that settling. Each of these benches was cut by a trial at tt, and each trial moved figures by more than the bench repeats them (doc/failures/vco-bench-cpu.md and the rows vco_frequency_window, model_ring_window, ldo_ring_window, supply_ripple_noise and mismatch_window in signoff/pending).

## 3. What was changed

The table below gives each bench's CPU time over its three corners in the run of 03:26 UTC and in the run of 07:06 UTC. The unchanged supply bench took 5 % less in the later run, which is the host's share.

| Bench | 03:26 (s) | 07:06 (s) | Change |
|---|---|---|---|
| loop | 4050 | 2903 | settling run under error control (chgtol 1e-20, trtol 1, 20 ps ceiling) |
| vco | 2062 | 1362 | mode flop runts read from the mismatch bench's ten seeds instead of four runs of its own |
| jitter | 1169 | 561 | kick runs start from the operating-point run's settled ring, 3.2 ps step, pump codes bisected |
| ldo | 726 | 510 | ff regulated runs at 2 ps from the start, runs without a ring under error control |
| pump | 547 | 210 | pulse and clamp runs under error control, DC sweep over the 0.20 to 0.30 V window |
| model | 1676 | 1454 | timing run at 2 ps |
| mismatch | 1570 | 1417 | KLU |

Runs that did not hold their figures were left out: the whole-core run at 3 ps (stopped at ff, moved the tt errors by about 2.5 ps), the same run under error control (six times slower), warm starts of the mismatch seeds (moved seeds by 0.3 to 0.5 degrees), shorter staircase levels in the model bench (39 of 110 table entries over 0.3 %, the logic's codes changed) and shorter ripple and step windows in the supply bench (ripple figures at the level of the time-step noise). The divider decks, which run at a fixed 1 ps, took 43 to 54 % more CPU under the same error control with a 10 ps ceiling (divider_held and divider_n13 of the 07:06 run at tt, rerun alone at 07:58 UTC), because trtol 1 places steps under 1 ps at their clock edges, so they keep their fixed step.

## 4. Devices that no figure reads

A run's CPU is set by its device count as much as by its length, because ngspice evaluates every OSDI device at every Newton iteration whether it switches or not. In a 3 ns cut of the ff model_ring12 deck of the 07:06 run at a fixed 2 ps, the deck took 16.0 CPU-s as built, 13.4 without the divider (held in reset in that run), 13.5 without the four mode flops and 10.5 without both. The benches now leave out what none of their figures reads and keep its input gates as the load:

| Runs | Left out | Load kept | Effect |
|---|---|---|---|
| model bench ring runs (and the loop bench's copy of them) | divider, held in reset | eight 2-fin next stages on clk, as in the vco bench | tuning tables within 0.03 %, codes unchanged at every N and corner, characterise() 10 to 18 % less CPU |
| ldo and supply benches' regulated ring | mode flops, never read there | each flop's clock and data input devices | ring frequencies within 0.05 %, supply step pushing within 2.7 %, 12 to 16 % less CPU |

The band searches of the jitter and mismatch benches now run the same decks as before but stop after the first band that a low frequency guess puts at or above 3.0 GHz, since the frequency rises with the band and no higher band can lie nearer. A run that reaches no band at 3.0 GHz is repeated over all eight. Every printed figure of both benches was identical at tt, ss and ff, and the searches took 37 (jitter) and 46 (mismatch) CPU-s less over the three corners in same-time reruns (11:00 to 11:40 UTC).

The comparisons are same-time reruns of the unchanged and the changed bench (model bench at tt, ss and ff, 08:41 to 09:13 UTC; ldo at tt and supply at tt and ff, 08:45 to 09:00 UTC). The supply bench's ripple figures moved by more (pushing_1mhz 0.0307 to 0.0166 at tt), because the first 1 ns bin of each sine case carries a numerical offset of up to 0.0015 % that the old figure was made of; the bins after it agree within 0.00003 % (supply_ripple_noise).

## 5. What did not help

- KLU on the ff model_ring12 deck: 16.3 CPU-s against 16.0 for 3 ns.
- The error control on a ring deck: with chgtol 1e-20 the ff model_ring12 deck took twice the CPU of the fixed 2 ps step at the default trtol, and 4.6 times at trtol 1.
- A larger step at ff. The ff ring decks stop at 4 ps (0.8 ns) and at 3 ps (5.4 ns) with a time step too small. The trouble node that ngspice names (vin, icp0, div_rst) is only the first node in its list that fails, and changes with unrelated edits. The stop follows the fast nodes inside the phase buffers: with 1 fF in place of the 0.15 fF wire on every cell node, the ff deck ran at 4 ps, and 1 fF on the bench's own loads alone did not help. Gate tunnelling off, gmin, itl4, reltol, abstol, vntol, Gear integration, a 2 pF or a 10 Ohm regulator input changed only the time of the stop. The cell wire loads are the design's, so ff keeps its 2 ps step.
- The loop settling deck's step (scratch runs on the settling decks of the 07:06 run, 08:15 to 09:30 UTC). Its 91600 points at tt have a median step of 0.34 ps, almost all at the reference edges and the PFD pulse (about 470 points a cycle). Gear at trtol 7 kept the static error (7.906 against 7.909 ps) in 22 % less CPU at tt but stopped at ss at 66 ns, chgtol 1e-18 took 16 % off at tt and 1e-17 stopped at 196 ns, and trapezoidal at trtol 3 with 1 fF on the bench's reference buffers ran at tt (7.924 ps, 40 % less CPU) and stopped at ss and ff. None of them holds at every corner.
- Eight copies of one deck at once took 5 to 10 % more CPU each than one alone, so the load of a CI run explains little of the spread between runs.

## 6. Not taken

In the vco bench's two fallback runs, which never read the mode word, the mode flops' input devices alone took 5 to 10 % off the bench with every figure within 0.1 % but freed_plate_mv at ff (1.55 to 1.61 uV). The change came after the CI run of 12:03 UTC and is not in the tree. In the model bench's fallback ring run the same stand-in moved the ff run from a 3 ps to a 2 ps step (a stop at 7.7 ns), so it cost CPU and was left out.

## 7. The flow and the planted faults

The flow bench and the four planted faults came after the record of section 1. In the clean-clone run from 22:51 UTC on 23 December 2026 (commit eaa8242) they brought the whole of .ci/run to 273.5 CPU minutes, with the flow at 2725 CPU-s and the planted layout fault's second flow at 2200. The detailed router took five passes from 3137 violations, and the first two cost about 10 CPU minutes each.

Three changes followed. The STATUS read moved to the synchronised hold (doc/failures/flow-status-read-slow-corner.md), utilisation and placement density went from 40 % and 0.60 to 35 % and 0.50, and the layout fault now stops the router after its first pass. Beside the unchanged settings on the same logic (runs side by side, 01:19 to 01:46 UTC on 24 December 2026) the new settings took 2240 against 2358 CPU-s, so the settings gave about 5 %, and the router's first pass stays at about 10 CPU minutes whatever the density. The clean-clone run from 02:47 UTC (commit bf1583f) took 231.1 CPU minutes, with the flow at 2280 CPU-s and the layout fault at 1552. Part of the difference to the earlier run is the host: the unchanged vco bench took 1130 against 1385 CPU-s. The run stays over its allowance (signoff/pending ci_cpu_time).
