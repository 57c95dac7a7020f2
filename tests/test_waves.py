# ==============================================================================
#  test_waves.py  known answers for the waveform measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import waves  # noqa: E402

GARBLED = [None, [], [1.0, float("nan")], [1.0, float("inf")], [[1.0, 2.0]], ["a", "b"]]


def square(period, duty=0.5, delay=0.0, cycles=10, points=400, high=0.7):
    """Trapezoid clock, rising through high/2 at delay + k * period."""
    t = np.linspace(0, cycles * period, cycles * points + 1)
    edge = period / 50
    phase = np.mod(t - delay + edge / 2, period)
    y = np.where(phase < edge, phase / edge,
                 np.where(phase < duty * period, 1.0,
                          np.where(phase < duty * period + edge,
                                   1.0 - (phase - duty * period) / edge, 0.0)))
    return t, high * y


# ------------------------------------------------------------------------------
#  crossings
# ------------------------------------------------------------------------------

def test_crossings_interpolate_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert waves.crossings(t, y, 0.25, "rise") == pytest.approx([0.25])
    assert waves.crossings(t, y, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_of_a_clock():
    period = 1 / 3e9
    t, y = square(period, duty=0.3, delay=0.1 * period)
    rise = waves.crossings(t, y, 0.35)
    fall = waves.crossings(t, y, 0.35, edge="fall")
    assert rise[:3] == pytest.approx(period * np.array([0.1, 1.1, 2.1]), rel=1e-9)
    assert fall[:3] == pytest.approx(period * np.array([0.4, 1.4, 2.4]), rel=1e-9)


def test_crossings_sample_on_level_counts_once():
    t = np.arange(5.0)
    y = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert waves.crossings(t, y, 0.5, "rise") == pytest.approx([1.0])
    assert waves.crossings(t, y, 0.5, "fall") == pytest.approx([3.0])


def test_crossings_none_found_is_empty():
    assert waves.crossings([0, 1, 2], [0, 0.1, 0.2], 0.5).size == 0


@pytest.mark.parametrize("bad", GARBLED)
def test_crossings_garbled_y(bad):
    with pytest.raises(ValueError):
        waves.crossings([0.0, 1.0], bad, 0.5)


def test_crossings_bad_arguments():
    with pytest.raises(ValueError):
        waves.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        waves.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError):
        waves.crossings([0, 1], [0, 1], 0.5, edge="up")
    with pytest.raises(ValueError):
        waves.crossings([0, 1], [0, 1], None)
    with pytest.raises(ValueError):
        waves.crossings([0, 1], [0, 1], float("nan"))


# ------------------------------------------------------------------------------
#  frequency
# ------------------------------------------------------------------------------

def test_frequency_of_edges():
    edges = 0.1e-9 + np.arange(13) / 2.75e9
    assert waves.frequency(edges) == pytest.approx(2.75e9, rel=1e-12)


def test_frequency_of_uneven_edges_is_mean():
    assert waves.frequency([0.0, 1.0, 4.0]) == pytest.approx(0.5)


@pytest.mark.parametrize("bad", GARBLED + [[1.0], [2.0, 1.0], [1.0, 1.0]])
def test_frequency_garbled(bad):
    with pytest.raises(ValueError):
        waves.frequency(bad)


# ------------------------------------------------------------------------------
#  logic_at and mode_word
# ------------------------------------------------------------------------------

def test_mode_word_samples_bits_at_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    bit0 = np.array([0.7, 0.7, 0.0, 0.0, 0.7])
    bit1 = np.array([0.0, 0.0, 0.7, 0.7, 0.7])
    times = np.array([0.5, 2.5, 4.0])
    assert list(waves.logic_at(t, bit0, times, 0.7)) == [1, 0, 1]
    assert list(waves.mode_word(t, [bit0, bit1], times, 0.7)) == [1, 2, 3]
    assert list(waves.mode_word(t, [bit1, bit0], times, 0.7)) == [2, 1, 3]


def test_logic_threshold_is_half_vdd():
    t = np.array([0.0, 1.0])
    assert list(waves.logic_at(t, [0.36, 0.36], [0.5], 0.7)) == [1]
    assert list(waves.logic_at(t, [0.34, 0.34], [0.5], 0.7)) == [0]


