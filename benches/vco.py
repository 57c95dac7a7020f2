#!/usr/bin/env python3
# ==============================================================================
#  vco.py  range, gain, modes and fallback of the coupled ring
# ==============================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import spice, waves  # noqa: E402

ROOT = spice.ROOT
TEMPLATE = Path(__file__).with_name("vco_tran.sp")

# ring supply: "source" (series resistor and 20 pF) or "ldo" (spice/ldo.sp)
SUPPLY = "source"

CORNERS = {
    "tt": ("7nm_TT.pm", 0.70, 25, 1.0, 1.0),
    "ss": ("7nm_SS.pm", 0.665, 125, 1.2, 1.2),
    "ff": ("7nm_FF.pm", 0.735, -40, 0.8, 0.8),
}
LEAVES = ["vco_stage", "phase_buf", "mode_flop", "ldo"]

# chain order of the coupling capacitors and the buffered phase of each node
CHAIN = ["a0", "b0", "c0", "d0", "a1", "b1", "c1", "d1", "a2", "b2", "c2", "d2"]
PHASE = {"a0": "ph00", "d2": "ph01", "c2": "ph02", "b2": "ph03", "a2": "ph04",
         "d1": "ph05", "c1": "ph06", "b1": "ph07", "a1": "ph08", "d0": "ph09",
         "c0": "ph10", "b0": "ph11"}
WORD = 0b1010          # d0 b2 c0 c2 of the 330 degree mode, d0 the MSB
STEPS = (0.40, 0.45, 0.50, 0.55, 0.60)
PRESET = 0.5           # ns, preset falls
FIRST = 3.5            # ns, end of the phase check at vreg 0.40 V
CHECK = 1.5            # ns of phase check
LEVEL = 1.25           # ns held at each later vreg step
SETTLE = 0.2           # ns skipped after each step
# A 4 ps print step broke down at ff during start-up, and 3 ps still gives 50
# points a cycle at 6.2 GHz.
STEP = 3               # ps
PLATES = [f"{side}{n}{m}" for n, m in zip(CHAIN, CHAIN[1:] + CHAIN[:1]) for side in "pq"]


# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

def inputs(corner):
    """Header and leaf-cell netlist, from signoff or built for a named corner."""
    if corner is None:
        return spice.signoff_inputs()
    model, vdd, temp, rscale, cscale = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise spice.SimulationError("PDK_ROOT is not set")
    folder = spice.run_folder(f"vco_{corner}_inputs")
    header = folder / "header.spice"
    header.write_text("\n".join([
        f"* {corner}",
        f".include {Path(pdk) / 'asap7' / 'models' / 'ngspice' / model}",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param rscale={rscale}",
        f".param cscale={cscale}",
        ".param cwire=1.5e-16",
        ".param mismatch_sigma_v=0.015",
        ""]))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in LEAVES))
    return header, netlist


def pwl(points):
    """PWL text of a staircase, each level held from its start time (ns)."""
    text = []
    for index, (start, value) in enumerate(points):
        if index:
            text.append(f"{start:.3f}n {points[index - 1][1]}")
            text.append(f"{start + 0.02:.3f}n {value}")
        else:
            text.append(f"0 {value}")
    return " ".join(text)


def supply(levels):
    """Ring supply block following the vreg staircase levels.

    The supply ramps up over the first 0.1 ns, because the runs start from
    initial conditions and a step from zero stalls the solver at ff.
    """
    if SUPPLY == "ldo":
        vin = pwl([(start, value / 2) for start, value in levels]).replace("0 ", "0 0 0.1n ", 1)
        return "\n".join([
            f"Vsup svin 0 PWL({vin})",
            "Rsup svin vin 1k",
            "Ibias ibias 0 10u",
            "Xldo vin vreg vdd vdd 0 ibias ldo"])
    return "\n".join([
        "Vsup ssup 0 PWL({})".format(pwl(levels).replace("0 ", "0 0 0.1n ", 1)),
        "Rsup ssup vreg 2",
        "Cdec vreg 0 {20p*cscale}"])


def deck(header, netlist, codes, levels, stop_ns, fallback=0, saves=""):
    bands = []
    for bit in range(3):
        bands.append(pwl([(start, f"{{{(code >> bit) & 1}*vdd}}") for start, code in codes]))
    return TEMPLATE.read_text().format(
        header=header, netlist=netlist, parents=spice.parents("vco_ring"),
        supply=supply(levels), band0=bands[0], band1=bands[1], band2=bands[2],
        preset_ns=PRESET, fallback=f"{{{fallback}*vdd}}", step=STEP,
        stop_ns=stop_ns, saves=saves)


# ------------------------------------------------------------------------------
#  Measurements
# ------------------------------------------------------------------------------

def window(r, start, end):
    t = r["time"]
    return (t >= start * 1e-9) & (t <= end * 1e-9)


def edges(r, name, start, end, vdd):
    t = r["time"]
    found = waves.crossings(t, r[f"v({name})"], vdd / 2, "rise")
    return found[(found >= start * 1e-9) & (found <= end * 1e-9)]


