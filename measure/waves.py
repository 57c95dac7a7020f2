# ==============================================================================
#  waves.py  edges, phases, lock and power from waveforms
# ==============================================================================

"""Measurements on simulated waveforms.

Every function takes plain numpy arrays (or sequences) and raises
ValueError when an input is missing, empty, of mismatched length or
not finite, or when the figure asked for cannot be measured. None of
them returns 0 or NaN in place of a figure.
"""

import math

import numpy as np


# ------------------------------------------------------------------------------
#  Input checks
# ------------------------------------------------------------------------------

def _vector(values, name, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _scalar(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _edges(values, name, minimum=1):
    edges = _vector(values, name, minimum)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return edges


def _waveform(t, y):
    """t and y as arrays of one length, t not decreasing."""
    t = _vector(t, "t", 2)
    y = _vector(y, "y", 2)
    if t.size != y.size:
        raise ValueError(f"t has {t.size} samples and y has {y.size}")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    return t, y


def _wrap360(degrees):
    wrapped = np.mod(degrees, 360.0)
    return np.where(wrapped >= 360.0, 0.0, wrapped)


def _wrap180(degrees):
    """Into (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(degrees, dtype=float), 360.0)


# ------------------------------------------------------------------------------
#  Edges and frequency
# ------------------------------------------------------------------------------

def crossings(t, y, level, edge="rise"):
    """Times at which y crosses level, interpolated linearly.

    A rising crossing runs from a sample below level to one at or above
    it, a falling crossing from above to at or below. An empty array
    means the waveform never crossed.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, y = _waveform(t, y)
    level = _scalar(level, "level")

    before, after = y[:-1], y[1:]
    if edge == "rise":
        hits = np.nonzero((before < level) & (after >= level))[0]
    else:
        hits = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - y[hits]) / (y[hits + 1] - y[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def frequency(edges):
    """Mean frequency of a train of rising-edge times."""
    edges = _edges(edges, "edges", 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def logic_at(t, y, times, vdd):
    """Logic value (1 above vdd/2) of a waveform at each of times."""
    t, y = _waveform(t, y)
    times = _vector(times, "times")
    vdd = _scalar(vdd, "vdd")
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a sampling time lies outside the waveform")
    return (np.interp(times, t, y) > vdd / 2).astype(int)


def mode_word(t, bits, times, vdd):
    """Word formed by logic waveforms at each of times, bits[0] the LSB."""
    if bits is None or len(bits) == 0:
        raise ValueError("bits is missing")
    word = 0
    for weight, y in enumerate(bits):
        word = word + (logic_at(t, y, times, vdd) << weight)
    return word


def runt_excursion(t, y, edges, vdd):
    """Highest excursion of a flop output from its settled level between edges.

    Each interval between consecutive clock edges is judged against the
    logic level (0 or vdd) that y holds at the interval's closing edge.
    An interval whose opening and closing levels differ holds a real
    transition and is left out. At least one interval must remain.
    """
    t, y = _waveform(t, y)
    edges = _edges(edges, "edges", 2)
    vdd = _scalar(vdd, "vdd")
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    levels = logic_at(t, y, edges, vdd)

    worst = None
    for k in range(edges.size - 1):
        if levels[k] != levels[k + 1]:
            continue
        inside = (t >= edges[k]) & (t < edges[k + 1])
        if not np.any(inside):
            raise ValueError(f"no samples between edges {k} and {k + 1}")
        excursion = float(np.max(np.abs(y[inside] - levels[k + 1] * vdd)))
        worst = excursion if worst is None else max(worst, excursion)
    if worst is None:
        raise ValueError("every interval holds a transition")
    return worst


# ------------------------------------------------------------------------------
#  Phases of a multiphase clock
# ------------------------------------------------------------------------------

def phases_deg(edges_by_name, reference):
    """Phase lag of each signal after the reference, in [0, 360).

    edges_by_name maps names to rising-edge times. reference is one of
    those names or an array of reference edges. In every reference
    period that holds an edge of the signal, the first such edge is
    placed against that period (the local period, so slow drift does
    not bias the result), and the cycles are averaged on the circle.
    """
    if not edges_by_name:
        raise ValueError("edges_by_name is missing or empty")
    if isinstance(reference, str):
        if reference not in edges_by_name:
            raise ValueError(f"reference {reference!r} is not among the signals")
        reference = edges_by_name[reference]
    ref = _edges(reference, "reference", 2)

    result = {}
    for name, values in edges_by_name.items():
        edges = _edges(values, f"edges of {name}")
        start = ref[:-1]
        period = np.diff(ref)
        index = np.searchsorted(edges, start, side="left")
        inside = index < edges.size
        later = edges[np.minimum(index, edges.size - 1)]
        inside &= later < ref[1:]
        if not np.any(inside):
            raise ValueError(f"{name} has no edge within the reference cycles")
        angle = 2 * np.pi * (later[inside] - start[inside]) / period[inside]
        c, s = np.mean(np.cos(angle)), np.mean(np.sin(angle))
        if math.hypot(c, s) < 1e-6:
            raise ValueError(f"phase of {name} spreads over the whole circle")
        result[name] = float(_wrap360(math.degrees(math.atan2(s, c))))
    return result


def _phase_list(phases, name="phases"):
    if isinstance(phases, dict):
        phases = list(phases.values())
    return _vector(phases, name)


def distinct_phases(phases, tolerance_deg=7.5):
    """Number of clusters of phases on the circle.

    Phases closer than tolerance_deg (through any chain of neighbours)
    count as one. phases may be a sequence or a dict of name to phase.
    """
    values = np.sort(_wrap360(_phase_list(phases)))
    tolerance = _scalar(tolerance_deg, "tolerance_deg")
    if not 0 < tolerance < 180:
        raise ValueError("tolerance_deg must lie between 0 and 180")
    if values.size == 1:
        return 1
    gaps = np.diff(np.append(values, values[0] + 360.0))
    return max(1, int(np.count_nonzero(gaps > tolerance)))


def phase_steps_deg(phases_in_order):
    """Steps between consecutive phases around the ring, in (-180, 180].

    The last step closes the ring from the last phase back to the first.
    """
    values = _phase_list(phases_in_order, "phases_in_order")
    if values.size < 2:
        raise ValueError("at least two phases are needed")
    return _wrap180(np.diff(np.append(values, values[0])))


def mode_step_deg(phases_in_order):
    """Circular mean step between consecutive phases, in (-180, 180].

    The wanted mode of the twelve-phase ring steps by +30 degrees along
    the phase map; a ring in another mode shows another step here.
    """
    angle = np.radians(phase_steps_deg(phases_in_order))
    c, s = np.mean(np.cos(angle)), np.mean(np.sin(angle))
    if math.hypot(c, s) < 1e-6:
        raise ValueError("the steps spread over the whole circle")
    return float(_wrap180(math.degrees(math.atan2(s, c))))


def spacing_error_deg(phases_in_order, step_deg=30.0):
    """Worst absolute deviation of a step between phases from step_deg."""
    step = _scalar(step_deg, "step_deg")
    deviation = _wrap180(phase_steps_deg(phases_in_order) - step)
    return float(np.max(np.abs(deviation)))


def phase_rms_deg(phases_in_order, step_deg=30.0):
    """Rms deviation of phases from an even grid of step_deg.

    The grid's offset is the circular mean of the deviations, so a common
    shift of every phase reads as zero.
    """
    values = _phase_list(phases_in_order, "phases_in_order")
    if values.size < 2:
        raise ValueError("at least two phases are needed")
    step = _scalar(step_deg, "step_deg")
    offset = np.radians(values - step * np.arange(values.size))
    c, s = np.mean(np.cos(offset)), np.mean(np.sin(offset))
    if math.hypot(c, s) < 1e-6:
        raise ValueError("the phases spread over the whole circle")
    deviation = _wrap180(np.degrees(offset) - math.degrees(math.atan2(s, c)))
    return float(np.sqrt(np.mean(deviation ** 2)))


def fundamental_deg(t, y, start, stop, hz):
    """Phase lag (degrees, [0, 360)) of the fundamental of y at hz in [start, stop].

    The window is cut to whole periods from its start, so at least one
    period must fit. The lag is that of the fundamental's positive-going
    zero crossing after t = 0, the same sense as phases_deg.
    """
    t, y = _waveform(t, y)
    hz = _scalar(hz, "hz")
    start, stop = _scalar(start, "start"), _scalar(stop, "stop")
    if hz <= 0:
        raise ValueError("hz must be positive")
    periods = math.floor((stop - start) * hz)
    if periods < 1 or start < t[0] or stop > t[-1]:
        raise ValueError("the window holds no whole period inside the waveform")
    end = start + periods / hz
    grid = np.linspace(start, end, 64 * periods + 1)
    values = np.interp(grid, t, y)
    angle = 2 * np.pi * hz * grid
    weight = np.full(grid.size, 1.0)
    weight[0] = weight[-1] = 0.5
    c = np.sum(weight * values * np.cos(angle))
    s = np.sum(weight * values * np.sin(angle))
    if math.hypot(c, s) <= 1e-12 * np.sum(weight * np.abs(values)):
        raise ValueError("y has no component at hz")
    # y ~ A sin(angle - lag) = A (sin angle cos lag - cos angle sin lag)
    return float(_wrap360(math.degrees(math.atan2(-c, s))))


def cycle_lags_deg(reference, edges):
    """Lag of a signal in each reference cycle, in [0, 360).

    Cycle k runs from reference edge k to edge k + 1, and its lag is that
    of the first signal edge inside it against the cycle's own length. A
    cycle that holds no edge of the signal reads inf, so that it fails
    any tolerance placed on it.
    """
    ref = _edges(reference, "reference", 2)
    edges = _edges(edges, "edges")
    index = np.searchsorted(edges, ref[:-1], side="left")
    later = edges[np.minimum(index, edges.size - 1)]
    inside = (index < edges.size) & (later < ref[1:])
    lags = np.full(ref.size - 1, np.inf)
    lags[inside] = _wrap360(360.0 * (later[inside] - ref[:-1][inside]) / np.diff(ref)[inside])
    return lags


def settled_from(good, least=1):
    """Index of the first entry of the final run of true entries.

    good holds one truth value a cycle. The final run must end with the
    last entry and hold at least least entries, or ValueError is raised.
    """
    if good is None or len(good) == 0:
        raise ValueError("good is missing or empty")
    good = np.asarray(good)
    if good.ndim != 1 or good.dtype != bool:
        raise ValueError("good must be a one-dimensional sequence of truth values")
    least = int(least)
    if least < 1:
        raise ValueError("least must be at least 1")
    bad = np.nonzero(~good)[0]
    first = bad[-1] + 1 if bad.size else 0
    if good.size - first < least:
        raise ValueError(f"the final run holds {good.size - first} entries, {least} needed")
    return int(first)


# ------------------------------------------------------------------------------
#  Phase error and lock
# ------------------------------------------------------------------------------

def phase_error_pairs(ref_edges, fb_edges):
    """Reference edges that have a feedback partner and their errors.

    The partner is the nearest feedback edge. It must lie less than half
    the local reference period away, or the reference edge is left out.
    The error is the feedback edge minus the reference edge, so a late
    feedback gives a positive error.
    """
    ref = _edges(ref_edges, "ref_edges", 2)
    fb = _edges(fb_edges, "fb_edges")
    period = np.diff(ref)
    period = np.append(period, period[-1])

    after = np.searchsorted(fb, ref, side="left")
    late = fb[np.minimum(after, fb.size - 1)] - ref
    late[after >= fb.size] = np.inf
    early = fb[np.maximum(after - 1, 0)] - ref
    early[after == 0] = -np.inf
    error = np.where(np.abs(early) < np.abs(late), early, late)
    keep = np.abs(error) < period / 2
    if not np.any(keep):
        raise ValueError("no feedback edge lies within half a period of a reference edge")
    return ref[keep], error[keep]


def phase_errors(ref_edges, fb_edges):
    """Signed phase error in seconds of each paired reference edge."""
    return phase_error_pairs(ref_edges, fb_edges)[1]


def static_phase_error(errors, cycles=16):
    """Mean of the last cycles phase errors."""
    errors = _vector(errors, "errors")
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    if errors.size < cycles:
        raise ValueError(f"{errors.size} errors, {cycles} needed")
    return float(np.mean(errors[-cycles:]))


def locked(errors, ref_edges, edges, target_hz, window=50e-12, cycles=16,
           tolerance=1e-3):
    """True when the loop holds phase and frequency over the last cycles.

    The last cycles errors must lie within +-window, and the mean
    frequency of edges (VCO or feedback edges, target_hz chosen to
    match) over the last cycles reference periods must be within
    tolerance (relative) of target_hz.
    """
    errors = _vector(errors, "errors")
    ref = _edges(ref_edges, "ref_edges", 2)
    edges = _edges(edges, "edges", 2)
    target = _scalar(target_hz, "target_hz")
    window = _scalar(window, "window")
    tolerance = _scalar(tolerance, "tolerance")
    cycles = int(cycles)
    if target <= 0 or window <= 0 or tolerance <= 0 or cycles < 1:
        raise ValueError("target_hz, window, tolerance and cycles must be positive")
    if errors.size < cycles or ref.size < cycles + 1:
        return False

    if np.any(np.abs(errors[-cycles:]) > window):
        return False
    start, stop = ref[-cycles - 1], ref[-1]
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        return False
    return abs(frequency(inside) / target - 1) <= tolerance


def lock_time(times, errors, window=50e-12, cycles=16):
    """Start of the final run of errors within +-window.

    times and errors come from phase_error_pairs. The run must end with
    the last error and hold at least cycles errors, or the loop is taken
    as not locked and ValueError is raised.
    """
    times = _edges(times, "times")
    errors = _vector(errors, "errors")
    if times.size != errors.size:
        raise ValueError(f"{times.size} times and {errors.size} errors")
    window = _scalar(window, "window")
    cycles = int(cycles)
    if window <= 0 or cycles < 1:
        raise ValueError("window and cycles must be positive")

    outside = np.nonzero(np.abs(errors) > window)[0]
    first = outside[-1] + 1 if outside.size else 0
    if errors.size - first < cycles:
        raise ValueError("the phase error does not settle within the window")
    return float(times[first])


# ------------------------------------------------------------------------------
#  Supply power
# ------------------------------------------------------------------------------

def power(t, i, v, t0, t1):
    """Mean power that a supply source delivers over [t0, t1].

    i is the ngspice branch current of the source, i(vdd), which is
    positive into its positive node, so a source that delivers power
    carries a negative current. The delivered power is -v*i, integrated
    by the trapezoidal rule with the window ends interpolated. v is the
    source voltage, a number or an array on t. A negative mean means
    the current was taken with the opposite sign (or from a load) and
    raises ValueError.
    """
    t = _vector(t, "t", 2)
    i = _vector(i, "i", 2)
    if i.size != t.size:
        raise ValueError(f"t has {t.size} samples and i has {i.size}")
    if np.ndim(v) == 0:
        v = np.full(t.size, _scalar(v, "v"))
    else:
        v = _vector(v, "v", 2)
        if v.size != t.size:
            raise ValueError(f"t has {t.size} samples and v has {v.size}")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    t0, t1 = _scalar(t0, "t0"), _scalar(t1, "t1")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window [{t0:g}, {t1:g}] is empty or outside [{t[0]:g}, {t[-1]:g}]")

    inner = (t > t0) & (t < t1)
    span = np.concatenate(([t0], t[inner], [t1]))
    delivered = -v * i
    p = np.concatenate(([np.interp(t0, t, delivered)], delivered[inner],
                        [np.interp(t1, t, delivered)]))
    mean = float(np.sum(np.diff(span) * (p[1:] + p[:-1]) / 2) / (t1 - t0))
    if mean < 0:
        raise ValueError("the source absorbs power: check the sign of i")
    return mean