def test_mode_word_garbled():
    t = [0.0, 1.0]
    with pytest.raises(ValueError):
        waves.mode_word(t, [], [0.5], 0.7)
    with pytest.raises(ValueError):
        waves.mode_word(t, [[0.0, 0.7]], [2.0], 0.7)
    with pytest.raises(ValueError):
        waves.mode_word(t, [[0.0, 0.7, 0.7]], [0.5], 0.7)
    with pytest.raises(ValueError):
        waves.logic_at(t, [0.0, float("nan")], [0.5], 0.7)
    with pytest.raises(ValueError):
        waves.logic_at(t, [0.0, 0.7], [0.5], None)


# ------------------------------------------------------------------------------
#  runt_excursion
# ------------------------------------------------------------------------------

def flop_output(edges, level, runts, vdd=0.7, points=2000):
    """Output held at level with a 4 ps triangle runt of given height after edges."""
    t = np.linspace(edges[0], edges[-1], points * (len(edges) - 1) + 1)
    y = np.full(t.size, level * vdd)
    for edge, height in zip(edges, runts):
        shape = np.clip(1 - np.abs(t - edge - 12e-12) / 2e-12, 0, None)
        y = y + (1 - 2 * level) * height * shape
    return t, y


def test_runt_of_low_output():
    edges = np.arange(6) * 200e-12
    t, y = flop_output(edges, 0, [0.0, 0.1, 0.42, 0.2, 0.0])
    assert waves.runt_excursion(t, y, edges, 0.7) == pytest.approx(0.42, abs=2e-3)


def test_runt_of_high_output_is_toward_ground():
    edges = np.arange(6) * 200e-12
    t, y = flop_output(edges, 1, [0.05, 0.3, 0.0, 0.0, 0.0])
    assert waves.runt_excursion(t, y, edges, 0.7) == pytest.approx(0.3, abs=2e-3)


def test_runt_picks_worst_in_either_order():
    edges = np.arange(4) * 200e-12
    for runts in ([0.1, 0.25, 0.0], [0.25, 0.1, 0.0]):
        t, y = flop_output(edges, 0, runts)
        assert waves.runt_excursion(t, y, edges, 0.7) == pytest.approx(0.25, abs=2e-3)


def test_runt_leaves_out_a_real_transition():
    edges = np.arange(5) * 200e-12
    t, y = flop_output(edges, 0, [0.0, 0.0, 0.05, 0.0])
    y = np.where(t > 230e-12, 0.7 - y, y)
    assert waves.runt_excursion(t, y, edges, 0.7) == pytest.approx(0.05, abs=2e-3)


def test_runt_needs_a_quiet_interval():
    edges = np.array([0.0, 200e-12])
    t = np.linspace(0, 200e-12, 201)
    with pytest.raises(ValueError):
        waves.runt_excursion(t, np.where(t > 20e-12, 0.7, 0.0), edges, 0.7)


@pytest.mark.parametrize("bad", GARBLED)
def test_runt_garbled(bad):
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        waves.runt_excursion(t, bad, [0.0, 0.5e-9], 0.7)
    with pytest.raises(ValueError):
        waves.runt_excursion(t, np.zeros(101), bad, 0.7)
    with pytest.raises(ValueError):
        waves.runt_excursion(t, np.zeros(101), [0.5e-9, 0.2e-9], 0.7)
    with pytest.raises(ValueError):
        waves.runt_excursion(t, np.zeros(101), [0.0, 0.5e-9], 0.0)


# ------------------------------------------------------------------------------
#  phases_deg
# ------------------------------------------------------------------------------

def test_phases_of_twelve_phase_clock():
    period = 1 / 3e9
    base = np.arange(20) * period
    lags = {f"p{k}": 30.0 * k for k in range(12)}
    edges = {name: base + lag / 360 * period for name, lag in lags.items()}
    phases = waves.phases_deg(edges, "p0")
    for name, lag in lags.items():
        assert phases[name] == pytest.approx(lag, abs=1e-6)


def test_phase_is_lag_not_lead():
    period = 1.0
    ref = np.arange(10.0)
    assert waves.phases_deg({"x": ref + 0.1}, ref)["x"] == pytest.approx(36.0)
    assert waves.phases_deg({"x": ref - 0.1}, ref)["x"] == pytest.approx(324.0)
    assert waves.phases_deg({"x": ref + 0.5 * period}, ref)["x"] == pytest.approx(180.0)


def test_phase_near_zero_averages_on_the_circle():
    # edges alternate 3.6 degrees after and before the reference
    ref = np.arange(11.0)
    offset = np.where(np.arange(10) % 2 == 0, 0.01, 0.99)
    phase = waves.phases_deg({"x": ref[:-1] + offset}, ref)["x"]
    assert min(phase, 360 - phase) < 1e-6


