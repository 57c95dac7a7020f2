#!/usr/bin/env python3
# ==============================================================================
#  divider.py  divider, PFD and lock window testbench
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import corner, spice, waves  # noqa: E402

LEAVES = ("pfd", "lock_window", "div23", "div4")
TEST_PERIOD = 1e-9
WINDOW_PERIOD = 0.5e-9
EDGE = 20e-12
RAMP = 100e-12
SOURCE_OHMS = 200
# Longer steps can end in "timestep too small" on the node nearest a
# source a few ps after its edge, whatever cell it drives (2 ps at ff).
MAX_STEP = 1e-12
RATIOS = (8, 12, 13)
FMAX_RATIOS = (8, 13)
FMAX_TOP_GHZ = 6.0
FMAX_STEP_GHZ = 0.25
GAIN_OFFSETS_PS = (-100, -20, 0, 20, 100)
WINDOW_OFFSETS_PS = np.arange(20, 71, 2)


# ------------------------------------------------------------------------------
#  Deck preamble
# ------------------------------------------------------------------------------

def preamble(name):
    """Header, leaf cells and the divider parent for one corner."""
    if name is None:
        header, netlist = spice.signoff_inputs()
        cells = netlist.read_text()
        missing = [leaf for leaf in LEAVES
                   if not re.search(rf"^\s*\.subckt\s+{leaf}\s", cells, re.I | re.M)]
        if missing:
            raise spice.SimulationError(f"{netlist} lacks {', '.join(missing)}")
        includes = [header, netlist]
    else:
        header = by_hand_header(name)
        includes = [header] + [spice.ROOT / "spice" / f"{leaf}.sp" for leaf in LEAVES]
    lines = ["* divider bench"] + [f".include {path}" for path in includes]
    lines += [spice.parents("divider"), ".param vtsigma=0"]
    return "\n".join(lines) + "\n", supply(header)


def by_hand_header(name):
    """The header signoff would write for corner name, placed in the run area."""
    row = corner.corners()[name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise spice.SimulationError("PDK_ROOT is not set")
    model = Path(pdk) / "asap7" / "models" / "ngspice" / corner.MODELS[row["process"]]
    params = dict(vdd=row["vdd"], **row.get("params", {}))
    lines = [f"* {name}", f".include {model}", ".option seed=1", f".temp {row['temp']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    path = spice.run_folder(f"divider_{name}") / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def supply(header):
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header.read_text(), re.M)
    if not found:
        raise spice.SimulationError(f"{header} sets no vdd")
    return float(found.group(1))


def clock(name, node, period, delay):
    """A clock from a PULSE source with 20 ps edges behind a series resistor."""
    high = period / 2 - EDGE
    return (f"V{name} {node}_src 0 pulse(0 {{vdd}} {delay:.12g} {EDGE:g} {EDGE:g} "
            f"{high:.12g} {period:.12g})\n"
            f"R{name} {node}_src {node} {SOURCE_OHMS}\n")


def edges_source(name, node, rises, high):
    """A clock whose rising edges fall at the given times, 20 ps edges."""
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.12g} 0", f"{rise + EDGE:.12g} {{vdd}}",
                   f"{rise + high:.12g} {{vdd}}", f"{rise + high + EDGE:.12g} 0"]
    return (f"V{name} {node}_src 0 pwl({' '.join(points)})\n"
            f"R{name} {node}_src {node} {SOURCE_OHMS}\n")


def level(name, node, high):
    """A supply or static input that rises from 0 over the first 100 ps.

    Starting from zero saves the operating point, which does not always
    converge at the cold corner.
    """
    top = "{vdd}" if high else "0"
    return f"V{name} {node} 0 pwl(0 0 {RAMP:g} {top})\n"


def transient(step, stop):
    return (f".options method=trap\n"
            f".tran {step:.4g} {stop:.12g} 0 {MAX_STEP:.4g}\n"
            f".end\n")


# ------------------------------------------------------------------------------
#  Divider instance
# ------------------------------------------------------------------------------