def freq(r, start, end, vdd):
    """Mean frequency over the buffered phases with two or more edges."""
    found = [edges(r, name, start, end, vdd) for name in PHASE.values()]
    values = [waves.frequency(e) for e in found if e.size >= 2]
    if len(values) < 6:
        raise spice.SimulationError(f"too few phase edges in {start}-{end} ns")
    return float(np.mean(values))


def mean(r, vector, start, end):
    m = window(r, start, end)
    return float(np.trapezoid(r[vector][m], r["time"][m]) / (r["time"][m][-1] - r["time"][m][0]))


def phase_check(r, start, end, vdd):
    """Distinct phases and coupling step (degrees) of the buffered outputs."""
    found = {node: edges(r, PHASE[node], start, end, vdd) for node in CHAIN}
    lags = waves.phases_deg(found, "a0")
    count = waves.distinct_phases(lags)
    step = waves.mode_step_deg([lags[node] for node in CHAIN]) % 360
    by_output = sorted(CHAIN, key=lambda node: PHASE[node])
    spacing = waves.spacing_error_deg([lags[node] for node in by_output])
    return count, step, spacing


def word(r, at, vdd):
    bits = [r[f"v(q{bit})"] for bit in range(4)]
    return int(waves.mode_word(r["time"], bits, [at * 1e-9], vdd)[0])


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def twelve(header, netlist, code, vdd):
    """Preset at vreg 0.40 V, check phases and word, then step vreg."""
    levels = [(0, STEPS[0])] + [(FIRST + LEVEL * k, v) for k, v in enumerate(STEPS[1:])]
    stop = FIRST + LEVEL * (len(STEPS) - 1)
    text = deck(header, netlist, [(0, code)], levels, stop)
    r = spice.run(text, spice.run_folder(f"vco_12_code{code}"), stop=stop * 1e-9)
    begin = FIRST - CHECK
    out = {"phases": phase_check(r, begin, FIRST, vdd), "word": word(r, FIRST, vdd),
           "f": [], "v": [], "p": [], "pdd": []}
    for start, _ in levels:
        end = start + LEVEL if start else FIRST
        begin = start + SETTLE if start else FIRST - CHECK
        out["f"].append(freq(r, begin, end, vdd))
        out["v"].append(mean(r, "v(vreg)", begin, end))
        out["p"].append(-mean(r, "i(vsup)", begin, end) * out["v"][-1])
        out["pdd"].append(-mean(r, "i(vdd)", begin, end) * vdd)
    return out


def fallback(header, netlist, codes, vdd):
    """Ring A alone at vreg 0.40 and 0.60 V for each of codes, one run."""
    points = [(code, v) for code in codes for v in (0.40, 0.60)]
    starts = [0] + [2.8 + 1.4 * k for k in range(len(points) - 1)]
    stop = starts[-1] + 1.4
    saves = ".save " + " ".join(f"v(xring.{p})" for p in PLATES) if 0 in codes else ""
    text = deck(header, netlist, list(zip(starts, [c for c, _ in points])),
                list(zip(starts, [v for _, v in points])), stop, fallback=1, saves=saves)
    r = spice.run(text, spice.run_folder(f"vco_3_codes{codes[0]}{codes[-1]}"), stop=stop * 1e-9)
    out = {}
    for (code, v), start in zip(points, starts):
        begin, end = (1.3, 2.8) if start == 0 else (start + SETTLE, start + 1.4)
        found = edges(r, "ph00", begin, end, vdd)
        if found.size < 2:
            raise spice.SimulationError(f"ph00 has {found.size} edges in {begin}-{end} ns")
        out[(code, v)] = waves.frequency(found)
        if (code, v) == (0, 0.40):
            out["plate"] = max(mean(r, f"v(xring.{p})", begin, end) for p in PLATES)
    return out


# Each level leaves 1.8 ns after settling, 2.4 cycles of the slowest point
# (1.33 GHz). A 1.5 ns window held exactly two cycles and lost an edge.
CAL_LEVEL = 2.0       # ns
CAL = [(4, 0.50), (4, 0.40), (4, 0.60), (6, 0.50), (5, 0.50), (2, 0.50), (0, 0.40)]


def calibration(header, netlist, vdd):
    """One preset at the first search code, then the search steps."""
    starts = [0] + [FIRST + CAL_LEVEL * k for k in range(len(CAL) - 1)]
    stop = starts[-1] + CAL_LEVEL
    text = deck(header, netlist, list(zip(starts, [c for c, _ in CAL])),
                list(zip(starts, [v for _, v in CAL])), stop)
    r = spice.run(text, spice.run_folder("vco_cal"), stop=stop * 1e-9)
    counts = []
    for start in starts:
        begin, end = (FIRST - CHECK, FIRST) if start == 0 else (start + SETTLE, start + CAL_LEVEL)
        counts.append(phase_check(r, begin, end, vdd)[0])
    return counts