def test_phase_uses_local_period():
    # reference period grows from 1.0 to 1.09, signal at a quarter of each
    ref = np.concatenate(([0.0], np.cumsum(1.0 + 0.01 * np.arange(10))))
    signal = ref[:-1] + 0.25 * np.diff(ref)
    assert waves.phases_deg({"x": signal}, ref)["x"] == pytest.approx(90.0, abs=1e-9)


def test_phases_garbled():
    ref = np.arange(10.0)
    with pytest.raises(ValueError):
        waves.phases_deg({}, ref)
    with pytest.raises(ValueError):
        waves.phases_deg(None, ref)
    with pytest.raises(ValueError):
        waves.phases_deg({"x": ref}, "y")
    with pytest.raises(ValueError):
        waves.phases_deg({"x": ref}, [1.0])
    with pytest.raises(ValueError):
        waves.phases_deg({"x": [20.0, 21.0]}, ref)
    with pytest.raises(ValueError):
        waves.phases_deg({"x": [0.5, float("nan")]}, ref)
    with pytest.raises(ValueError):
        waves.phases_deg({"x": [0.5, 0.2]}, ref)


# ------------------------------------------------------------------------------
#  distinct_phases
# ------------------------------------------------------------------------------

def test_distinct_phases_counts_twelve():
    assert waves.distinct_phases(np.arange(12) * 30.0) == 12


def test_distinct_phases_merges_close_and_wraps():
    phases = [0.0, 5.0, 90.0, 95.0, 180.0, 357.0]
    assert waves.distinct_phases(phases) == 3
    assert waves.distinct_phases(phases, tolerance_deg=4.0) == 5
    assert waves.distinct_phases([1.0, 359.0]) == 1
    assert waves.distinct_phases({"a": 0.0, "b": 180.0}) == 2


def test_distinct_phases_mode_collapse():
    # a ring in a four-phase mode puts three outputs on every phase
    phases = np.tile([0.0, 90.0, 180.0, 270.0], 3) + np.linspace(0, 2, 12)
    assert waves.distinct_phases(phases) == 4


def test_distinct_phases_garbled():
    for bad in GARBLED:
        with pytest.raises(ValueError):
            waves.distinct_phases(bad)
    with pytest.raises(ValueError):
        waves.distinct_phases([0.0, 30.0], tolerance_deg=0.0)
    with pytest.raises(ValueError):
        waves.distinct_phases([0.0, 30.0], tolerance_deg=None)


# ------------------------------------------------------------------------------
#  spacing_error_deg and mode_step_deg
# ------------------------------------------------------------------------------

def test_spacing_of_ideal_ring():
    phases = np.arange(12) * 30.0
    assert waves.spacing_error_deg(phases) == pytest.approx(0.0, abs=1e-9)
    assert waves.mode_step_deg(phases) == pytest.approx(30.0)


def test_spacing_picks_worst_in_either_order():
    phases = np.arange(12) * 30.0
    first = phases.copy()
    first[3] += 2.0      # steps 32 and 28
    first[8] -= 5.0      # steps 25 and 35
    assert waves.spacing_error_deg(first) == pytest.approx(5.0)
    second = phases.copy()
    second[3] += 5.0
    second[8] -= 2.0
    assert waves.spacing_error_deg(second) == pytest.approx(5.0)


def test_spacing_counts_the_closing_step():
    phases = np.arange(12) * 30.0
    phases[11] = 326.0   # closing step 34 from the last back to the first
    phases[0] = 0.0
    assert waves.spacing_error_deg(phases) == pytest.approx(4.0)


def test_reversed_ring_is_far_from_spacing():
    phases = -np.arange(12) * 30.0 % 360
    assert waves.mode_step_deg(phases) == pytest.approx(-30.0)
    assert waves.spacing_error_deg(phases) == pytest.approx(60.0)


def test_mode_step_of_other_mode():
    phases = np.arange(12) * 90.0 % 360
    assert waves.mode_step_deg(phases) == pytest.approx(90.0)
    assert waves.spacing_error_deg(phases, step_deg=90.0) == pytest.approx(0.0, abs=1e-9)


def test_spacing_garbled():
    for bad in GARBLED + [[0.0]]:
        with pytest.raises(ValueError):
            waves.spacing_error_deg(bad)
        with pytest.raises(ValueError):
            waves.mode_step_deg(bad)
    with pytest.raises(ValueError):
        waves.spacing_error_deg([0.0, 30.0], step_deg=float("nan"))


