# ==============================================================================
#  test_linear_loop.py  known answers for the linear loop model
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import linear_loop  # noqa: E402

ICP = 40e-6
C1 = 90e-12
KVCO = 24e9
N = 12
FREF = 250e6
IDEAL = dict(c2=0.0, ldo_pole_hz=None, delay_s=0.0, sampling=False)


def r1_for(damping, icp=ICP, c1=C1, kvco=KVCO, n=N):
    return 2 * damping / math.sqrt(icp * kvco * c1 / n)


def ideal_bandwidth(icp, r1, c1=C1, kvco=KVCO, n=N):
    # -3 dB point of the type-II second-order loop
    wn = math.sqrt(icp * kvco / (n * c1))
    zeta = 0.5 * r1 * math.sqrt(icp * kvco * c1 / n)
    a = 1 + 2 * zeta ** 2
    return wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)


# ------------------------------------------------------------------------------
#  Ideal second-order loop
# ------------------------------------------------------------------------------

def test_damping_one_peaks_1p25_db():
    r1 = r1_for(1.0)
    assert linear_loop.damping(ICP, r1, C1, KVCO, N) == pytest.approx(1.0)
    result = linear_loop.closed_loop(ICP, r1, C1, kvco_hz_per_v=KVCO, n=N, fref=FREF, **IDEAL)
    assert result["peaking_db"] == pytest.approx(1.25, abs=0.01)
    assert result["bw_hz"] == pytest.approx(ideal_bandwidth(ICP, r1), rel=1e-4)
    assert result["stable"]


def test_lighter_damping_peaks_more():
    peaks = [linear_loop.closed_loop(ICP, r1_for(z), C1, kvco_hz_per_v=KVCO, n=N, fref=FREF,
                                     **IDEAL)["peaking_db"] for z in (0.7, 1.0, 2.0)]
    assert peaks[0] == pytest.approx(2.1, abs=0.1)
    assert peaks[0] > peaks[1] > peaks[2] > 0


def test_bandwidth_follows_icp():
    r1 = r1_for(1.0)
    for factor in (0.5, 2.0, 4.0):
        result = linear_loop.closed_loop(ICP * factor, r1, C1, kvco_hz_per_v=KVCO, n=N,
                                         fref=FREF, **IDEAL)
        assert result["bw_hz"] == pytest.approx(ideal_bandwidth(ICP * factor, r1), rel=1e-4)


def test_heavy_damping_bandwidth_is_proportional():
    # With damping well above 1 the loop is first order at Icp R1 Kvco / N.
    r1 = r1_for(8.0)
    low = linear_loop.closed_loop(ICP, r1, C1, kvco_hz_per_v=KVCO, n=N, fref=FREF, **IDEAL)
    high = linear_loop.closed_loop(4 * ICP, r1, C1, kvco_hz_per_v=KVCO, n=N, fref=FREF, **IDEAL)
    assert high["bw_hz"] / low["bw_hz"] == pytest.approx(4.0, rel=0.03)
    assert low["crossover_hz"] == pytest.approx(ICP * r1 * KVCO / N / (2 * math.pi), rel=0.01)


def test_bandwidth_falls_with_n():
    r1 = r1_for(1.0)
    n8 = linear_loop.closed_loop(ICP, r1, C1, kvco_hz_per_v=KVCO, n=8, fref=FREF, **IDEAL)
    n13 = linear_loop.closed_loop(ICP, r1, C1, kvco_hz_per_v=KVCO, n=13, fref=FREF, **IDEAL)
    assert n8["bw_hz"] > n13["bw_hz"]


# ------------------------------------------------------------------------------
#  Extra poles and delay
# ------------------------------------------------------------------------------

