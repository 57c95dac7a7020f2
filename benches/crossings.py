#!/usr/bin/env python3
# ==============================================================================
#  crossings.py  block benches at the corner crossings, records and summary
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/guilloche.toml"
RECORDS = ROOT / "doc" / "records" / "crossings"
SUMMARY = ROOT / "doc" / "records" / "crossings.md"
BUILD = ROOT / "build" / "crossings"

# ------------------------------------------------------------------------------
#  Crossings and benches
# ------------------------------------------------------------------------------
# The passives of tt sit at nominal, so tt has no opposite end to cross with.
CROSSINGS = {
    "slow-cold":     dict(corner="ss", at=["temp=-40", "vdd=0.665"],
                          about="ss transistors at -40 C and 0.665 V"),
    "fast-hot":      dict(corner="ff", at=["temp=125", "vdd=0.665"],
                          about="ff transistors at 125 C and 0.665 V"),
    "slow-rc-low":   dict(corner="ss", at=["rscale=0.8", "cscale=0.8"],
                          about="ss transistors with the passives at -20 %"),
    "fast-rc-high":  dict(corner="ff", at=["rscale=1.2", "cscale=1.2"],
                          about="ff transistors with the passives at +20 %"),
}

# ngspice runs that each bench keeps going at once under signoff sim
BENCHES = {"vco": 1, "ldo": 2, "pump": 1, "model": 2}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
ERROR_WORDS = ("error", "failed", "exit", "timestep too small", "stopped at", "traceback",
               "not measured", "gave no value")


def command(crossing, bench):
    setting = CROSSINGS[crossing]
    args = ["signoff", "sim", CONFIG, bench, "--corner", setting["corner"]]
    for item in setting["at"]:
        args += ["--at", item]
    return args + ["--out", str((BUILD / f"{crossing}-{bench}").relative_to(ROOT))]


# ------------------------------------------------------------------------------
#  One run and its record
# ------------------------------------------------------------------------------

def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
    name = done.stdout.strip() or "unknown"
    # only the files that a bench run reads count as a change
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                            "benches", "measure", "spice", "signoff", "model", "rtl"], cwd=ROOT,
                           stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def write_record(path, head, printed, output):
    """Header, error lines, the bench's printed output and signoff's output."""
    errors = [line for line in printed + output
              if any(word in line.lower() for word in ERROR_WORDS) and not FIGURE.match(line)]
    lines = head + ["", "## errors"] + (errors or ["none"])
    lines += ["", "## bench output"] + printed + ["", "## signoff output"] + output
    # paths are kept relative to the project, wherever it was checked out
    text = "\n".join(lines).replace(f"{ROOT}/", "")
    path.write_text(text + "\n")


def sections(path):
    """Header lines and the named sections of a record."""
    head, parts, name = [], {}, None
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("## "):
            name = line[3:].strip()
            parts[name] = []
        elif name is None:
            head.append(line)
        else:
            parts[name].append(line)
    for name in parts:
        while parts[name] and not parts[name][-1]:
            parts[name].pop()
    while head and not head[-1]:
        head.pop()
    return head, parts


def refresh(path):
    """Error lines of a record taken again from its own outputs."""
    head, parts = sections(path)
    write_record(path, head, parts.get("bench output", []), parts.get("signoff output", []))


def run_one(crossing, bench, lock):
    args = command(crossing, bench)
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    process = subprocess.Popen(args, cwd=ROOT, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    # wait4 gives this run's own CPU time, children included, while others run
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime

    logs = sorted((BUILD / f"{crossing}-{bench}" / "spec" / bench).glob("*/command.log"))
    printed = logs[0].read_text(errors="replace") if logs else ""
    # signoff exits 1 for a missed row as well, so the bench's own exit code
    # is taken from its message; a run with no command log has none
    found = re.search(rf"the command of bench {bench} exited with (-?\d+)", output)
    bench_exit = int(found.group(1)) if found else (0 if logs and printed.strip() else None)
    lines = [f"# crossing {crossing} ({CROSSINGS[crossing]['about']}), bench {bench}",
             f"# command: {' '.join(args)}",
             f"# started {started} on commit {commit()}",
             f"# signoff exit {process.returncode}",
             f"# bench exit {'unknown' if bench_exit is None else bench_exit}",
             f"# cpu_s {cpu:.1f}"]
    if not logs:
        lines.append("# no command.log was written")
    RECORDS.mkdir(parents=True, exist_ok=True)
    write_record(RECORDS / f"{crossing}-{bench}.txt", lines, printed.rstrip("\n").splitlines(),
                 output.rstrip("\n").splitlines())
    with lock:
        print(f"{time.strftime('%H:%M:%S')} {crossing} {bench}: exit {process.returncode}, "
              f"{cpu:.0f} CPU-s", flush=True)


def run_all(crossings, benches, cores):
    """Each crossing runs its benches one after the other; crossings share the cores."""
    # each crossing starts at another bench, so that the heavy ones spread out
    queues = {name: list(benches)[k % len(benches):] + list(benches)[:k % len(benches)]
              for k, name in enumerate(crossings)}
    busy = {}
    lock = threading.Lock()
    threads = {}
    while any(queues.values()) or threads:
        for key in [k for k, thread in threads.items() if not thread.is_alive()]:
            threads.pop(key).join()
            busy.pop(key)
        started = False
        for name, queue in queues.items():
            if not queue or any(key[0] == name for key in threads):
                continue
            weight = BENCHES[queue[0]]
            if sum(busy.values()) + weight > cores and threads:
                continue
            bench = queue.pop(0)
            key = (name, bench)
            busy[key] = weight
            threads[key] = threading.Thread(target=run_one, args=(name, bench, lock))
            threads[key].start()
            started = True
        if not started:
            time.sleep(2)


# ------------------------------------------------------------------------------
#  Summary
# ------------------------------------------------------------------------------

def rows():
    """Every specification and project row whose figure comes from BENCHES."""
    found = []
    for path in (ROOT / "signoff" / "guilloche.limits.toml", ROOT / CONFIG):
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if row["figure"].split(".")[0] in BENCHES:
                    row["source"] = "specification" if path.name.endswith("limits.toml") else "project"
                    found.append(row)
    return found


def read_record(path):
    """Exit code, CPU seconds and printed figures of one record."""
    if not path.is_file():
        return None
    exit_code, cpu, figures, section = None, None, {}, None
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("# bench exit "):
            word = line.split()[3]
            exit_code = int(word) if word.lstrip("-").isdigit() else None
        elif line.startswith("# cpu_s "):
            cpu = float(line.split()[2])
        elif line.startswith("## "):
            section = line[3:].strip()
        elif section == "bench output":
            found = FIGURE.match(line)
            if found:
                figures[found.group(1)] = float(found.group(2))
    return dict(exit=exit_code, cpu=cpu, figures=figures)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts)


