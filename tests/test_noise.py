# ==============================================================================
#  test_noise.py  known answers for the phase noise budget
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import noise  # noqa: E402

F0 = 3e9


# ------------------------------------------------------------------------------
#  Integration
# ------------------------------------------------------------------------------

def test_white_frequency_noise_integrates_to_closed_form():
    # S_phi = A / f^2 integrates to A (1/f1 - 1/f2)
    a, low, high = 1e-3, 100e3, 125e6
    offsets = noise.grid(low, high, per_decade=2000)
    expected = math.sqrt(a * (1 / low - 1 / high)) / (2 * math.pi * F0)
    assert noise.jitter_s(offsets, a / offsets ** 2, F0) == pytest.approx(expected, rel=1e-4)


def test_flat_phase_noise_integrates_to_closed_form():
    level, low, high = 1e-14, 100e3, 125e6
    offsets = noise.grid(low, high)
    expected = math.sqrt(level * (high - low)) / (2 * math.pi * F0)
    assert noise.jitter_s(offsets, np.full(offsets.size, level), F0) == pytest.approx(expected)


def test_ring_noise_matches_leeson_free_running_form():
    # one stage with h = 1 ps/fC and 1e-24 A^2/Hz white: S_phi = w0^2 h^2 S / w^2
    h, density = 1e-12 / 1e-15, 1e-24
    white, flicker = noise.cyclostationary(np.full(16, h), np.full(16, density), np.zeros(16))
    assert flicker == 0
    value = noise.ring_phase_noise(np.array([1e6]), F0, white, flicker)[0]
    assert value == pytest.approx((2 * math.pi * F0 * h) ** 2 * density / (2 * math.pi * 1e6) ** 2)


# ------------------------------------------------------------------------------
#  Cyclostationary terms
# ------------------------------------------------------------------------------

def test_flicker_folds_only_the_mean_of_h():
    phase = np.arange(64) / 64
    h = np.sin(2 * np.pi * phase)
    white, flicker = noise.cyclostationary(h, np.ones(64), np.ones(64))
    assert white == pytest.approx(0.5)
    assert flicker == pytest.approx(0.0, abs=1e-20)


def test_gated_noise_weights_by_its_own_phases():
    h = np.concatenate([np.ones(8), -np.ones(8)])
    gate = np.concatenate([np.ones(8), np.zeros(8)])
    white, flicker = noise.cyclostationary(h, gate, gate)
    assert white == pytest.approx(0.5)
    assert flicker == pytest.approx(0.25)


# ------------------------------------------------------------------------------
#  Loop shaping
# ------------------------------------------------------------------------------

LOOP = dict(icp=40e-6, r1=1000.0, c1=90e-12, c2=2.25e-12, kvco_hz_per_v=24e9, n=12,
            fref=250e6)


def test_shaping_passes_oscillator_noise_above_and_input_noise_below_the_band():
    offsets = np.array([1e4, 1e9])
    at_vco, at_input = noise.shaping(offsets, LOOP)
    assert at_vco[0] < 1e-3 and at_vco[1] == pytest.approx(1, rel=0.02)
    assert at_input[0] == pytest.approx(144, rel=1e-3) and at_input[1] < 1e-2


def test_missing_or_bad_inputs_raise():
    with pytest.raises(ValueError):
        noise.jitter_s([1, 2], [1, float("nan")], F0)
    with pytest.raises(ValueError):
        noise.grid(0, 1e6)
    with pytest.raises(ValueError):
        noise.resample([1e3, 1e6], [1, 1], [1e2])
    with pytest.raises(ValueError):
        noise.pump_phase_noise([1e6], 40e-6, [1e-24], 0)
