# ==============================================================================
#  test_trim.py  trim unit against its single-cycle reference
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim"
BUILD = ROOT / "build" / "trim"


def test_trim_matches_reference():
    # A missing simulator fails the test rather than skipping it
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "trim_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(CASES / "trim_tb.sv"),
                    str(CASES / "ctrl_trim_reference.sv"), str(ROOT / "rtl" / "ctrl_trim.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)

    summary = re.search(r"^trim vectors=(\d+) mismatches=(\d+) latency_old=(\d+) latency_new=(\d+)$",
                        run.stdout, re.MULTILINE)
    assert summary, run.stdout[-2000:]
    vectors, mismatches, latency_old, latency_new = map(int, summary.groups())
    assert vectors >= 20000
    assert mismatches == 0, run.stdout[-2000:]
    assert latency_new <= latency_old + 6
    assert "PASS" in run.stdout.splitlines()
