#!/usr/bin/env python3
# ==============================================================================
#  vco.py  range, gain, modes, drift and fallback of the coupled ring
# ==============================================================================

import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import corner, spice, waves  # noqa: E402

TEMPLATE = Path(__file__).with_name("vco_tran.sp")

# ring supply: "ldo" (spice/ldo.sp and spice/bias.sp from a vin staircase)
# or "source" (2 Ohm and 20 pF straight onto vreg)
SUPPLY = "ldo"

# chain order of the coupling capacitors and the buffered phase of each node
CHAIN = ["a0", "b0", "c0", "d0", "a1", "b1", "c1", "d1", "a2", "b2", "c2", "d2"]
PHASE = {"a0": "ph00", "d2": "ph01", "c2": "ph02", "b2": "ph03", "a2": "ph04",
         "d1": "ph05", "c1": "ph06", "b1": "ph07", "a1": "ph08", "d0": "ph09",
         "c0": "ph10", "b0": "ph11"}
WORD = 0b1010          # d0 b2 c0 c2 of the 330 degree mode, d0 the MSB
STEPS = (0.40, 0.45, 0.50, 0.55, 0.60)
PRESET = 0.5           # ns, preset falls
FIRST = 3.5            # ns, end of the phase check at the first vreg step
CHECK = 1.5            # ns of phase check
SETTLE = 0.35          # ns skipped after each step
PERIODS = 1.5          # ring periods measured at each later step
VIN_EDGE = 0.15        # ns
RELEASE = 0.3          # ns, vreg clamp held after the preset falls
CLAMP = 0.05           # ns, and after each vin edge
CLAMP_EDGE = 0.05      # ns
# 4 ps steps stopped at ff during start-up with a time step too small, and
# 3 ps still gives 50 points a cycle at 6.2 GHz.
STEP = 3               # ps
PLATES = [f"{side}{n}{m}" for n, m in zip(CHAIN, CHAIN[1:] + CHAIN[:1]) for side in "pq"]

# band drift at the middle vreg step, one run a temperature
DRIFT_TEMPS = (-40, 125)
DRIFT_VREG = 0.50
DRIFT_PRESET = 0.2     # ns of preset at each later code
DRIFT_SETTLE = 0.45    # ns skipped after the preset falls
DRIFT_FIRST = 1.0      # ns, start of the first code's window


# Scale of the window guess below, set in main: 0.85 at ss, which runs at 0.88
# of the typical curves or more, and 1 at tt and ff.
SPEED = {"ss": 0.85}
speed = 1.0


def hold(code, vreg, periods):
    """ns that hold periods of the ring at a low guess of its frequency.

    The guess (a fit below the typical curves, in GHz) only sizes the
    measurement windows, so that each keeps enough whole periods.
    """
    ghz = speed * (1.29 + 8.1 * (vreg - 0.40)) * (1 + 0.085 * code)
    return periods / ghz


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def pwl(points, edge=0.02):
    """PWL text of a staircase, each level held from its start time (ns)."""
    text = []
    for index, (start, value) in enumerate(points):
        if index:
            text.append(f"{start:.3f}n {points[index - 1][1]}")
            text.append(f"{start + edge:.3f}n {value}")
        else:
            text.append(f"0 {value}")
    return " ".join(text)


LDO_START = """* regulator operating point
.include {header}
.include {netlist}
.param vtsigma=0
Vdd  vdd  0 {{vdd}}
Vin  vin  0 {vin}
Ven  sen  0 {{vdd}}
Ren  sen  en 1k
Cw_en en  0 {{cwire}}
Xbias en ibias_cp ibias_ldo vdd 0 bias
Ncp  ibias_cp ibias_cp vdd vdd pmos_lvt nfin=11 l=40n delvtrand={{agauss(0,vtsigma,1)}}
Xldo vin vreg en vdd 0 ibias_ldo ldo
Rload vreg 0 {load}
{temp}
.op
.end
"""

