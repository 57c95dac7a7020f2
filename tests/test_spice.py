# ==============================================================================
#  test_spice.py  ngspice runner and raw reader on small decks
# ==============================================================================

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import spice  # noqa: E402


def test_ngspice_on_path():
    # the runner tests below fail without ngspice, never skip
    assert shutil.which("ngspice") is not None


DIVIDER = """resistor divider
V1 in 0 1.2
R1 in out {1k*rscale}
R2 out 0 {3k*rscale}
.param rscale=1.0
.op
.end
"""

RC = """rc step
V1 in 0 PULSE(0 1 0 1p 1p 1 2)
R1 in out {1k*rscale}
C1 out 0 {1n*cscale}
.param rscale=1.0 cscale=1.0
.options method=trap
.tran 10n 3u 0 10n
.control
run
meas tran vtau find v(out) at=1u
.endc
.end
"""


# ------------------------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------------------------

def test_divider_operating_point(tmp_path):
    result = spice.run(DIVIDER, tmp_path, "divider")
    plot = result.plot("v(out)")
    assert plot["v(out)"][0] == pytest.approx(0.9, rel=1e-9)
    assert plot["v(in)"][0] == pytest.approx(1.2, rel=1e-9)
    assert plot["i(v1)"][0] == pytest.approx(-0.3e-3, rel=1e-9)


def test_divider_scales_both_resistors(tmp_path):
    deck = DIVIDER.replace("{3k*rscale}", "{1k*rscale}")
    result = spice.run(deck, tmp_path, "divider")
    assert result.plot("v(out)")["v(out)"][0] == pytest.approx(0.6, rel=1e-9)


def test_rc_transient(tmp_path):
    result = spice.run(RC, tmp_path, "rc", stop=3e-6)
    t, v = result["time"], result["v(out)"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(3e-6)
    assert np.all(np.diff(t) >= 0)
    tau = 1e-6
    for when in (0.5e-6, 1e-6, 2e-6):
        expected = 1 - math.exp(-when / tau)
        assert np.interp(when, t, v) == pytest.approx(expected, abs=2e-3)
    assert result.measure("vtau") == pytest.approx(1 - math.exp(-1), abs=2e-3)


def test_raw_reader_holds_each_plot(tmp_path):
    deck = RC.replace(".tran", ".op\n.tran")
    result = spice.run(deck, tmp_path, "rc", stop=3e-6)
    assert len(result.plots) == 2
    assert "time" not in result.plots[0]
    assert result.plots[0]["v(out)"][0] == pytest.approx(0.0, abs=1e-12)
    assert result["v(out)"][-1] == pytest.approx(1 - math.exp(-3), abs=2e-3)


# ------------------------------------------------------------------------------
#  Failures must raise
# ------------------------------------------------------------------------------

def test_unknown_subcircuit_raises(tmp_path):
    deck = DIVIDER.replace(".op", "X1 in out missing_cell\n.op")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


def test_bad_value_raises(tmp_path):
    deck = DIVIDER.replace("{3k*rscale}", "{3k*nosuchparam}")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


def test_short_run_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="stopped at"):
        spice.run(RC, tmp_path, "short", stop=5e-6)


def test_transient_without_plot_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DIVIDER, tmp_path, "divider", stop=1e-6)


def test_missing_measure_raises(tmp_path):
    result = spice.run(RC, tmp_path, "rc", stop=3e-6)
    with pytest.raises(spice.SimulationError):
        result.measure("vnothere")


def test_failed_measure_raises(tmp_path):
    deck = RC.replace("find v(out) at=1u", "when v(out)=2")
    with pytest.raises(spice.SimulationError, match="measure"):
        spice.run(deck, tmp_path, "rc", stop=3e-6)


def test_measure_card_under_raw_file_raises(tmp_path):
    # ngspice -b -r skips .meas cards, so a deck that relies on one must fail
    deck = RC.replace(".control\nrun\nmeas tran vtau find v(out) at=1u\n.endc\n",
                      ".meas tran vtau find v(out) at=1u\n")
    assert ".meas tran" in deck
    with pytest.raises(spice.SimulationError, match="measure"):
        spice.run(deck, tmp_path, "rc", stop=3e-6)


