#!/usr/bin/env python3
# ==============================================================================
#  logic.py  control logic bench around the core model
# ==============================================================================

import argparse
import os
import re
import resource
import shlex
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
RTL = ROOT / "rtl"
MODEL = ROOT / "model"
TESTBENCH = ROOT / "benches" / "logic_tb.sv"
TOP = "guilloche_ctrl"
JOBS = 2

# Icarus reports every always_comb that reads a part of a vector this way
QUIET = re.compile(r"sorry: constant selects in always_\* processes")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

def sources():
    rtl = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in rtl):
        raise BenchError(f"{RTL} holds no {TOP}.sv")
    package = MODEL / "guilloche_fit.sv"
    if not package.is_file():
        raise BenchError(f"missing {package}")
    models = [package] + sorted(p for p in MODEL.glob("*.sv") if p != package)
    return rtl, models


def read_cases(path):
    """Case lines: name, N at reset, fit file, testbench arguments."""
    cases = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = shlex.split(line)
        if len(fields) < 3:
            raise BenchError(f"{path} line {number}: needs a name, N and a fit file")
        name, n, fit = fields[0], int(fields[1]), CASES / fields[2]
        if not 8 <= n <= 13:
            raise BenchError(f"{path} line {number}: N = {n} is outside 8 to 13")
        if not fit.is_file():
            raise BenchError(f"{path} line {number}: missing {fit}")
        cases.append(dict(name=name, n=n, fit=fit, args=fields[3:]))
    if not cases:
        raise BenchError(f"{path} lists no cases")
    names = [case["name"] for case in cases]
    if len(set(names)) != len(names):
        raise BenchError(f"{path} repeats a case name")
    return cases


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    text = "\n".join(line for line in (result.stdout + result.stderr).splitlines()
                     if not QUIET.search(line))
    return result.returncode, text


def compile_tb(folder, n, rtl, models, top="logic_tb"):
    image = folder / f"{top}_n{n}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
    if top == "logic_tb":
        command.append(f"-Plogic_tb.N_START={n}")
    command += [str(p) for p in models + rtl] + [str(TESTBENCH)]
    code, text = run(command, folder)
    if code != 0 or not image.is_file():
        raise BenchError(f"iverilog failed for N = {n}:\n{text}")
    return image


def simulate(case, image, folder):
    command = ["vvp", "-n", str(image), f"+case={case['name']}", f"+fit={case['fit']}"]
    code, text = run(command + case["args"], folder)
    (folder / f"{case['name']}.log").write_text(text + "\n")
    found = re.search(rf"^result: {re.escape(case['name'])} failures (\d+)$", text, re.M)
    if code != 0 or not found:
        raise BenchError(f"simulation of {case['name']} did not finish (exit {code}):\n"
                         + "\n".join(text.splitlines()[-20:]))
    failures = int(found.group(1))
    listed = len(re.findall(rf"^fail: {re.escape(case['name'])}: ", text, re.M))
    if listed != failures:
        raise BenchError(f"{case['name']} counts {failures} failures but lists {listed}")
    figures = {}
    for match in re.finditer(rf"^figure: {re.escape(case['name'])} (\S+) (\S+)$", text, re.M):
        figures[match.group(1)] = float(match.group(2))
    return dict(failures=failures, figures=figures, text=text)


def reset_test(folder, rtl, models):
    image = compile_tb(folder, 12, rtl, models, top="logic_reset_tb")
    code, text = run(["vvp", "-n", str(image)], folder)
    found = re.search(r"^unknown_outputs = (\d+)$", text, re.M)
    if code != 0 or not found:
        raise BenchError(f"reset test did not finish (exit {code}):\n{text}")
    during = re.search(r"^unknown_in_reset = (\d+)$", text, re.M)
    return int(found.group(1)), int(during.group(1)) if during else None