def divider_instance(tag, ratio, period):
    """One divider on its own fin source and supply, loaded as in the core.

    fb drives one inverter for the input gates of each of the PFD and the
    lock window, about the load they present. fin carries 2 fF more for the
    mode flops on the same phase, and the count outputs each drive an
    inverter.
    """
    code = ratio - 8
    bits = [(code >> k) & 1 for k in range(3)]
    text = clock(f"f{tag}", f"fin{tag}", period, period / 2)
    text += level(f"dd{tag}", f"vdd{tag}", True)
    text += (f"Vrst{tag} rst{tag}_src 0 pwl(0 0 {RAMP:g} {{vdd}} {3 * period:.12g} {{vdd}} "
             f"{3 * period + EDGE:.12g} 0)\n"
             f"Rrst{tag} rst{tag}_src rst{tag} {SOURCE_OHMS}\n")
    for k, bit in enumerate(bits):
        text += level(f"p{k}{tag}", f"p{k}{tag}_src", bit)
        text += f"Rp{k}{tag} p{k}{tag}_src p{k}{tag} {SOURCE_OHMS}\n"
    text += (f"Xdiv{tag} fin{tag} fb{tag} p0{tag} p1{tag} p2{tag} rst{tag} "
             f"cc{tag} cq0{tag} cq1{tag} vdd{tag} 0 divider\n")
    text += f"Cmode{tag} fin{tag} 0 {{2f*cscale}}\n"
    text += load_inverter(f"fb{tag}", 2, "pfd")
    text += load_inverter(f"fb{tag}", 2, "win")
    for out in ("cc", "cq0", "cq1"):
        text += load_inverter(f"{out}{tag}", 2)
    return text


def load_inverter(node, fins, copy="ld"):
    out = f"{node}_{copy}"
    return (f"Nlp_{out} {out} {node} vdd vdd pmos_lvt nfin={fins} l=20n "
            f"delvtrand={{agauss(0,vtsigma,1)}}\n"
            f"Nln_{out} {out} {node} 0 0 nmos_lvt nfin={fins} l=20n "
            f"delvtrand={{agauss(0,vtsigma,1)}}\n"
            f"Cw_{out} {out} 0 {{cwire}}\n")


def run_divider(head, vdd, ratio, freq_ghz, name, power=False):
    """fin periods between successive fb rising edges after reset.

    Also the divider supply power over the second half of the run when
    asked. None in place of the periods means fb gave fewer than three
    edges.
    """
    period = 1e-9 / freq_ghz
    stop = (3 * ratio + 6) * period
    tag = f"n{ratio}"
    deck = head + divider_instance(tag, ratio, period) + level("dd", "vdd", True)
    deck += f".save time v(fb{tag}) i(vdd{tag})\n"
    deck += transient(1e-12, stop)
    result = spice.run(deck, spice.run_folder(name), name, stop=stop)
    t = result["time"]
    fb = waves.crossings(t, result[f"v(fb{tag})"], vdd / 2, "rise")
    fb = fb[fb > 4 * period]
    counts = np.diff(fb) / period if fb.size >= 3 else None
    drawn = None
    if power:
        drawn = waves.power(t, result[f"i(vdd{tag})"], vdd, stop / 2, min(stop, t[-1]))
    return counts, drawn


def exact(counts, ratio):
    return counts is not None and bool(np.all(np.abs(counts - ratio) < 0.05))


# ------------------------------------------------------------------------------
#  PFD
# ------------------------------------------------------------------------------

def pfd_deck(head, offsets_ps):
    """ref at 1 GHz, fb edges moved by the given offsets, one per cycle."""
    rises = [(k + 1) * TEST_PERIOD + off * 1e-12 for k, off in enumerate(offsets_ps)]
    stop = (len(offsets_ps) + 1.5) * TEST_PERIOD
    deck = head
    deck += clock("ref", "ref", TEST_PERIOD, TEST_PERIOD)
    deck += edges_source("fb", "fb", rises, TEST_PERIOD / 2)
    deck += level("dd", "vdd", True)
    deck += "Xpfd ref fb up upb dn dnb vdd 0 pfd\n"
    for out in ("up", "upb", "dn", "dnb"):
        deck += load_inverter(out, 4)
    deck += ".save time v(ref) v(fb) v(up) v(dn) v(upb) v(dnb) i(vdd)\n"
    deck += transient(1e-12, stop)
    return deck, stop


def pulse_in(t, y, level, start, end):
    """Rise and fall times of the first high pulse that rises in [start, end)."""
    rises = waves.crossings(t, y, level, "rise")
    falls = waves.crossings(t, y, level, "fall")
    rises = rises[(rises >= start) & (rises < end)]
    if rises.size == 0:
        return None
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        return None
    return rises[0], falls[0]