# lag-lead node of the regulator at each first vin, set in main
LAG = {}


def lag_start(header, netlist, vin, temp=None, load="{1k*rscale}"):
    """The regulator's lag-lead node at vin, from .op with a 1 kOhm load or load."""
    text = LDO_START.format(header=header, netlist=netlist, vin=vin, load=load,
                            temp=f".temp {temp}" if temp is not None else "")
    tag = "" if load == "{1k*rscale}" else "_load"
    r = spice.run(text, spice.run_folder(f"vco_ldo_op_{round(vin * 1000)}_{temp}{tag}"))
    return float(r.plot("v(xldo.oz)")["v(xldo.oz)"][0])


def supply(levels, pulses=(), temp=None):
    """Ring supply block following the vreg staircase levels.

    Every supply ramps up over the first 0.1 ns, because the runs start
    from initial conditions and a step from zero stalls the solver at ff.
    """
    if SUPPLY == "ldo":
        vin = pwl([(start, value / 2) for start, value in levels], VIN_EDGE)
        vin = vin.replace("0 ", "0 0 0.1n ", 1)
        # The lag-lead of the regulator settles over tens of nanoseconds. Its
        # node starts at the operating point, and vreg is held at 2 vin through
        # 1 S until the ring runs and for a moment after each vin step, which
        # leaves the regulator only its load error to settle.
        clamp = [(0, 1), (PRESET + RELEASE, 0)]
        for start, _ in levels[1:]:
            clamp += [(start, 1), (start + VIN_EDGE + CLAMP, 0)]
        for start, end in pulses:
            clamp += [(start, 1), (end + RELEASE, 0)]
        clamp.sort()
        return "\n".join([
            "Vdda vdda 0 PWL(0 0 0.1n {vdd})",
            f"Vsup svin 0 PWL({vin})",
            "Rsup svin vin 1k",
            "Vlen slen 0 PWL(0 0 0.1n {vdd})",
            "Rlen slen ldo_en 1k",
            "Cw_vin    vin    0 {cwire}",
            "Cw_ldo_en ldo_en 0 {cwire}",
            "Xbias ldo_en ibias_cp ibias_ldo vdda 0 bias",
            "Xldo  vin vreg ldo_en vdda 0 ibias_ldo ldo",
            "* pump bias input",
            "Ncp ibias_cp ibias_cp vdda vdda pmos_lvt nfin=11 l=40n delvtrand={agauss(0,vtsigma,1)}",
            "* start-up clamp",
            f"Vhold hold 0 PWL({pwl(clamp, CLAMP_EDGE)})",
            "Bhold vreg 0 I={v(hold)*(v(vreg)-2*v(svin))}",
            f".ic v(xldo.oz)={LAG[(levels[0][1] / 2, temp)]:.6g}"])
    return "\n".join([
        "Vdda vdda 0 PWL(0 0 0.1n {vdd})",
        "Vsup ssup 0 PWL({})".format(pwl(levels).replace("0 ", "0 0 0.1n ", 1)),
        "Rsup ssup vreg 2",
        "Cdec vreg 0 {20p*cscale}"])


def deck(header, netlist, codes, levels, stop_ns, fallback=0, saves="",
         preset=None, seed=None, temp=None):
    """Deck text for a band-code staircase, a vreg staircase and a preset.

    preset lists (start, end) pairs in ns of preset pulses after the first,
    which ends at PRESET. seed turns on mismatch with that seed, and temp
    overrides the header's temperature.
    """
    bands = []
    for bit in range(3):
        bands.append(pwl([(start, f"{{{(code >> bit) & 1}*vdd}}") for start, code in codes]))
    points = [(0, "{vdd}"), (PRESET, "0")]
    for start, end in preset or ():
        points += [(start, "{vdd}"), (end, "0")]
    # The first seed line of a deck wins, so it goes above the header's. A
    # later .temp line overrides the header's, where .options temp= does not.
    return TEMPLATE.read_text().format(
        seed=f".option seed={seed}" if seed is not None else "",
        header=header, netlist=netlist, parents=spice.parents("vco_ring"),
        vtsigma="{mismatch_sigma_v}" if seed is not None else "0",
        temp=f".temp {temp}" if temp is not None else "",
        supply=supply(levels, preset or (), temp),
        band0=bands[0], band1=bands[1], band2=bands[2],
        preset=pwl(points), fallback=f"{{{fallback}*vdd}}", step=STEP,
        stop_ns=stop_ns, saves=saves)


