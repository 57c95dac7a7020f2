# ==============================================================================
#  linear_loop.py  third-order charge-pump loop in the phase domain
# ==============================================================================

"""Linear phase-domain model of the charge-pump loop.

The open-loop gain is

    G(s) = Icp Kvco Z(s) / (N s) * 1 / (1 + s / w_ldo) * exp(-s tau)

with Z(s) the filter impedance on vctrl (R1 in series with C1, C2 across
both), Kvco in Hz/V on vctrl, and tau the loop delay plus half a reference
period for the sampling of the phase detector. The closed loop is the
transfer from the reference phase to the output phase over N.

Every function raises ValueError on a missing, non-finite or out-of-range
input and never returns 0 or NaN in place of a figure.
"""

import math

import numpy as np


# ------------------------------------------------------------------------------
#  Input checks
# ------------------------------------------------------------------------------

def _number(value, name, positive=True, allow_zero=False, allow_inf=False):
    if value is None or isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} is missing or not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if math.isnan(number) or (math.isinf(number) and not allow_inf):
        raise ValueError(f"{name} is not finite")
    if positive and (number < 0 or (number == 0 and not allow_zero)):
        raise ValueError(f"{name} must be {'non-negative' if allow_zero else 'positive'}, not {number}")
    return number


def _parameters(icp, r1, c1, c2, kvco_hz_per_v, n, fref, ldo_pole_hz, delay_s, sampling):
    values = dict(
        icp=_number(icp, "icp"),
        r1=_number(r1, "r1"),
        c1=_number(c1, "c1"),
        c2=_number(c2, "c2", allow_zero=True),
        kvco=_number(kvco_hz_per_v, "kvco_hz_per_v"),
        n=_number(n, "n"),
        fref=_number(fref, "fref"),
        delay=_number(delay_s, "delay_s", allow_zero=True),
    )
    values["ldo_pole"] = (math.inf if ldo_pole_hz is None
                          else _number(ldo_pole_hz, "ldo_pole_hz", allow_inf=True))
    values["tau"] = values["delay"] + (0.5 / values["fref"] if sampling else 0.0)
    return values


# ------------------------------------------------------------------------------
#  Open loop
# ------------------------------------------------------------------------------

def _gain(freq, p):
    s = 2j * np.pi * freq
    series = p["c1"] * p["c2"] / (p["c1"] + p["c2"])
    filter_z = (1 + s * p["r1"] * p["c1"]) / (s * (p["c1"] + p["c2"]) * (1 + s * p["r1"] * series))
    ldo = 1.0 if math.isinf(p["ldo_pole"]) else 1 / (1 + s / (2 * np.pi * p["ldo_pole"]))
    return p["icp"] * p["kvco"] * filter_z / (p["n"] * s) * ldo * np.exp(-s * p["tau"])


def _phase_deg(freq, p):
    # Summed term by term so that the delay does not wrap the phase.
    w = 2 * np.pi * freq
    series = p["c1"] * p["c2"] / (p["c1"] + p["c2"])
    phase = (-np.pi + np.arctan(w * p["r1"] * p["c1"]) - np.arctan(w * p["r1"] * series)
             - w * p["tau"])
    if not math.isinf(p["ldo_pole"]):
        phase = phase - np.arctan(freq / p["ldo_pole"])
    return np.degrees(phase)


def loop_gain(freq_hz, icp, r1, c1, c2, kvco_hz_per_v, n, fref,
              ldo_pole_hz=300e6, delay_s=200e-12, sampling=True):
    """Complex open-loop gain at freq_hz (scalar or array).

    ldo_pole_hz=None leaves out the LDO pole, sampling=False the half-period
    sampling delay.
    """
    p = _parameters(icp, r1, c1, c2, kvco_hz_per_v, n, fref, ldo_pole_hz, delay_s, sampling)
    freq = np.asarray(freq_hz, dtype=float)
    if freq.size == 0 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError("freq_hz must be positive and finite")
    return _gain(freq, p)


# ------------------------------------------------------------------------------
#  Closed loop
# ------------------------------------------------------------------------------

POINTS_PER_DECADE = 400


def _bisect(function, low, high, steps=60):
    # root of function between low and high, on a log scale
    f_low = function(low)
    for _ in range(steps):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high)


def _golden_max(function, low, high, steps=80):
    ratio = (math.sqrt(5) - 1) / 2
    a, b = math.log(low), math.log(high)
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = function(math.exp(c)), function(math.exp(d))
    for _ in range(steps):
        if fc > fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = function(math.exp(c))
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = function(math.exp(d))
    return max(fc, fd)


def closed_loop(icp, r1, c1, c2, kvco_hz_per_v, n, fref,
                ldo_pole_hz=300e6, delay_s=200e-12, sampling=True):
    """Bandwidth, peaking, phase margin and crossover of the loop.

    bw_hz is the -3 dB frequency of the closed-loop transfer to the output
    phase, peaking_db its highest value over the value at DC (which is 0 dB
    for this type-II loop). stable is False when the phase margin is not
    positive, and the other figures of such a loop mean nothing.
    """
    p = _parameters(icp, r1, c1, c2, kvco_hz_per_v, n, fref, ldo_pole_hz, delay_s, sampling)

    # grid around the larger of the proportional and the natural frequency
    proportional = p["icp"] * p["r1"] * p["kvco"] / p["n"]
    natural = math.sqrt(p["icp"] * p["kvco"] / (p["n"] * (p["c1"] + p["c2"])))
    scale = max(proportional, natural) / (2 * math.pi)
    freq = np.logspace(math.log10(scale) - 4, math.log10(scale) + 3, 7 * POINTS_PER_DECADE + 1)

    def open_gain(f):
        return complex(_gain(np.array([f]), p)[0])

    def closed(f):
        g = open_gain(f)
        return abs(g / (1 + g))

    gain = _gain(freq, p)
    magnitude = np.abs(gain / (1 + gain))

    # crossover, first fall of |G| through 1
    below = np.nonzero(np.abs(gain) < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no unity-gain crossover inside the frequency grid")
    i = below[0]
    crossover = _bisect(lambda f: abs(open_gain(f)) - 1, freq[i - 1], freq[i])
    margin = 180.0 + float(_phase_deg(np.array([crossover]), p)[0])

    # -3 dB point, first fall of |H| below 1/sqrt(2)
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point inside the frequency grid")
    i = below[0]
    bandwidth = _bisect(lambda f: closed(f) - 1 / math.sqrt(2), freq[i - 1], freq[i])

    # peak, refined between the neighbours of the grid maximum
    k = int(np.argmax(magnitude[:i + 1]))
    low, high = freq[max(k - 1, 0)], freq[min(k + 1, freq.size - 1)]
    peak = max(_golden_max(closed, low, high), float(magnitude[k]))

    return dict(
        bw_hz=bandwidth,
        peaking_db=20 * math.log10(peak),
        phase_margin_deg=margin,
        crossover_hz=crossover,
        stable=margin > 0,
    )


def damping(icp, r1, c1, kvco_hz_per_v, n):
    """Damping factor of the ideal second-order loop (C2, poles and delay left out)."""
    icp = _number(icp, "icp")
    r1 = _number(r1, "r1")
    c1 = _number(c1, "c1")
    kvco = _number(kvco_hz_per_v, "kvco_hz_per_v")
    n = _number(n, "n")
    return 0.5 * r1 * math.sqrt(icp * kvco * c1 / n)