def test_delay_takes_its_phase_from_the_margin():
    r1 = r1_for(1.0)
    ideal = linear_loop.closed_loop(ICP, r1, C1, kvco_hz_per_v=KVCO, n=N, fref=FREF, **IDEAL)
    delayed = linear_loop.closed_loop(ICP, r1, C1, 0.0, KVCO, N, FREF, ldo_pole_hz=None,
                                      delay_s=1e-9, sampling=False)
    sampled = linear_loop.closed_loop(ICP, r1, C1, 0.0, KVCO, N, FREF, ldo_pole_hz=None,
                                      delay_s=0.0, sampling=True)
    fc = ideal["crossover_hz"]
    assert delayed["crossover_hz"] == pytest.approx(fc, rel=1e-6)
    assert ideal["phase_margin_deg"] - delayed["phase_margin_deg"] == pytest.approx(
        360 * fc * 1e-9, rel=1e-4)
    assert ideal["phase_margin_deg"] - sampled["phase_margin_deg"] == pytest.approx(
        360 * fc * 0.5 / FREF, rel=1e-4)
    assert delayed["peaking_db"] > ideal["peaking_db"]


def test_c2_best_margin():
    # With C2 = C1 / 40 the margin peaks at atan((b - 1) / (2 sqrt b)), b = 41,
    # at a crossover of sqrt(b) / (2 pi R1 C1).
    b = 41.0
    r1 = 1e3
    fc = math.sqrt(b) / (2 * math.pi * r1 * C1)
    unit = abs(linear_loop.loop_gain(fc, ICP, r1, C1, C1 / 40, 1.0, N, FREF,
                                     ldo_pole_hz=None, delay_s=0.0, sampling=False))
    result = linear_loop.closed_loop(ICP, r1, C1, C1 / 40, 1.0 / unit, N, FREF,
                                     ldo_pole_hz=None, delay_s=0.0, sampling=False)
    assert result["crossover_hz"] == pytest.approx(fc, rel=1e-6)
    assert result["phase_margin_deg"] == pytest.approx(
        math.degrees(math.atan((b - 1) / (2 * math.sqrt(b)))), abs=0.01)


def test_ldo_pole_lags_by_its_angle():
    r1 = r1_for(1.0)
    freq = 5e6
    bare = linear_loop.loop_gain(freq, ICP, r1, C1, 0.0, KVCO, N, FREF, ldo_pole_hz=None,
                                 delay_s=0.0, sampling=False)
    slow = linear_loop.loop_gain(freq, ICP, r1, C1, 0.0, KVCO, N, FREF, ldo_pole_hz=5e6,
                                 delay_s=0.0, sampling=False)
    assert abs(slow) / abs(bare) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert np.angle(bare / slow, deg=True) == pytest.approx(45.0, abs=1e-6)


def test_too_much_delay_is_unstable():
    r1 = r1_for(1.0)
    result = linear_loop.closed_loop(ICP, r1, C1, 0.0, KVCO, N, FREF, ldo_pole_hz=None,
                                     delay_s=40e-9, sampling=False)
    assert not result["stable"]
    assert result["phase_margin_deg"] < 0


# ------------------------------------------------------------------------------
#  Garbled input
# ------------------------------------------------------------------------------

GOOD = dict(icp=ICP, r1=1e3, c1=C1, c2=C1 / 40, kvco_hz_per_v=KVCO, n=N, fref=FREF)


@pytest.mark.parametrize("name, value", [
    ("icp", -40e-6), ("icp", 0.0), ("icp", float("nan")), ("icp", None), ("icp", "forty"),
    ("r1", 0.0), ("c1", -1e-12), ("c2", -1e-12), ("c2", float("inf")),
    ("kvco_hz_per_v", float("nan")), ("n", 0), ("fref", float("inf")),
    ("ldo_pole_hz", -300e6), ("delay_s", -1e-12), ("delay_s", float("nan")),
])
def test_garbled_input_raises(name, value):
    arguments = dict(GOOD, ldo_pole_hz=300e6, delay_s=200e-12)
    arguments[name] = value
    with pytest.raises(ValueError):
        linear_loop.closed_loop(**arguments)
    with pytest.raises(ValueError):
        linear_loop.loop_gain(1e6, **arguments)


@pytest.mark.parametrize("freq", [0.0, -1e6, float("nan"), []])
def test_garbled_frequency_raises(freq):
    with pytest.raises(ValueError):
        linear_loop.loop_gain(freq, **GOOD)