# ------------------------------------------------------------------------------
#  phase_rms_deg and fundamental_deg
# ------------------------------------------------------------------------------

def test_phase_rms_of_shifted_ideal_ring_is_zero():
    phases = (np.arange(12) * 30.0 + 355.0) % 360
    assert waves.phase_rms_deg(phases) == pytest.approx(0.0, abs=1e-9)


def test_phase_rms_of_two_errors():
    phases = np.arange(12) * 30.0
    phases[2] += 3.0
    phases[7] -= 3.0     # mean offset stays zero
    assert waves.phase_rms_deg(phases) == pytest.approx(math.sqrt(18.0 / 12))


def test_phase_rms_garbled():
    for bad in GARBLED + [[0.0]]:
        with pytest.raises(ValueError):
            waves.phase_rms_deg(bad)
    with pytest.raises(ValueError):
        waves.phase_rms_deg([0.0, 30.0], step_deg=None)


def test_fundamental_ignores_harmonics_and_offset():
    hz = 3e9
    t = np.linspace(0, 4e-9, 8001)
    for lag in (0.0, 45.0, 200.0):
        angle = 2 * np.pi * hz * t - np.radians(lag)
        y = 0.25 + 0.2 * np.sin(angle) + 0.05 * np.sin(3 * angle + 1.0)
        assert waves.fundamental_deg(t, y, 0.5e-9, 3.9e-9, hz) == pytest.approx(lag, abs=1e-3)


def test_fundamental_matches_crossing_of_a_sine():
    hz = 2e9
    t = np.linspace(0, 5e-9, 20001)
    y = np.sin(2 * np.pi * hz * (t - 0.1e-9))
    lag = waves.fundamental_deg(t, y, 0.0, 5e-9, hz)
    assert lag == pytest.approx(360 * 0.1e-9 * hz, abs=1e-3)


def test_fundamental_garbled():
    t = np.linspace(0, 1e-9, 101)
    y = np.sin(2 * np.pi * 3e9 * t)
    with pytest.raises(ValueError):
        waves.fundamental_deg(t, y, 0.0, 0.2e-9, 3e9)      # less than a period
    with pytest.raises(ValueError):
        waves.fundamental_deg(t, y, 0.0, 2e-9, 3e9)        # past the waveform
    with pytest.raises(ValueError):
        waves.fundamental_deg(t, np.zeros(101), 0.0, 1e-9, 3e9)
    with pytest.raises(ValueError):
        waves.fundamental_deg(t, y[:50], 0.0, 1e-9, 3e9)
    with pytest.raises(ValueError):
        waves.fundamental_deg(t, y, 0.0, 1e-9, -3e9)


# ------------------------------------------------------------------------------
#  phase_errors, static_phase_error, lock_time
# ------------------------------------------------------------------------------

REF_PERIOD = 4e-9


def test_phase_errors_sign_and_size():
    ref = np.arange(20) * REF_PERIOD
    late = ref + 30e-12
    early = ref - 30e-12
    assert waves.phase_errors(ref, late) == pytest.approx(np.full(20, 30e-12))
    assert waves.phase_errors(ref, early) == pytest.approx(np.full(20, -30e-12))


def test_phase_errors_pair_nearest_within_half_period():
    ref = np.arange(5) * REF_PERIOD
    fb = np.array([-1.0e-9, 1.5e-9, 2 * REF_PERIOD + 0.2e-9, 4 * REF_PERIOD - 0.1e-9])
    times, errors = waves.phase_error_pairs(ref, fb)
    assert times == pytest.approx([0.0, 2 * REF_PERIOD, 4 * REF_PERIOD])
    assert errors == pytest.approx([-1.0e-9, 0.2e-9, -0.1e-9])


def test_phase_errors_edge_beyond_half_period_is_unpaired():
    ref = np.arange(3) * REF_PERIOD
    fb = np.array([2.1e-9, REF_PERIOD + 1.8e-9])
    times, errors = waves.phase_error_pairs(ref, fb)
    assert times == pytest.approx([REF_PERIOD])
    assert errors == pytest.approx([1.8e-9])


