# ==============================================================================
#  compare.py  step response comparison, cycle count and spur
# ==============================================================================

import math

import numpy as np

from measure.waves import _edges, _scalar, _vector, phase_error_pairs


# ------------------------------------------------------------------------------
#  Phase error by reference cycle
# ------------------------------------------------------------------------------

def cycle_errors(ref_edges, fb_edges, first_ref, fref):
    """Phase error of each reference cycle, keyed by its index.

    Index k is the reference edge nearest first_ref + k / fref, counted
    from first_ref on. A reference edge with no feedback edge within half
    a period is left out, so a slipped cycle shows as a missing key.
    """
    first = _scalar(first_ref, "first_ref")
    fref = _scalar(fref, "fref")
    if fref <= 0:
        raise ValueError("fref must be positive")
    ref = _edges(ref_edges, "ref_edges", 2)
    ref = ref[ref >= first - 0.25 / fref]
    if ref.size < 2:
        raise ValueError("fewer than two reference edges after first_ref")
    times, errors = phase_error_pairs(ref, fb_edges)
    index = np.rint((times - first) * fref).astype(int)
    if np.any(np.diff(index) <= 0):
        raise ValueError("two reference edges fall on one cycle index")
    return {int(k): float(e) for k, e in zip(index, errors)}


# ------------------------------------------------------------------------------
#  Model against transistors
# ------------------------------------------------------------------------------

def model_error_pct(reference, model):
    """Rms difference of the model's phase error from the reference's.

    Both are maps of reference cycle index to phase error. The difference
    is taken on every cycle that the reference holds, and its rms is given
    in percent of the rms of the reference errors over the same cycles. A
    second-order loop with its loop gain doubled or halved reads about 40
    to 60 % against the original, where the largest difference over the
    initial step reads only about 26 %. A cycle of the reference that the
    model lacks fails, since a model that slipped or stopped early cannot
    be compared.
    """
    if not reference or not model:
        raise ValueError("both responses are needed")
    keys = sorted(reference)
    missing = [k for k in keys if k not in model]
    if missing:
        raise ValueError(f"the model has no error for cycles {missing[:5]}")
    ours = _vector([reference[k] for k in keys], "reference errors")
    theirs = _vector([model[k] for k in keys], "model errors")
    scale = math.sqrt(np.mean(ours ** 2))
    if scale <= 0:
        raise ValueError("the reference response holds no step")
    return float(100 * math.sqrt(np.mean((theirs - ours) ** 2)) / scale)


# ------------------------------------------------------------------------------
#  Cycle count and reference spur
# ------------------------------------------------------------------------------

def count_ratio(vco_edges, start, stop, cycles):
    """VCO rising edges in [start, stop) over the reference cycles between."""
    edges = _edges(vco_edges, "vco_edges", 2)
    start, stop = _scalar(start, "start"), _scalar(stop, "stop")
    cycles = int(cycles)
    if stop <= start or cycles < 1:
        raise ValueError("the window is empty")
    if edges[0] > start or edges[-1] < stop:
        raise ValueError("the edges do not cover the window")
    count = np.count_nonzero((edges >= start) & (edges < stop))
    return count / cycles


def spur_dbc(vco_edges, start, stop, fref):
    """Reference sideband of a clock from the timing of its rising edges.

    The edges in [start, stop], which must span a whole number of
    reference periods, are fitted by a parabola in the edge count and a
    sine and cosine at fref together, so that the slow drift of a loop
    that has not quite settled does not leak into the sideband. The sine
    part is a phase modulation of peak beta radians, and each sideband
    lies at 20 log10(beta / 2) below the carrier.
    """
    edges = _edges(vco_edges, "vco_edges", 8)
    start, stop = _scalar(start, "start"), _scalar(stop, "stop")
    fref = _scalar(fref, "fref")
    if fref <= 0 or stop <= start:
        raise ValueError("fref must be positive and the window not empty")
    periods = (stop - start) * fref
    if abs(periods - round(periods)) > 0.02 or round(periods) < 1:
        raise ValueError(f"the window spans {periods:.3f} reference periods, not a whole number")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 8:
        raise ValueError("fewer than eight edges in the window")

    n = np.arange(inside.size, dtype=float)
    angle = 2 * np.pi * fref * (inside - start)
    basis = np.column_stack([np.ones_like(n), n, n * n, np.cos(angle), np.sin(angle)])
    scale = inside[0]
    coeffs = np.linalg.lstsq(basis, inside - scale, rcond=None)[0]
    period = coeffs[1] + coeffs[2] * (inside.size - 1)
    beta = 2 * np.pi * math.hypot(coeffs[3], coeffs[4]) / period
    if beta <= 0 or not math.isfinite(beta):
        raise ValueError("no modulation found at fref")
    return float(20 * math.log10(beta / 2))
