# ==============================================================================
#  noise.py  phase noise of the loop by source, and its jitter
# ==============================================================================

"""Phase noise budget of the loop from simulated sensitivities and noise.

Every spectrum is a one-sided density on the same offset grid: S_phi in
rad^2/Hz at the output, so that L(f) = S_phi / 2 and the rms jitter over a
band is sqrt(integral of S_phi) / (2 pi f0). Every function raises
ValueError on a missing, non-finite or out-of-range input and never
returns 0 or NaN in place of a figure.
"""

import math

import numpy as np

from measure import linear_loop


# ------------------------------------------------------------------------------
#  Input checks
# ------------------------------------------------------------------------------

def _array(values, name, positive=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is empty or not finite")
    if positive and np.any(array <= 0):
        raise ValueError(f"{name} must be positive")
    if not positive and np.any(array < 0):
        raise ValueError(f"{name} must not be negative")
    return array


def grid(low, high, per_decade=200):
    """Log-spaced offset frequencies from low to high, both included."""
    if not 0 < low < high:
        raise ValueError("the band must run from a positive low to a higher high")
    count = int(math.ceil(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def resample(freq, density, onto):
    """A density on the grid onto, interpolated in log-log."""
    freq = _array(freq, "freq", positive=True)
    density = _array(density, "density")
    onto = _array(onto, "onto", positive=True)
    if freq.size != density.size or freq.size < 2:
        raise ValueError("freq and density differ in length or are too short")
    if onto[0] < freq[0] * (1 - 1e-9) or onto[-1] > freq[-1] * (1 + 1e-9):
        raise ValueError("the grid reaches outside the simulated sweep")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(onto), np.log(freq), np.log(floor)))


# ------------------------------------------------------------------------------
#  Sources
# ------------------------------------------------------------------------------

def cyclostationary(sensitivity, white, flicker):
    """Effective white and flicker terms of one noise current over a cycle.

    sensitivity (s/C), white (A^2/Hz) and flicker (A^2, the density times
    frequency) are sampled at the same evenly spaced phases. The white term
    is the cycle mean of h^2 S, the flicker term the square of the cycle mean
    of h sqrt(S f), since only the mean of h folds flicker noise down to the
    offset.
    """
    h = np.asarray(sensitivity, dtype=float)
    if h.size == 0 or not np.all(np.isfinite(h)):
        raise ValueError("sensitivity is empty or not finite")
    white = _array(white, "white")
    flicker = _array(flicker, "flicker")
    if not h.size == white.size == flicker.size:
        raise ValueError("sensitivity and noise are sampled at different phases")
    return float(np.mean(h ** 2 * white)), float(np.mean(h * np.sqrt(flicker)) ** 2)


def ring_phase_noise(offsets, f0, white, flicker, stages=1):
    """Free-running S_phi from the effective terms of one stage, times stages."""
    offsets = _array(offsets, "offsets", positive=True)
    if f0 <= 0 or white < 0 or flicker < 0 or stages < 1:
        raise ValueError("f0, white, flicker and stages must be positive")
    w0 = 2 * math.pi * f0
    return stages * w0 ** 2 * (white + flicker / offsets) / (2 * math.pi * offsets) ** 2


def vco_input_phase_noise(offsets, gain_hz_per_v, density):
    """Free-running S_phi of a voltage noise density^2 (V^2/Hz) on a control input."""
    offsets = _array(offsets, "offsets", positive=True)
    density = _array(density, "density")
    if gain_hz_per_v <= 0:
        raise ValueError("gain_hz_per_v must be positive")
    return gain_hz_per_v ** 2 * density / offsets ** 2


def pump_phase_noise(offsets, icp, density, duty):
    """Input-referred S_phi of a pump current noise density^2 that flows for duty."""
    offsets = _array(offsets, "offsets", positive=True)
    density = _array(density, "density")
    if icp <= 0 or not 0 < duty <= 1:
        raise ValueError("icp must be positive and duty within (0, 1]")
    return (2 * math.pi / icp) ** 2 * density * duty * np.ones_like(offsets)


# ------------------------------------------------------------------------------
#  Loop shaping and jitter
# ------------------------------------------------------------------------------

def shaping(offsets, loop):
    """|1/(1+G)|^2 for sources at the oscillator and |N G/(1+G)|^2 for input ones.

    loop holds the keywords of linear_loop.loop_gain.
    """
    offsets = _array(offsets, "offsets", positive=True)
    gain = linear_loop.loop_gain(offsets, **loop)
    closed = gain / (1 + gain)
    return np.abs(1 / (1 + gain)) ** 2, np.abs(loop["n"] * closed) ** 2


def jitter_s(offsets, phase_noise, f0):
    """rms jitter (s) of S_phi integrated over the offsets by the trapezoid rule."""
    offsets = _array(offsets, "offsets", positive=True)
    phase_noise = _array(phase_noise, "phase_noise")
    if offsets.size != phase_noise.size or offsets.size < 2:
        raise ValueError("offsets and phase_noise differ in length or are too short")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must rise")
    if f0 <= 0:
        raise ValueError("f0 must be positive")
    area = float(np.sum(np.diff(offsets) * (phase_noise[1:] + phase_noise[:-1]) / 2))
    return math.sqrt(area) / (2 * math.pi * f0)


def quadrature(*values):
    return math.sqrt(sum(v * v for v in values))