def synthesis(folder, rtl):
    # Latches are inferred by proc, so the coarse part of synth is enough here.
    # Mapping through abc took about 4 CPU minutes and the flow maps the logic.
    script = f"read_slang {' '.join(str(p) for p in rtl)}; synth -top {TOP} -run :fine; stat"
    # yosys-abc stalls with a long TMPDIR where TERM is unset, as under CI
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-p", script], cwd=folder, capture_output=True,
                            text=True, env=env)
    log = result.stdout + result.stderr
    (folder / "yosys.log").write_text(log)
    if result.returncode != 0 or re.search(r"^ERROR", log, re.M):
        raise BenchError("yosys failed:\n" + "\n".join(log.splitlines()[-20:]))
    stats = log[log.rfind("Printing statistics"):]
    if not stats:
        raise BenchError("yosys printed no statistics")
    latches = sum(int(m.group(1)) for m in
                  re.finditer(r"^\s+(\d+)\s+\$_?DLATCH\S*", stats, re.M | re.I))
    # read_slang turns an incomplete always_comb into a loop, not a $dlatch
    latches += len(re.findall(r"^Warning: found logic loop", log, re.M))
    cells = re.search(r"^\s+(\d+)\s+cells$", stats, re.M)
    return latches, int(cells.group(1)) if cells else None


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="accepted for the command line of every bench; "
                        "the logic bench runs once")
    parser.add_argument("--cases", default=str(CASES / "cases.txt"))
    parser.add_argument("--only", help="run only the cases whose names contain this")
    options = parser.parse_args()

    rtl, models = sources()
    cases = read_cases(Path(options.cases))
    if options.only:
        cases = [case for case in cases if options.only in case["name"]]
        if not cases:
            raise BenchError(f"no case matches {options.only}")

    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    base.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="logic_", dir=base))

    images = {n: compile_tb(folder, n, rtl, models) for n in sorted({c["n"] for c in cases})}
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda case: simulate(case, images[case["n"]], folder), cases))
    unknown, during = reset_test(folder, rtl, models)
    latches, cells = synthesis(folder, rtl)

    failing = [case["name"] for case, result in zip(cases, results) if result["failures"]]
    print(f"failures = {sum(result['failures'] for result in results)}")
    fallback_cases = [result for case, result in zip(cases, results)
                      if case["name"].startswith(("fallback_", "dr41_"))]
    if fallback_cases:
        print(f"fallback_failures = {sum(result['failures'] for result in fallback_cases)}")
    print(f"cases = {len(cases)}")
    for name in failing:
        print(f"note: failing case {name}")
    print(f"unknown_outputs = {unknown}")
    if during is not None:
        print(f"unknown_outputs_in_reset = {during}")
    print(f"latches = {latches}")
    if cells is not None:
        print(f"coarse_cells = {cells}")

    # Worst figures over the cases that made them
    def worst(key, pick=max, where=lambda name: True):
        values = [result["figures"][key] for case, result in zip(cases, results)
                  if key in result["figures"] and where(case["name"])]
        return pick(values) if values else None

    # Paths into fallback: failures at the preset release, at the recheck
    # after the search, in the gain step, and losses in lock timed from the
    # last loss. The fallback figure is the worst of them.
    paths = {
        "fallback_preset_worst_ns": worst("cold_lock_ns", where=lambda n: re.match(r"fallback_n\d", n)),
        "fallback_search_worst_ns": worst("cold_lock_ns", where=lambda n: n.startswith("fallback_search_")),
        "fallback_gain_worst_ns": worst("cold_lock_ns", where=lambda n: n.startswith("fallback_gain_")),
        "fallback_lock_worst_ns": worst("lock_after_loss_ns", where=lambda n: n.startswith("fallback_lock_")),
    }
    found = [value for value in paths.values() if value is not None]
    summary = {
        "cold_lock_worst_ns": worst("cold_lock_ns", where=lambda n: n.startswith("cold_")),
        "cold_lock_fallback_worst_ns": max(found) if found else None,
        **paths,
        "cold_lock_flip_worst_ns": worst("cold_lock_ns", where=lambda n: n.startswith("dr19_")),
        "relock_dropout_worst_ns": worst("relock_dropout_ns"),
        "lock_low_worst_ns": worst("lock_low_ns"),
        "pump_hold_worst_ns": worst("pump_hold_ns"),
        "count_error_worst": worst("count_error_worst"),
        "gain_error_worst_pct": worst("gain_error_pct", pick=lambda v: max(v, key=abs)),
        "loop_gain_error_worst_pct": worst("loop_gain_error_pct", pick=lambda v: max(v, key=abs)),
    }
    relocks = [value for result in results for key, value in result["figures"].items()
               if re.fullmatch(r"relock_n\d+_ns", key)]
    if relocks:
        summary["relock_n_worst_ns"] = max(relocks)
    for key, value in summary.items():
        if value is not None:
            print(f"{key} = {value:g}")
    for case, result in zip(cases, results):
        if case["name"].startswith("dr3_"):
            print(f"{case['name']}_gain_error_pct = {result['figures'].get('gain_error_pct', float('nan')):g}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"note: logs in {folder}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
