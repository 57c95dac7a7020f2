# guilloche

guilloche is a 12-phase ring PLL for the general clock of a system on chip, on the ASAP7 low-threshold FinFET models at 0.70 V. It multiplies a 250 MHz reference by N = 8 to 13 to 2.0 to 3.25 GHz and gives twelve phases 30 degrees apart, from which ANDed phases make duty cycles and delays in steps of 1/3, 1/4, 1/6 and 1/12 of a period.

The oscillator is one capacitively coupled ring: four rings of three current-starved inverters joined by twelve coupling capacitors. Preset devices start it in its 12-phase mode, four flops clocked by ring A read a mode word, and after three failed mode checks the ring falls back to ring A alone with three phases. A 3-bit code of starver fingers sets the band, and the ring supply, set by an LDO to twice the loop filter voltage, tunes it finely.

## 1. Block diagram

```
            +---------+   up/dn   +------+  vctrl  +------------+  vreg  +-----------------+  ph00..ph11
  ref ----->|   PFD   |---------->|  CP  |----+--->|  LDO, x2   |------->|  coupled ring   |---> buffers --->
            | NAND    |           | 3-bit|    |    |  5T OTA +  |        |  4 x 3 starved  |       |
   fb  +--->| 3-state |           | code |  +-+-+  |  PMOS pass |        |  inverters,     |       | ph00
       |    +---------+           +------+  |LPF|  +-----^------+        |  12 coupling C  |       v
       |         |  lock window    C1 trim->+---+        | vsel           +--^--------^--+     divider
       |         v                                  vset ladder              | band   | mode    3 x TSPC 2/3
       |     win, ref ------------------> control logic               <----+--------+         + div4
       +-------------------------------------------- fb, cnt_clk <-------------------------------+
```

## 2. Results

The table below gives the figures measured so far, each with the run that made it and whether it comes from the transistor loop, a block schematic or a model. Where a figure depends on the corner, the typical corner (tt: 0.70 V, 25 C) is given.