def run_pfd(head, vdd, name):
    offsets = [0] + [off for off in GAIN_OFFSETS_PS for _ in range(2)] + [0]
    deck, stop = pfd_deck(head, offsets)
    result = spice.run(deck, spice.run_folder(name), name, stop=stop)
    t = result["time"]
    overlap, balance = [], {}
    for k, off in enumerate(offsets):
        start = (k + 1) * TEST_PERIOD - 0.4e-9
        end = start + 0.8e-9
        up = pulse_in(t, result["v(up)"], vdd / 2, start, end)
        dn = pulse_in(t, result["v(dn)"], vdd / 2, start, end)
        if up is None or dn is None:
            raise spice.SimulationError(f"PFD gave no up or dn pulse at offset {off} ps")
        if k == 0:
            continue
        if off == 0:
            overlap.append(min(up[1], dn[1]) - max(up[0], dn[0]))
        balance.setdefault(off, []).append((up[1] - up[0]) - (dn[1] - dn[0]))
    x = np.array(sorted(balance), dtype=float)
    y = np.array([np.mean(balance[off]) for off in sorted(balance)]) * 1e12
    gain = np.polyfit(x, y, 1)[0]
    return float(np.mean(overlap)) * 1e12, float(gain)


# ------------------------------------------------------------------------------
#  Lock window
# ------------------------------------------------------------------------------

def run_window(head, vdd, name):
    """Sweep fb against ref on both sides and find where win drops."""
    offsets = [0.0] + list(WINDOW_OFFSETS_PS) + [0.0] + list(-WINDOW_OFFSETS_PS)
    rises = [(k + 1) * WINDOW_PERIOD + off * 1e-12 for k, off in enumerate(offsets)]
    stop = (len(offsets) + 1) * WINDOW_PERIOD
    deck = head
    deck += clock("ref", "ref", WINDOW_PERIOD, WINDOW_PERIOD)
    deck += edges_source("fb", "fb", rises, WINDOW_PERIOD / 2)
    deck += level("dd", "vdd", True)
    deck += "Xwin ref fb win vdd 0 lock_window\n"
    deck += load_inverter("win", 2)
    deck += ".save time v(win)\n"
    deck += transient(1e-12, stop)
    result = spice.run(deck, spice.run_folder(name), name, stop=stop)
    samples = [(k + 1.8) * WINDOW_PERIOD for k in range(len(offsets))]
    inside = waves.logic_at(result["time"], result["v(win)"], samples, vdd)
    step = WINDOW_OFFSETS_PS[1] - WINDOW_OFFSETS_PS[0]
    sides = []
    for sign in (1, -1):
        edge = None
        for off, flag in zip(offsets, inside):
            if np.sign(off) != sign:
                continue
            if not flag:
                break
            edge = abs(off)
        if edge is None or edge == WINDOW_OFFSETS_PS[-1]:
            raise spice.SimulationError(f"lock window edge not found on the {sign:+d} side")
        sides.append(edge + step / 2)
    if not inside[0] or not inside[len(WINDOW_OFFSETS_PS) + 1]:
        raise spice.SimulationError("win low with ref and fb aligned")
    return min(sides), max(sides)


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        description="Divider ratios and speed, PFD reset and gain, lock window.")
    parser.add_argument("--corner", choices=("tt", "ss", "ff"),
                        help="build the header here instead of taking signoff's")
    args = parser.parse_args()
    tag = f"divider_{args.corner}" if args.corner else "divider"

    try:
        head, vdd = preamble(args.corner)
        figures = []

        for ratio in RATIOS:
            counts, power = run_divider(head, vdd, ratio, 3.0, f"{tag}_n{ratio}",
                                        power=(ratio == 12))
            if counts is None:
                raise spice.SimulationError(f"fb did not toggle for N = {ratio}")
            figures.append((f"div_ratio_n{ratio}", float(np.mean(counts)), 4))
            if ratio == 12:
                figures.append(("div_power_uw", power * 1e6, 2))

        fmax = None
        freq = FMAX_TOP_GHZ
        while freq >= 3.0 - 1e-9:
            passed = True
            for ratio in FMAX_RATIOS:
                counts, _ = run_divider(head, vdd, ratio, freq,
                                        f"{tag}_fmax_{freq:.2f}_n{ratio}")
                if not exact(counts, ratio):
                    passed = False
                    break
            if passed:
                fmax = freq
                break
            freq -= FMAX_STEP_GHZ
        if fmax is None:
            raise spice.SimulationError("divider fails at every step down to 3.0 GHz")
        figures.append(("div_fmax_ghz", fmax, 2))

        reset, gain = run_pfd(head, vdd, f"{tag}_pfd")
        figures.append(("pfd_reset_ps", reset, 2))
        figures.append(("pfd_gain", gain, 4))

        narrow, wide = run_window(head, vdd, f"{tag}_window")
        figures.append(("window_ps", narrow, 1))
        figures.append(("window_wide_ps", wide, 1))
    except (spice.SimulationError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1

    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
