#!/usr/bin/env python3
# ==============================================================================
#  behavioural_loop.py  run the behavioural loop and measure it
# ==============================================================================

"""Run benches/behavioural_loop.sp and print its figures as name = value.

The deck's own control section is left out, so the transient runs once
and the figures come from measure/waves.py on the raw file. The linear
model figures are computed from the deck's .param lines. Every figure
printed is a behavioural-model figure.
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import spice, waves  # noqa: E402

DECK = ROOT / "benches" / "behavioural_loop.sp"
STOP = 1.5e-6
WINDOW = 50e-12
CYCLES = 16

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


# ------------------------------------------------------------------------------
#  Deck parameters
# ------------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parameters(text):
    """The plain numeric .param values of the deck (expressions skipped)."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$", line.strip(), re.IGNORECASE)
        if match and not match.group(2).startswith("{"):
            values[match.group(1).lower()] = number(match.group(2))
    return values


# ------------------------------------------------------------------------------
#  Linear loop model
# ------------------------------------------------------------------------------

def linear_model(p):
    """Continuous-time loop figures at lock (f = f0, vctrl = v0 / aldo)."""
    kvco = p["aldo"] * p["kexp"] * p["f0"]
    c1, c2, r1 = p["c1"], p["c2"], p["r1"]
    wn = np.sqrt(p["icp"] * kvco / (p["ndiv"] * c1))
    zeta = r1 * c1 * wn / 2

    f = np.logspace(4, 9, 20001)
    s = 2j * np.pi * f
    filter_z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    ldo = 1 / (1 + s / (2 * np.pi * p["fldo"]))
    delay = np.exp(-s * p["tloop"])
    gain = p["icp"] * filter_z * kvco / s * ldo * delay / p["ndiv"]
    closed = np.abs(gain / (1 + gain))

    crossing = np.argmax(np.abs(gain) < 1)
    margin = 180 + np.degrees(np.angle(gain[crossing]))
    bandwidth = f[np.argmax((closed < 1 / np.sqrt(2)) & (f > f[np.argmax(closed)]))]
    return {
        "kvco_hz_per_v": kvco,
        "natural_frequency": wn / (2 * np.pi),
        "damping": zeta,
        "unity_gain_frequency": f[crossing],
        "phase_margin_deg": margin,
        "closed_loop_bandwidth": bandwidth,
        "closed_loop_peaking_db": 20 * np.log10(closed.max()),
    }


# ------------------------------------------------------------------------------
#  Transient
# ------------------------------------------------------------------------------

def transient(text, p):
    deck = text[:text.index(".control")] + ".end\n"
    folder = spice.run_folder("behavioural_loop")
    result = spice.run(deck, folder, "behavioural_loop", stop=STOP)
    t = result["time"]
    ref = waves.crossings(t, result["v(refm)"], 0.5)
    fb = waves.crossings(t, result["v(fbm)"], 0.5)
    times, errors = waves.phase_error_pairs(ref, fb)

    figures = {
        "reference_edges": len(ref),
        "paired_edges": len(errors),
        "initial_phase_error": errors[0],
        "lock_time": waves.lock_time(times, errors, WINDOW, CYCLES),
        "static_phase_error": waves.static_phase_error(errors, CYCLES),
    }

    period = 1 / waves.frequency(ref)
    start = t[-1] - CYCLES * period
    inside = t >= start
    figures["final_frequency"] = 1e9 * np.trapezoid(result["v(fghz)"][inside], t[inside]) / (t[-1] - t[inside][0])
    target = p["ndiv"] * p["fref"]
    figures["final_frequency_error_ppm"] = 1e6 * (figures["final_frequency"] / target - 1)
    figures["locked"] = int(waves.locked(errors, ref, fb, p["fref"], WINDOW, CYCLES))
    figures["final_vctrl"] = result["v(vctrl)"][-1]
    return figures


def main():
    text = DECK.read_text()
    values = parameters(text)
    figures = linear_model(values)
    figures.update(transient(text, values))
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    main()