def simulate(text, name, stop_ns):
    """Run a deck, once more at 2 ps if it stops with a time step too small.

    The stop comes from fast edges at ff and moves with any change of the
    deck's timing, so a second run at a finer step is cheaper than a finer
    step everywhere.
    """
    try:
        return spice.run(text, spice.run_folder(name), stop=stop_ns * 1e-9)
    except spice.SimulationError as error:
        if not spice.stalled(error):
            raise
    finer = re.sub(r"^\.tran \d+p ", ".tran 2p ", text, flags=re.M)
    return spice.run(finer, spice.run_folder(name), stop=stop_ns * 1e-9)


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


def freq(r, start, end, vdd, names=tuple(PHASE.values()), least=4):
    """Frequency from every whole period of the named buffered phases."""
    periods = np.concatenate([np.diff(edges(r, name, start, end, vdd)) for name in names])
    if periods.size < least:
        raise spice.SimulationError(f"{periods.size} whole periods in {start:.3f}-{end:.3f} ns")
    return float(1 / np.mean(periods))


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

def staircase(code, first, points, periods):
    """Start times of a vreg staircase after a first level that ends at first."""
    starts = [0.0, first]
    for vreg in points[1:-1]:
        starts.append(starts[-1] + SETTLE + hold(code, vreg, periods))
    stop = starts[-1] + SETTLE + hold(code, points[-1], periods)
    return starts, stop


# The band search steps run on from the code-4 staircase without a new preset
# (codes 6, 5, 2 and 0), each held 2.2 periods after settling, enough for two
# a0 edges and an edge of every phase between them.
SEARCH_FROM = 4
SEARCH = [(6, 0.50), (5, 0.50), (2, 0.50), (0, 0.40)]
SEARCH_PERIODS = 2.2


def twelve(header, netlist, code, vdd):
    """Preset at the lowest vreg, check phases and word, then step vreg."""
    starts, top = staircase(code, FIRST, STEPS, PERIODS)
    codes, levels = [(0, code)], list(zip(starts, STEPS))
    search = SEARCH if code == SEARCH_FROM else []
    stop = top
    for next_code, vreg in search:
        codes.append((stop, next_code))
        levels.append((stop, vreg))
        stop += SETTLE + hold(next_code, vreg, SEARCH_PERIODS)
    source = "i(vdda)" if SUPPLY == "ldo" else "i(vsup)"
    text = deck(header, netlist, codes, levels, stop, saves=f".save {source}")
    r = simulate(text, f"vco_12_code{code}", stop)
    out = {"phases": phase_check(r, FIRST - CHECK, FIRST, vdd), "word": word(r, FIRST, vdd),
           "word_top": word(r, top - 0.01, vdd), "f": [], "v": [], "p": [], "pdd": [],
           "search": []}
    ends = [start for start, _ in levels[1:]] + [stop]
    for k, ((start, _), end) in enumerate(zip(levels, ends)):
        begin = start + SETTLE if k else FIRST - CHECK
        if k >= len(STEPS):
            out["search"].append(phase_check(r, begin, end, vdd)[0])
            continue
        out["f"].append(freq(r, begin, end, vdd))
        out["v"].append(mean(r, "v(vreg)", begin, end))
        scale = vdd if SUPPLY == "ldo" else out["v"][-1]
        out["p"].append(-mean(r, source, begin, end) * scale)
        out["pdd"].append(-mean(r, "i(vdd)", begin, end) * vdd)
    return out