def slope(v, f, index):
    """d(ln f)/d(vreg) from a quadratic through three neighbouring points."""
    if index == 0:
        pick = slice(0, 3)
    elif index == len(v) - 1:
        pick = slice(len(v) - 3, len(v))
    else:
        pick = slice(index - 1, index + 2)
    fit = np.polyfit(np.array(v[pick]), np.log(np.array(f[pick])), 2)
    return float(np.polyval(np.polyder(fit), v[index]))


def overlap(fmin, fmax):
    # least of (fmax_k - fmin_k+1) / fmin_k+1 over adjacent bands, in percent
    return min(100 * (fmax[k] - fmin[k + 1]) / fmin[k + 1] for k in range(len(fmin) - 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), help="build the header here")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()

    header, netlist = inputs(args.corner)
    vdd = float(os.environ.get("SIGNOFF_VDD") or
                (CORNERS[args.corner][1] if args.corner else
                 next(line.split("=")[1] for line in Path(header).read_text().splitlines()
                      if line.replace(" ", "").startswith(".paramvdd="))))

    with ThreadPoolExecutor(max(1, min(2, args.jobs))) as pool:
        jobs = {pool.submit(twelve, header, netlist, code, vdd): ("twelve", code) for code in range(8)}
        for codes in ((0, 1, 2, 3), (4, 5, 6, 7)):
            jobs[pool.submit(fallback, header, netlist, codes, vdd)] = ("fallback", codes)
        jobs[pool.submit(calibration, header, netlist, vdd)] = ("cal", None)
        results = {}
        try:
            for job in as_completed(jobs):
                results[jobs[job]] = job.result()
        except BaseException:
            for job in jobs:
                job.cancel()
            raise
    twelve_out = [results[("twelve", code)] for code in range(8)]
    fall_out = {}
    for codes in ((0, 1, 2, 3), (4, 5, 6, 7)):
        fall_out.update(results[("fallback", codes)])
    cal_counts = results[("cal", None)]

    figures = {}
    figures["distinct_phases"] = min(run["phases"][0] for run in twelve_out)
    figures["mode_ok"] = int(all(run["word"] == WORD for run in twelve_out))
    steps = [run["phases"][1] for run in twelve_out]
    figures["mode_step_deg"] = round(float(np.median(steps)))
    # systematic spacing of the buffered outputs, no mismatch (DR-13)
    figures["spacing_zero_sigma_deg"] = max(run["phases"][2] for run in twelve_out)
    for code, run in enumerate(twelve_out):
        figures[f"mode_word_code{code}"] = int(f"{run['word']:04b}")
        for index, v in ((0, 40), (2, 50), (4, 60)):
            figures[f"f12_ghz_code{code}_v{v}"] = run["f"][index] / 1e9
            figures[f"s_code{code}_v{v}"] = slope(run["v"], run["f"], index)
    fmin = [run["f"][0] for run in twelve_out]
    fmax = [run["f"][-1] for run in twelve_out]
    figures["fmin_12_ghz"] = fmin[0] / 1e9
    figures["fmax_12_ghz"] = fmax[-1] / 1e9
    figures["overlap_12_pct"] = overlap(fmin, fmax)

    fmin3 = [fall_out[(code, 0.40)] for code in range(8)]
    fmax3 = [fall_out[(code, 0.60)] for code in range(8)]
    for code in range(8):
        figures[f"f3_ghz_code{code}_v40"] = fmin3[code] / 1e9
        figures[f"f3_ghz_code{code}_v60"] = fmax3[code] / 1e9
    figures["fmin_3_ghz"] = fmin3[0] / 1e9
    figures["fmax_3_ghz"] = fmax3[-1] / 1e9
    figures["overlap_3_pct"] = overlap(fmin3, fmax3)
    # worst frequency difference of ring A alone from the coupled ring, same code
    figures["fallback_error_pct"] = max(
        abs(100 * (fall_out[(code, v)] / twelve_out[code]["f"][index] - 1))
        for code in range(8) for v, index in ((0.40, 0), (0.60, -1)))
    figures["freed_plate_mv"] = fall_out["plate"] * 1e3
    figures["cal_min_phases"] = min(cal_counts)

    # ring and buffer power at 3.0 GHz, along the code whose 3.0 GHz point lies
    # nearest vreg 0.50 V; behind the LDO the vreg current is not measured
    best = None
    for run in twelve_out:
        f = np.array(run["f"])
        if f[0] <= 3e9 <= f[-1]:
            v = float(np.interp(3e9, f, run["v"]))
            if best is None or abs(v - 0.5) < abs(best[0] - 0.5):
                best = (v, float(np.interp(3e9, f, run["p"])), float(np.interp(3e9, f, run["pdd"])))
    if best is not None and SUPPLY == "source":
        figures["vreg_3ghz"] = best[0]
        figures["ring_power_mw_3ghz"] = best[1] * 1e3
        figures["buffer_power_mw_3ghz"] = best[2] * 1e3

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