def judge(row, record):
    """Cell text of one row at one crossing; a missing figure is a failure."""
    bench, name = row["figure"].split(".")
    if record is None:
        return "FAIL (not run)", False
    if record["exit"] != 0:
        value = record["figures"].get(name)
        shown = f"{value:.4g}, " if value is not None else ""
        code = "unknown" if record["exit"] is None else record["exit"]
        return f"FAIL ({shown}bench exit {code})", False
    value = record["figures"].get(name)
    if value is None or value != value:
        return "FAIL (no figure)", False
    ok = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    return f"{value:.4g} {'PASS' if ok else 'FAIL'}", ok


def summary(crossings):
    for path in sorted(RECORDS.glob("*.txt")):
        refresh(path)
    records = {(c, b): read_record(RECORDS / f"{c}-{b}.txt") for c in crossings for b in BENCHES}
    table = rows()
    lines = ["# Block benches at the corner crossings", "",
             "Generated by benches/crossings.py from the records in doc/records/crossings/; "
             "do not edit by hand.", "",
             "## 1. Crossings", "",
             "Each crossing runs the vco, ldo, pump and model benches with `signoff sim` on the "
             "schematics, one bench at a time per crossing. The typical corner has its passives "
             "at nominal, so it has no opposite end to cross with. The crossings below were run.", "",
             "| Crossing | Setting | signoff sim arguments |", "|---|---|---|"]
    for name in crossings:
        setting = CROSSINGS[name]
        arguments = f"--corner {setting['corner']} " + " ".join(f"--at {a}" for a in setting["at"])
        lines.append(f"| {name} | {setting['about']} | `{arguments}` |")

    lines += ["", "Each record in doc/records/crossings/ names its command, commit, exit codes and "
              "CPU time. A miss or a stopped run is written up in doc/failures/crossing-*.md."]
    lines += ["", "## 2. Rows", "",
              "Every specification and project row of these benches is given below against its "
              "limit. A run that exits non-zero or prints no figure for a row fails that row. "
              "Stretch rows gate nothing and are marked.", "",
              "| Row | Kind | Figure | Limit | " + " | ".join(crossings) + " |",
              "|---|---|---|---|" + "---|" * len(crossings)]
    failed = {name: 0 for name in crossings}
    for row in table:
        cells = []
        for name in crossings:
            text, ok = judge(row, records[(name, row["figure"].split(".")[0])])
            if not ok and not row.get("stretch"):
                failed[name] += 1
            cells.append(text)
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {label} | {row['source']} | {row['figure']} | {limit_text(row)} | "
                     + " | ".join(cells) + " |")
    lines += ["", "The count of failed rows that gate (stretch rows left out) is given below.", "",
              "| Crossing | Failed rows | Verdict |", "|---|---|---|"]
    for name in crossings:
        lines.append(f"| {name} | {failed[name]} of {sum(1 for r in table if not r.get('stretch'))} "
                     f"| {'PASS' if failed[name] == 0 else 'FAIL'} |")

    lines += ["", "## 3. Runs", "",
              "The bench's exit code and the CPU time (user and system, signoff, the bench and "
              "its ngspice runs) of each run are given below.", "",
              "| Bench | " + " | ".join(crossings) + " |", "|---|" + "---|" * len(crossings)]
    for bench in BENCHES:
        cells = []
        for name in crossings:
            record = records[(name, bench)]
            if record is None:
                cells.append("not run")
            else:
                cpu = f"{record['cpu']:.0f} CPU-s" if record["cpu"] is not None else "no CPU time"
                code = "unknown" if record["exit"] is None else record["exit"]
                cells.append(f"bench exit {code}, {cpu}")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    SUMMARY.write_text("\n".join(lines) + "\n")
    return sum(failed.values())


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Block benches at the corner crossings.")
    parser.add_argument("crossing", nargs="*", help=f"any of {', '.join(CROSSINGS)} (default all)")
    parser.add_argument("--bench", action="append", choices=list(BENCHES),
                        help="run only these benches")
    parser.add_argument("--cores", type=int, default=3,
                        help="ngspice runs at once over all crossings")
    parser.add_argument("--summary", action="store_true",
                        help="write the summary from the records without running")
    args = parser.parse_args()
    unknown = [name for name in args.crossing if name not in CROSSINGS]
    if unknown:
        print(f"crossings: unknown crossing {', '.join(unknown)}", file=sys.stderr)
        return 2
    chosen = args.crossing or list(CROSSINGS)
    if not args.summary:
        run_all(chosen, args.bench or list(BENCHES), args.cores)
    failed = summary(list(CROSSINGS))
    print(f"crossings: {failed} failed rows, summary in {SUMMARY.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
