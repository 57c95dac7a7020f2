# ==============================================================================
#  test_power.py  power-split copy of the core and the cycle mean
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import power  # noqa: E402


def element_lines(text):
    return [line.split() for line in text.splitlines()
            if line and not line.startswith(("*", ".", "+"))]


# ------------------------------------------------------------------------------
#  Split copy
# ------------------------------------------------------------------------------

def test_split_leaves_no_block_on_the_shared_supply():
    text, sources = power.split_core()
    for words in element_lines(text):
        if words[0].lower().startswith("vs_"):
            assert words[1] in ("vdd", "vreg") and words[3] == "0"
            continue
        assert "vdd" not in words[1:]
        if words[0].lower() in power.VREG_USERS:
            assert "vreg" not in words[1:]


def test_split_feeds_every_instance_once():
    text, sources = power.split_core()
    instances = [w[0].lower() for w in element_lines(text) if w[0][0] in "xX"]
    assert {owner for pin, owner in sources if pin == "vdd" and owner.startswith("x")} == \
        {name for name in instances if name != "xring"}
    assert {owner for pin, owner in sources if pin == "vreg"} == set(power.VREG_USERS)
    assert len(set(sources.values())) == len(sources)


def test_split_keeps_the_core_ports():
    text, _ = power.split_core()
    core = (ROOT / "spice" / "guilloche_core.sp").read_text()
    assert "guilloche_core_split" not in core
    _, ports = power.spice.subckt_lines(ROOT / "spice" / "guilloche_core.sp")
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == ports


def test_rows_count_every_pin_once():
    _, sources = power.split_core()
    counted = [(power.row_pin(key), owner) for key, _, owners in power.ROWS for owner in owners]
    assert sorted(counted + [("vdd", "xldo")]) == sorted(sources)


# ------------------------------------------------------------------------------
#  Mean over a window
# ------------------------------------------------------------------------------

def test_mean_current_of_a_sine_over_whole_periods():
    t = np.linspace(0, 10e-9, 20001)
    current = 1e-4 + 5e-5 * np.sin(2 * np.pi * 1e9 * t)
    assert power.mean_current(t, current, 1.1e-9, 8.1e-9) == pytest.approx(1e-4, rel=1e-6)


def test_mean_current_interpolates_the_window_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, 1.0, 2.0, 3.0])
    assert power.mean_current(t, current, 0.5, 2.5) == pytest.approx(1.5)