def cut_raw(tmp_path, length):
    spice.run(RC, tmp_path, "rc", stop=3e-6)
    raw = tmp_path / "rc.raw"
    raw.write_bytes(raw.read_bytes()[:-length])
    return raw


def test_cut_raw_file_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_raw(cut_raw(tmp_path, 96))


def test_raw_file_cut_mid_value_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_raw(cut_raw(tmp_path, 100))


# ------------------------------------------------------------------------------
#  Subcircuit lines
# ------------------------------------------------------------------------------

def test_subckt_lines_joins_and_drops(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text("* a cell\n.subckt cell a b vdd vss\n* comment\nR1 a b\n+ 1k\n"
                    "xinv a b vdd vss inv\n.ends cell\n")
    body, ports = spice.subckt_lines(path)
    assert ports == ["a", "b", "vdd", "vss"]
    assert body == ["R1 a b  1k", "xinv a b vdd vss inv"]


def test_subckt_lines_without_subckt_raises(tmp_path):
    path = tmp_path / "none.sp"
    path.write_text("R1 a b 1k\n")
    with pytest.raises(spice.SimulationError):
        spice.subckt_lines(path)


# ------------------------------------------------------------------------------
#  Mismatch on chosen groups
# ------------------------------------------------------------------------------

DRAWN = """* deck
Ntop a b c c pmos_lvt nfin=2 delvtrand={agauss(0,vtsigma,1)}
.subckt cell a b vss
* Nx a b vss vss nmos_lvt delvtrand={agauss(0,vtsigma,1)}
Nra a b vss vss nmos_lvt delvtrand={agauss(0,vtsigma,1)}
Nin a b vss vss nmos_lvt delvtrand={agauss(0,vtsigma,1)}
R1 a b {1k*rscale}
.ends cell
.subckt other a vss
Nra a a vss vss nmos_lvt delvtrand={agauss(0,vtsigma,1)}
.ends other
"""


def drawn(text):
    return [line.split()[0] for line in text.splitlines()
            if "agauss(0,vtsigma,1)}" in line and not line.startswith("*")]


def test_mismatch_only_keeps_cell_and_prefix():
    text = spice.mismatch_only(DRAWN, ["cell:Nr", "top"])
    assert drawn(text) == ["Ntop", "Nra"]
    assert text.count("agauss(0,vtsigma,1)*0}") == 2
    assert "* Nx a b vss vss nmos_lvt delvtrand={agauss(0,vtsigma,1)}" in text


def test_mismatch_only_whole_cell_and_none():
    assert drawn(spice.mismatch_only(DRAWN, ["cell"])) == ["Nra", "Nin"]
    assert drawn(spice.mismatch_only(DRAWN, [])) == []
    assert spice.mismatch_only(DRAWN, ["cell", "other", "top"]) == DRAWN


def test_mismatch_only_keeps_every_draw():
    # each device keeps its draw, so the order of the random numbers holds
    text = spice.mismatch_only(DRAWN, ["other"])
    assert text.count("agauss(0,vtsigma,1)") == DRAWN.count("agauss(0,vtsigma,1)")


def test_mismatch_only_garbled_group():
    with pytest.raises(ValueError):
        spice.mismatch_only(DRAWN, [":Nr"])


# ------------------------------------------------------------------------------
#  Failed runs
# ------------------------------------------------------------------------------

def test_failed_run_keeps_exit_code_and_whole_log(tmp_path):
    deck = DIVIDER.replace(".op", ".include nokit_missing.sp\n.op")
    with pytest.raises(spice.SimulationError) as caught:
        spice.run(deck, tmp_path, "missing")
    assert caught.value.returncode != 0
    assert "nokit_missing.sp" in caught.value.log
    assert not spice.stalled(caught.value)


def test_stalled_reads_the_whole_log():
    banner = "\n".join(f"closing banner line {k}" for k in range(40))
    log = "doAnalyses: TRAN:  Timestep too small; time = 7.04e-10\n" + banner
    error = spice.SimulationError(f"run.sp: ngspice exit 1\n{spice.tail(log)}", log, 1)
    assert "too small" not in str(error).lower()
    assert spice.stalled(error)
    assert not spice.stalled(spice.SimulationError("run.sp: stopped at 1e-9 s of 2e-9 s"))
    assert not spice.stalled(ValueError("timestep too small"))