FALL_FIRST = 2.3       # ns, end of the first fallback window
FALL_FROM = 1.0        # ns, its start
# Periods of ring A at each later point. With 1.6 the window of code 2 at
# 0.60 V held one whole period at ss once the fallback load slowed ring A
# there by 4 %.
FALL_PERIODS = 2.0
FALL_PHASES = ("ph00", "ph04", "ph08")


def fallback(header, netlist, codes, vdd):
    """Ring A alone at the lowest and highest vreg for each of codes, one run."""
    points = [(code, v) for code in codes for v in (STEPS[0], STEPS[-1])]
    starts = [0.0, FALL_FIRST]
    for code, v in points[1:]:
        starts.append(starts[-1] + SETTLE + hold(code, v, FALL_PERIODS))
    stop = starts.pop()
    saves = ".save " + " ".join(f"v(xring.{p})" for p in PLATES) if 0 in codes else ""
    text = deck(header, netlist, list(zip(starts, [c for c, _ in points])),
                list(zip(starts, [v for _, v in points])), stop, fallback=1, saves=saves)
    r = simulate(text, f"vco_3_codes{codes[0]}{codes[-1]}", stop)
    out = {}
    ends = starts[1:] + [stop]
    for (code, v), start, end in zip(points, starts, ends):
        begin = FALL_FROM if start == 0 else start + SETTLE
        out[(code, v)] = freq(r, begin, end, vdd, FALL_PHASES, 2)
        out[("vreg", code, v)] = mean(r, "v(vreg)", begin, end)
        if (code, v) == (0, STEPS[0]):
            out["plate"] = max(mean(r, f"v(xring.{p})", begin, end) for p in PLATES)
    return out


def drift(header, netlist, temp, vdd):
    """Frequency of every band code at the middle vreg, one temperature."""
    windows = [(DRIFT_FIRST, DRIFT_FIRST + hold(0, DRIFT_VREG, PERIODS))]
    starts = [0.0]
    for code in range(1, 8):
        starts.append(windows[-1][1])
        begin = starts[-1] + DRIFT_PRESET + DRIFT_SETTLE
        windows.append((begin, begin + hold(code, DRIFT_VREG, PERIODS)))
    stop = windows[-1][1]
    pulses = [(start, start + DRIFT_PRESET) for start in starts[1:]]
    text = deck(header, netlist, list(zip(starts, range(8))), [(0, DRIFT_VREG)], stop,
                preset=pulses, temp=temp)
    r = simulate(text, f"vco_drift_{temp}", stop)
    out = {"f": [], "v": [], "words": []}
    for begin, end in windows:
        out["f"].append(freq(r, begin, end, vdd))
        out["v"].append(mean(r, "v(vreg)", begin, end))
        out["words"].append(word(r, end - 0.01, vdd))
    return out


DEAD = """* mode flops on a stopped clock
.include {header}
.include {netlist}
.param vtsigma=0
Vdd vdd 0 PWL(0 0 0.1n {{vdd}})
Vd  sd  0 PWL(0 0 0.1n {{vdd}})
Vhi shi 0 PWL(0 0 0.1n {{vdd}})
Vpr spr 0 PWL(0 0 0.1n {{vdd}} {preset}n {{vdd}} {release}n 0)
Rd  sd  d      500
Rhi shi clkhi  500
Rlo 0   clklo  500
Rpr spr preset 500
Cw_d      d      0 {{cwire}}
Cw_clkhi  clkhi  0 {{cwire}}
Cw_clklo  clklo  0 {{cwire}}
Cw_preset preset 0 {{cwire}}
Xm3 d clklo preset q3 vdd 0 mode_flop
Xm2 d clkhi preset q2 vdd 0 mode_flop
Xm1 d clklo preset q1 vdd 0 mode_flop
Xm0 d clkhi preset q0 vdd 0 mode_flop
.options method=trap
.tran {step}p {stop}n uic
.save v(q0) v(q1) v(q2) v(q3)
.end
"""