def test_phase_errors_garbled():
    ref = np.arange(5) * REF_PERIOD
    for bad in GARBLED:
        with pytest.raises(ValueError):
            waves.phase_errors(ref, bad)
        with pytest.raises(ValueError):
            waves.phase_errors(bad, ref)
    with pytest.raises(ValueError):
        waves.phase_errors(ref, [100e-9])
    with pytest.raises(ValueError):
        waves.phase_errors([0.0], [0.0])


def test_static_phase_error_uses_last_cycles():
    errors = np.concatenate((np.full(30, 400e-12), np.full(16, -12e-12)))
    assert waves.static_phase_error(errors) == pytest.approx(-12e-12)
    assert waves.static_phase_error(errors, cycles=17) == pytest.approx(
        (16 * -12e-12 + 400e-12) / 17)


def test_static_phase_error_garbled():
    for bad in GARBLED:
        with pytest.raises(ValueError):
            waves.static_phase_error(bad)
    with pytest.raises(ValueError):
        waves.static_phase_error(np.zeros(15))


def test_lock_time_is_start_of_final_run():
    times = np.arange(60) * REF_PERIOD
    errors = np.full(60, 10e-12)
    errors[:20] = 300e-12
    errors[30] = -60e-12
    assert waves.lock_time(times, errors) == pytest.approx(31 * REF_PERIOD)
    errors[30] = 0.0
    assert waves.lock_time(times, errors) == pytest.approx(20 * REF_PERIOD)


def test_lock_time_needs_a_long_enough_run():
    times = np.arange(40) * REF_PERIOD
    errors = np.zeros(40)
    errors[24] = 51e-12
    with pytest.raises(ValueError):
        waves.lock_time(times, errors)
    errors[24] = -51e-12
    with pytest.raises(ValueError):
        waves.lock_time(times, errors)
    errors[24] = 49e-12
    assert waves.lock_time(times, errors) == pytest.approx(0.0)


def test_lock_time_garbled():
    with pytest.raises(ValueError):
        waves.lock_time(np.arange(20.0), np.zeros(19))
    with pytest.raises(ValueError):
        waves.lock_time(None, np.zeros(19))
    with pytest.raises(ValueError):
        waves.lock_time(np.arange(20.0), [float("nan")] * 20)


# ------------------------------------------------------------------------------
#  locked
# ------------------------------------------------------------------------------

def loop(n=12, cycles=40, vco_ratio=1.0, error=10e-12):
    ref = np.arange(cycles + 1) * REF_PERIOD
    vco = np.arange(n * cycles + 1) * REF_PERIOD / n / vco_ratio + error
    fb = vco[::n]
    return ref, vco, fb


def test_locked_when_phase_and_frequency_hold():
    ref, vco, fb = loop()
    errors = waves.phase_errors(ref, fb)
    assert errors[-1] == pytest.approx(10e-12)
    assert waves.locked(errors, ref, vco, 3e9)
    assert waves.locked(errors, ref, fb, 250e6)


def test_not_locked_on_frequency():
    ref, vco, fb = loop(vco_ratio=1.0015)
    errors = np.zeros(40)
    assert not waves.locked(errors, ref, vco, 3e9)
    ref, vco, fb = loop(vco_ratio=0.9985)
    assert not waves.locked(errors, ref, vco, 3e9)
    ref, vco, fb = loop(vco_ratio=1.0005)
    assert waves.locked(errors, ref, vco, 3e9)
    assert not waves.locked(errors, ref, vco, 6e9)


def test_not_locked_on_phase_either_sign():
    ref, vco, fb = loop()
    errors = np.zeros(40)
    errors[-16] = 51e-12
    assert not waves.locked(errors, ref, vco, 3e9)
    errors[-16] = -51e-12
    assert not waves.locked(errors, ref, vco, 3e9)
    errors[-16] = 0.0
    errors[-17] = 500e-12
    assert waves.locked(errors, ref, vco, 3e9)
    assert not waves.locked(errors[-15:], ref, vco, 3e9)


def test_locked_garbled():
    ref, vco, fb = loop()
    errors = np.zeros(40)
    with pytest.raises(ValueError):
        waves.locked(None, ref, vco, 3e9)
    with pytest.raises(ValueError):
        waves.locked(errors, ref, [], 3e9)
    with pytest.raises(ValueError):
        waves.locked(errors, ref, vco, None)
    with pytest.raises(ValueError):
        waves.locked(errors, ref, vco, -3e9)
    with pytest.raises(ValueError):
        waves.locked(errors, ref[::-1], vco, 3e9)


# ------------------------------------------------------------------------------
#  power
# ------------------------------------------------------------------------------