| Figure | Value at tt | Limit | Source | Run |
|---|---|---|---|---|
| Lock at 3.0 GHz, N = 12 | locked (1) | locked | transistor loop | loop bench in `signoff run` |
| Static phase error, before trim | 2.4 ps | under 30 ps | transistor loop | loop bench in `signoff run` |
| Lock time after loop close, from a -0.77 ns phase error | 101 ns | (none) | transistor loop | loop bench in `signoff run` |
| Supply power, 3.0 GHz, 12-phase mode | 1.21 mW | at most 12 mW | transistor loop | loop bench in `signoff run` |
| Distinct phases in lock / mode word in lock | 12 / 1010 | 12 / 1010 | transistor loop | loop bench in `signoff run` |
| Spacing error of the 12 phases in lock, no mismatch | 0.82 degrees | (part of the 4 degree mismatch row) | transistor loop | loop bench in `signoff run` |
| CPU time of the typical loop run | 2038 s | (30 minutes aimed) | transistor loop | loop bench in `signoff run` |
| Distinct phases after preset, every band | 12 | 12 | schematic | vco bench |
| Mode word after preset, every band | 1 (reads 1010) | 1 | schematic | vco bench |
| Capacitor step reached from preset | 330 degrees | (DR-14) | schematic | vco bench |
| Spacing error of the buffered phases after preset, no mismatch, worst band | 3.6 degrees | (DR-13) | schematic | vco bench (its flops are clocked by ph00, not by the core's thirteenth buffer) |
| Lowest / highest frequency, 12-phase mode | 1.324 / 5.387 GHz | at most 2.0 / at least 3.25 GHz | schematic | vco bench |
| Least band overlap, 12-phase mode | 101 % | at least 20 % | schematic | vco bench |
| Lowest / highest frequency, 3-phase fallback | 1.407 / 5.413 GHz | at most 2.0 / at least 3.25 GHz | schematic | vco bench |
| Least band overlap, 3-phase fallback | 108 % | at least 20 % | schematic | vco bench |
| Gain S at vreg 0.40 / 0.50 / 0.60 V, code 3 | about 6.8 / 4.0 / 2.3 per volt | (DR-1) | schematic | vco bench |
| Ring power from vreg at 3.0 GHz | 0.33 mW | (budget 3.0 mW) | schematic | vco bench |
| Pump current, codes 0 / 4 / 7 | 22.8 / 40.0 / 59.8 uA | (about 23 to 61 uA) | schematic | pump bench |
| Pump Idn/Iup, vctrl 0.20 to 0.30 V | 0.43 % | at most 5 % (project row) | schematic | pump bench |
| Pump leakage with the pump held, over the least Icp | 0.0027 % | at most 0.1 % (project row) | schematic | pump bench |
| Divider ratio at 3.0 GHz, N = 8 / 12 / 13 | 8 / 12 / 13 | exact | schematic | divider bench |
| Highest divider input, N = 8 and 13 | 6.0 GHz or more (top of sweep) | at least 4.2 GHz (project row) | schematic | divider bench |
| PFD reset overlap | 48.8 ps | 40 to 60 ps (project row) | schematic | divider bench |
| Lock window half-width | 41 ps | 35 to 50 ps (project rows) | schematic | divider bench |

The loop figures come from `signoff run signoff/guilloche.toml` in a clean clone (.ci/run, 2110 s on 8 cores, last line SIGNOFF OPEN). In the same run the loop locked at ff (static phase error 2.8 ps, lock 73 ns after loop close) and had not settled at ss by the end of the run (113 ps), which signoff/pending records. The vco, pump and divider figures at tt are from the same run, and agree with `signoff sim signoff/guilloche.toml BENCH --corner tt` and the benches run by hand with `--corner tt` while designing. Every row at the other corners, and every row not in this table, is printed by `signoff run` and kept in signoff/pending while it is unmet or unbuilt.

The plots below are generated from that run by doc/plots/plots.py: the tuning curves of the coupled ring at tt (vco bench, schematic) and the lock transient of the typical loop (loop bench, transistor loop).

![Tuning curves](doc/plots/tuning.png)

![Lock transient](doc/plots/lock.png)

## 3. Blocks

Every analog block is a hand-written SPICE subcircuit on nmos_lvt and pmos_lvt, one block a file under spice/, with the reasons for its sizes beside the devices. The leaf blocks are listed below. The parents vco_ring, divider and guilloche_core are included by the benches.

| Block | File | Ports |
|---|---|---|
| Starved inverter stage | spice/vco_stage.sp | in out vreg vss en enb bn0 bn1 bn2 bp0 bp1 bp2 |
| Coupled ring (parent) | spice/vco_ring.sp | vreg vss band0..2 preset fallback a0..d2 |
| Phase buffer | spice/phase_buf.sp | in out vreg vdd vss |
| Mode flop | spice/mode_flop.sp | d clk rst q vdd vss |
| LDO | spice/ldo.sp | vin vreg en vdd vss ibias |
| Set-voltage ladder | spice/vset.sp | vsel0..2 pre vset vctrl c1 vdd vss |
| Charge pump | spice/charge_pump.sp | up upb dn dnb icp0..2 en vctrl ibias vdd vss |
| Bias | spice/bias.sp | en ibias_cp ibias_ldo vdd vss |
| Loop filter | spice/loop_filter.sp | vctrl c1 t0..2 vdd vss |
| PFD | spice/pfd.sp | ref fb up upb dn dnb vdd vss |
| Lock window | spice/lock_window.sp | ref fb win vdd vss |
| 2/3 cell | spice/div23.sp | fin fo modin modout p rst vdd vss |
| Counter prescaler | spice/div4.sp | fin fo q0 q1 rst vdd vss |
| Divider (parent) | spice/divider.sp | fin fb p0..2 rst cnt_clk cnt_q0 cnt_q1 vdd vss |
| Analog core (parent) | spice/guilloche_core.sp | the control and clock ports below |

The analog core meets the control logic at the ports below. Every control input is a vdd-level logic signal.

| Signal | Direction at core | Function |
|---|---|---|
| ref | in | 250 MHz reference |
| fb, cnt_clk, cnt_q0, cnt_q1 | out | divided clock (N), and fvco/4 with its state |
| p0..p2, div_rst | in | divider modulus (N = 8 + p), divider reset |
| band0..2, icp0..2, ctrim0..2 | in | starver fingers, pump current, C1 trim |
| ldo_en, preset, fallback | in | regulator enable, ring preset, rings B to D off with their capacitors isolated |
| cp_en, vsel0..2, pre | in | pump enable (hold when low), LDO input (0: filter, 1 to 5: taps 0.200 to 0.300 V), filter precharge to the selected tap |
| mode0..mode3, win | out | mode word (c2, c0, b2, d0), lock window |
| ph00..ph11 | out | phases at 30 degree steps |

## 4. Mode of the coupled ring

A preset into the pattern of the 150 degree capacitor step drifts into the 330 degree step at every band, so the preset forces the 330 degree pattern, which the ring reaches and holds at every band and corner of the VCO bench. In that mode each coupling capacitor carries 30 degrees of lead, the mode word (d0 b2 c0 c2 sampled at the rising edge of a0) reads 1010, and the phases map as follows.

| Output | ph00 | ph01 | ph02 | ph03 | ph04 | ph05 | ph06 | ph07 | ph08 | ph09 | ph10 | ph11 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Node | a0 | d2 | c2 | b2 | a2 | d1 | c1 | b1 | a1 | d0 | c0 | b0 |

The divider and the mode flops are clocked by a thirteenth buffer on a0, and the other eleven nodes carry an equal gate load, so ph00 carries only its own output load.

## 5. Closed loop on transistors

The loop bench (benches/loop.py with benches/loop_tran.sp) runs the whole analog core as transistors at one corner: every leaf cell from the sign-off netlist, the parents vco_ring, divider and guilloche_core, twelve phase outputs and every logic output loaded by an inverter, and the control inputs driven through 1 kOhm. The reference is a 250 MHz sine squared by two inverters, because a PULSE source's breakpoints stopped the ASAP7 runs with a time step too small. The run starts from the preset voltages (vctrl and the C1 node at the tap, vreg at twice the tap) and from zero elsewhere, ramps vdd in 1 ns, releases the ring preset at 5 ns and closes the loop at 15 ns, when the pump is enabled, the precharge lets go, the LDO input moves from the tap to vctrl and the divider leaves reset. The first reference edge comes 0.6 to 0.8 ns after the first feedback edge, and the run goes on for 260 ns after the loop closes, with a maximum step of 2 ps.

The preset codes at each corner are listed in the bench. The measured oscillator gain (about 4 per volt at vreg 0.50 V) is well above the 2.5 per volt that the filter was sized for, so the bench presets C1 code 0 and pump code 7, which bring the damping near 1. The filter and pump range are to be resized from the measured gain before the trims are built.

The bench prints locked (every phase error of the last 16 reference cycles within 50 ps and the mean VCO frequency over them within 0.1 % of 3.0 GHz), static_phase_error_ps (magnitude of the mean error over the last 16 cycles), power_mw (all current from vdd over the last 16 cycles), the starting phase error, vctrl at loop close, the lock time, the twelve phases and the mode word in lock, and the CPU time of the run.

## 6. Running

The project needs ngspice 45 with OSDI, the ASAP7 models under $PDK_ROOT, Python 3.11 with NumPy and pytest, and the sign-off command `signoff`, which judges the figures against the specification's rows. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make lock` | the closed transistor loop at the typical corner (N = 12, 3.0 GHz), printing its figures |
| `make test` | the unit tests of the measurement code |
| `make vco`, `make pump`, `make divider` | one block bench at one corner (CORNER=tt by default) |
| `make signoff` | `signoff run signoff/guilloche.toml`, every row at every corner |

CI (.ci/run) installs what it uses, runs `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending.

## 7. Open items

signoff/pending lists every row of the specification that is not yet met, with its best figure and reason, and every part and planted fault that is not built yet. doc/design_review.rst keeps the design review's findings with their covering tests, and doc/failures/ holds a short note on each design failure met so far.