def dead(header, netlist, vdd):
    """Word after preset with the clock stopped high or low and d high."""
    stop = 1.5
    text = DEAD.format(header=header, netlist=netlist, preset=PRESET, release=PRESET + 0.02,
                       step=STEP, stop=stop)
    r = simulate(text, "vco_dead", stop)
    return word(r, stop - 0.01, vdd)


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


def header_temperature(header):
    found = re.findall(r"^\s*\.temp\s+([0-9.eE+-]+)", Path(header).read_text(), re.M)
    if not found:
        raise spice.SimulationError(f"{header} sets no temperature")
    return float(found[-1])


def supply_voltage(header):
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M)
    if not found:
        raise spice.SimulationError(f"{header} sets no vdd")
    return float(found.group(1))


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Range, gain, modes and drift of the ring.")
    parser.add_argument("--corner", choices=("tt", "ss", "ff"), help="build the header here")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()

    global speed
    header, netlist, name = corner.inputs(args.corner)
    vdd = supply_voltage(header)
    speed = SPEED.get(name, 1.0)
    # The corner's own temperature comes from the staircase runs.
    own = header_temperature(header)
    drift_temps = [temp for temp in DRIFT_TEMPS if temp != own]
    if SUPPLY == "ldo":
        for vreg in (STEPS[0], DRIFT_VREG):
            LAG[(vreg / 2, None)] = lag_start(header, netlist, vreg / 2)
        for temp in drift_temps:
            LAG[(DRIFT_VREG / 2, temp)] = lag_start(header, netlist, DRIFT_VREG / 2, temp)

    with ThreadPoolExecutor(max(1, min(2, args.jobs))) as pool:
        jobs = {pool.submit(twelve, header, netlist, code, vdd): ("twelve", code) for code in range(8)}
        for codes in ((0, 1, 2, 3), (4, 5, 6, 7)):
            jobs[pool.submit(fallback, header, netlist, codes, vdd)] = ("fallback", codes)
        jobs[pool.submit(dead, header, netlist, vdd)] = ("dead", None)
        for temp in drift_temps:
            jobs[pool.submit(drift, header, netlist, temp, vdd)] = ("drift", temp)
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

    # ------------------------------------------------------------------------------
    #  Twelve-phase mode
    # ------------------------------------------------------------------------------
    figures = {}
    figures["distinct_phases"] = min(run["phases"][0] for run in twelve_out)
    figures["mode_ok"] = int(all(run["word"] == WORD and run["word_top"] == WORD
                                 for run in twelve_out))
    steps = [run["phases"][1] for run in twelve_out]
    figures["mode_step_deg"] = round(float(np.median(steps)))
    figures["mode_step_min_deg"] = min(steps)
    figures["mode_step_max_deg"] = max(steps)
    # systematic spacing of the buffered outputs, no mismatch (DR-13)
    figures["spacing_zero_sigma_deg"] = max(run["phases"][2] for run in twelve_out)
    for code, run in enumerate(twelve_out):
        figures[f"mode_word_code{code}"] = int(f"{run['word']:04b}")
        for index, target in enumerate(STEPS):
            figures[f"vreg_code{code}_v{round(target * 100)}"] = run["v"][index]
        for index, v in ((0, 40), (2, 50), (4, 60)):
            figures[f"f12_ghz_code{code}_v{v}"] = run["f"][index] / 1e9
            figures[f"s_code{code}_v{v}"] = slope(run["v"], run["f"], index)
    fmin = [run["f"][0] for run in twelve_out]
    fmax = [run["f"][-1] for run in twelve_out]
    figures["fmin_12_ghz"] = fmin[0] / 1e9
    figures["fmax_12_ghz"] = fmax[-1] / 1e9
    figures["overlap_12_pct"] = overlap(fmin, fmax)

    # ------------------------------------------------------------------------------
    #  Fallback
    # ------------------------------------------------------------------------------
    low, high = STEPS[0], STEPS[-1]
    fmin3 = [fall_out[(code, low)] for code in range(8)]
    fmax3 = [fall_out[(code, high)] for code in range(8)]
    for code in range(8):
        figures[f"f3_ghz_code{code}_v40"] = fmin3[code] / 1e9
        figures[f"f3_ghz_code{code}_v60"] = fmax3[code] / 1e9
        figures[f"vreg3_code{code}_v40"] = fall_out[("vreg", code, low)]
        figures[f"vreg3_code{code}_v60"] = fall_out[("vreg", code, high)]
    figures["fmin_3_ghz"] = fmin3[0] / 1e9
    figures["fmax_3_ghz"] = fmax3[-1] / 1e9
    figures["overlap_3_pct"] = overlap(fmin3, fmax3)
    # worst frequency difference of ring A alone from the coupled ring, same code
    figures["fallback_error_pct"] = max(
        abs(100 * (fall_out[(code, v)] / twelve_out[code]["f"][index] - 1))
        for code in range(8) for v, index in ((low, 0), (high, -1)))
    figures["freed_plate_mv"] = fall_out["plate"] * 1e3
    run = twelve_out[SEARCH_FROM]
    figures["cal_min_phases"] = min([run["phases"][0]] + run["search"])
    figures["dead_word_ok"] = int(results[("dead", None)] == 0)

    # ------------------------------------------------------------------------------
    #  Band drift from -40 to 125 C (DR-16)
    # ------------------------------------------------------------------------------
    # Each frequency is moved to vreg = 2 vin along the S of its code, because
    # the regulator's load error left after the clamp (a few mV) would
    # otherwise read as drift. The regulator holds 2 vin within 1 mV at DC
    # from -40 to 125 C.
    middle = STEPS.index(DRIFT_VREG)
    own_run = {"f": [run["f"][middle] for run in twelve_out],
               "v": [run["v"][middle] for run in twelve_out], "words": []}
    cold, hot = (results[("drift", temp)] if temp != own else own_run for temp in DRIFT_TEMPS)
    for code in range(8):
        gain = slope(twelve_out[code]["v"], twelve_out[code]["f"], middle)
        at = [run["f"][code] * np.exp(gain * (DRIFT_VREG - run["v"][code])) for run in (cold, hot)]
        figures[f"drift_pct_code{code}"] = 100 * (at[1] / at[0] - 1)
        figures[f"drift_vreg_cold_code{code}"] = cold["v"][code]
        figures[f"drift_vreg_hot_code{code}"] = hot["v"][code]
    figures["drift_max_pct"] = max(abs(figures[f"drift_pct_code{code}"]) for code in range(8))
    figures["drift_word_ok"] = int(all(w == WORD for w in cold["words"] + hot["words"]))

    # ------------------------------------------------------------------------------
    #  Power at 3.0 GHz
    # ------------------------------------------------------------------------------
    # along the code whose 3.0 GHz point lies nearest vreg 0.50 V; the
    # regulated figure holds the ring, the LDO and the bias
    best = None
    for run in twelve_out:
        f = np.array(run["f"])
        if f[0] <= 3e9 <= f[-1]:
            v = float(np.interp(3e9, f, run["v"]))
            if best is None or abs(v - 0.5) < abs(best[0] - 0.5):
                best = (v, float(np.interp(3e9, f, run["p"])), float(np.interp(3e9, f, run["pdd"])))
    if best is not None:
        figures["vreg_3ghz"] = best[0]
        name = "regulated_power_mw_3ghz" if SUPPLY == "ldo" else "ring_power_mw_3ghz"
        figures[name] = best[1] * 1e3
        figures["buffer_power_mw_3ghz"] = best[2] * 1e3

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["run_cpu_s"] = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