def test_power_of_supply_source():
    # 0.7 V source delivering 1 mA: ngspice reports i(vdd) = -1 mA
    t = np.linspace(0, 1e-9, 11)
    i = np.full(11, -1e-3)
    assert waves.power(t, i, 0.7, 0.0, 1e-9) == pytest.approx(0.7e-3)
    assert waves.power(t, i, np.full(11, 0.7), 0.0, 1e-9) == pytest.approx(0.7e-3)
    with pytest.raises(ValueError):
        waves.power(t, -i, 0.7, 0.0, 1e-9)


def test_power_integrates_over_window_only():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    i = -np.array([0.0, 0.0, 2.0, 2.0, 0.0])
    # ramp 0..2 A over [1, 2] then 2 A over [2, 3]: 1 + 2 J in 2 s
    assert waves.power(t, i, 1.0, 1.0, 3.0) == pytest.approx(1.5)
    # ends interpolated: 1 A to 2 A over [1.5, 2], then 2 A over [2, 2.5]
    assert waves.power(t, i, 1.0, 1.5, 2.5) == pytest.approx(0.5 * 1.5 + 0.5 * 2.0)


def test_power_of_sine_current_is_mean():
    t = np.linspace(0, 1e-9, 2001)
    i = -(1e-3 + 0.5e-3 * np.sin(2 * np.pi * 5e9 * t))
    assert waves.power(t, i, 0.7, 0.0, 1e-9) == pytest.approx(0.7e-3, rel=1e-6)


def test_power_garbled():
    t = np.linspace(0, 1e-9, 11)
    i = np.full(11, -1e-3)
    with pytest.raises(ValueError):
        waves.power(t, i[:-1], 0.7, 0.0, 1e-9)
    with pytest.raises(ValueError):
        waves.power(t, i, np.full(10, 0.7), 0.0, 1e-9)
    with pytest.raises(ValueError):
        waves.power(t, i, 0.7, 0.5e-9, 0.5e-9)
    with pytest.raises(ValueError):
        waves.power(t, i, 0.7, 0.0, 2e-9)
    with pytest.raises(ValueError):
        waves.power(t, i, None, 0.0, 1e-9)
    for bad in GARBLED:
        with pytest.raises(ValueError):
            waves.power(t, bad, 0.7, 0.0, 1e-9)
    assert math.isfinite(waves.power(t, i, 0.7, 0.1e-9, 0.9e-9))


# ------------------------------------------------------------------------------
#  cycle_lags_deg and settled_from
# ------------------------------------------------------------------------------

def test_cycle_lags_use_each_cycle_length():
    reference = [0.0, 1.0, 3.0, 4.0]
    edges = [0.25, 1.5, 3.75]
    assert waves.cycle_lags_deg(reference, edges) == pytest.approx([90.0, 90.0, 270.0])


def test_cycle_lags_missing_edge_is_inf():
    lags = waves.cycle_lags_deg([0.0, 1.0, 2.0, 3.0], [0.5, 2.25])
    assert lags[0] == pytest.approx(180.0)
    assert math.isinf(lags[1])
    assert lags[2] == pytest.approx(90.0)


def test_cycle_lags_take_first_edge_in_cycle():
    assert waves.cycle_lags_deg([0.0, 1.0], [0.1, 0.6]) == pytest.approx([36.0])
    assert waves.cycle_lags_deg([0.0, 1.0], [0.6, 0.9]) == pytest.approx([216.0])


@pytest.mark.parametrize("reference, edges", [(None, [0.5]), ([0.0], [0.5]), ([0.0, 1.0], []),
                                               ([1.0, 0.0], [0.5]), ([0.0, float("nan")], [0.5])])
def test_cycle_lags_garbled(reference, edges):
    with pytest.raises(ValueError):
        waves.cycle_lags_deg(reference, edges)


def test_settled_from_is_start_of_final_run():
    assert waves.settled_from([False, True, False, True, True, True], 3) == 3
    assert waves.settled_from([True, True, True], 3) == 0
    assert waves.settled_from([True, False, False, True], 1) == 3


def test_settled_from_needs_final_run():
    with pytest.raises(ValueError):
        waves.settled_from([True, True, True, False])
    with pytest.raises(ValueError):
        waves.settled_from([False, True, True], 3)


@pytest.mark.parametrize("good", [None, [], [1, 0, 1], [[True, False]]])
def test_settled_from_garbled(good):
    with pytest.raises(ValueError):
        waves.settled_from(good)
