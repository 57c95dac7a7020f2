# ==============================================================================
#  test_logic_cases.py  case list reader of the logic bench
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def write(tmp_path, text):
    path = tmp_path / "cases.txt"
    path.write_text(text)
    return path


def test_shipped_cases_parse():
    cases = logic.read_cases(logic.CASES / "cases.txt")
    names = [case["name"] for case in cases]
    assert "cold_n12_tt" in names and "dr19_flip_tt" in names
    assert all(8 <= case["n"] <= 13 and case["fit"].is_file() for case in cases)


def test_arguments_and_comments(tmp_path):
    path = write(tmp_path, "# header\n\ncold_a  8  fit_tt.txt  +cold +x=1  # note\n")
    (case,) = logic.read_cases(path)
    assert case["name"] == "cold_a" and case["n"] == 8
    assert case["args"] == ["+cold", "+x=1"]


@pytest.mark.parametrize("text", [
    "",
    "cold_a 7 fit_tt.txt +cold\n",
    "cold_a 14 fit_tt.txt +cold\n",
    "cold_a 12 fit_missing.txt +cold\n",
    "cold_a 12\n",
    "cold_a 12 fit_tt.txt\ncold_a 8 fit_tt.txt\n",
])
def test_bad_lists_fail(tmp_path, text):
    with pytest.raises(logic.BenchError):
        logic.read_cases(write(tmp_path, text))
