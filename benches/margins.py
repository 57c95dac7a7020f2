#!/usr/bin/env python3
# ==============================================================================
#  margins.py  every row at single and doubled wire loads
# ==============================================================================

import argparse
import csv
import datetime
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/guilloche.toml"
LIMITS = ROOT / "signoff" / "guilloche.limits.toml"
OUT = ROOT / "build" / "margins"
DOC = ROOT / "doc" / "margins.md"
CORNERS = ("tt", "ss", "ff")
LOADS = (("0.15", None), ("0.3", "cwire=0.3e-15"))


# ------------------------------------------------------------------------------
#  Configuration
# ------------------------------------------------------------------------------

def benches():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return [(bench["name"], "no_corners" in bench) for bench in config.get("bench", [])]


def rows():
    table = {}
    for path in (LIMITS, ROOT / CONFIG):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            table[spec["name"]] = spec
    return table


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def job_list(selected, loads=LOADS):
    jobs = []
    for name, no_corners in benches():
        if selected and name not in selected:
            continue
        for load, setting in loads:
            # The logic bench simulates RTL around fitted values and has no
            # netlist, so the wire load does not enter it and it runs once.
            if no_corners:
                if setting is None:
                    jobs.append((name, None, load, setting))
                continue
            for corner in CORNERS:
                jobs.append((name, corner, load, setting))
    return jobs


def folder(name, corner, load):
    return OUT / f"{name}-{corner or 'once'}-{load}"


def run(job):
    name, corner, load, setting = job
    out = folder(name, corner, load)
    command = ["signoff", "sim", CONFIG, name, "-j", "1", "--out", str(out)]
    if corner:
        command += ["--corner", corner]
    if setting:
        command += ["--at", setting]
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out.parent / f"{out.name}.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    return job, status


NOMINAL = None


def values(name, corner, load):
    if load == "0.15" and NOMINAL is not None:
        path = NOMINAL / "spec" / "values.csv"
        found = read_values(path)
        rows_of_bench = {row for row, spec in rows().items()
                         if spec.get("figure", "").split(".")[0] == name}
        return {key: value for key, value in found.items()
                if key[0] in rows_of_bench and key[1] == (corner or "tt")}
    return read_values(folder(name, corner, load) / "spec" / "values.csv")


def read_values(path):
    if not path.exists():
        return {}
    with open(path) as handle:
        # where reads "ss" or "ss cwire=3e-16"
        return {(line["row"], line["where"].split()[0]): float(line["value"])
                for line in csv.DictReader(handle)}


# ------------------------------------------------------------------------------
#  Margins
# ------------------------------------------------------------------------------

def margin(spec, value):
    # distance to the nearer bar, positive when the row holds
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    return min(sides) if sides else None


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


def number(value):
    return "no figure" if value is None else f"{value:.4g}"


def table(results, specs, failed):
    figures = {}
    for (name, corner, load, _setting), status in results:
        for (row, where), value in values(name, corner, load).items():
            figures[(row, where, load)] = value

    lines = ["| Row | Corner | Limit | At 0.15 fF | Margin | At 0.3 fF | Margin | Change |",
             "|---|---|---|---|---|---|---|---|"]
    misses = []
    places = sorted({(row, where) for row, where, _load in figures},
                    key=lambda key: (list(specs).index(key[0]) if key[0] in specs else 999,
                                     CORNERS.index(key[1]) if key[1] in CORNERS else 9))
    for row, where in places:
        spec = specs.get(row, {})
        single = figures.get((row, where, "0.15"))
        double = figures.get((row, where, "0.3"))
        margin_single = margin(spec, single) if single is not None else None
        margin_double = margin(spec, double) if double is not None else None
        change = double - single if single is not None and double is not None else None
        lines.append(f"| {row} | {where} | {limit_text(spec)} | {number(single)} | "
                     f"{number(margin_single)} | {number(double)} | {number(margin_double)} | "
                     f"{number(change)} |")
        if margin_double is not None and margin_double < 0:
            misses.append((row, where, double, margin_single))
    return lines, misses


def write(lines, misses, failed, commit, stamp, nominal):
    text = [
        "# Margins with doubled wire loads",
        "",
        f"Generated by benches/margins.py (`make margins`) on {stamp} from commit {commit}; do not edit by hand.",
        "",
        "Every bench runs at every corner at the corners' own wire load (cwire = 0.15 fF on every "
        "local net) and with `signoff sim ... --at cwire=0.3e-15`, which stands in for a "
        "drawn layout because no analog block is drawn on ASAP7. The margin is the distance to the nearer "
        "bar of the row, positive where the row holds. The logic bench simulates RTL and no netlist, so it "
        "runs once and its rows show no doubled-load figure. Figures come from the block schematics, the "
        "model and the transistor loop as each bench states in its own output.",
        "",
        (f"The figures at 0.15 fF were read from {nominal}; "
         "only the doubled loads were run by this script." if nominal else
         "Both loads were run by this script."),
        "",
        "The table below gives every row printed by the benches.",
        "",
    ] + lines + [""]
    newly = [miss for miss in misses if miss[3] is not None and miss[3] >= 0]
    both = [miss for miss in misses if miss not in newly]
    text.append("## Rows that fail at doubled loads")
    text.append("")
    if newly:
        text.append("The rows below hold at 0.15 fF and fail at 0.3 fF; each has a note in doc/failures/.")
        text.append("")
        for row, where, double, margin_single in newly:
            text.append(f"- {row} at {where}: {double:.4g} (margin at 0.15 fF {number(margin_single)})")
    else:
        text.append("No row fails with cwire at 0.3 fF that holds at 0.15 fF.")
    text.append("")
    if both:
        text.append("The rows below fail at both loads and stand in signoff/pending "
                    "(a stretch row gates nothing).")
        text.append("")
        for row, where, double, margin_single in both:
            text.append(f"- {row} at {where}: {double:.4g} (margin at 0.15 fF {number(margin_single)})")
        text.append("")
    text.append("## Runs that gave no figure")
    text.append("")
    if failed:
        for name, corner, load in failed:
            text.append(f"- {name} at {corner or 'no corner'}, cwire {load} fF: the run failed "
                        f"(build/margins/{folder(name, corner, load).name}.log)")
    else:
        text.append("Every run finished.")
    text.append("")
    DOC.write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description="Every row at cwire 0.15 fF and 0.3 fF.")
    parser.add_argument("--jobs", type=int, default=2, help="benches run at once")
    parser.add_argument("--table", action="store_true",
                        help="write the table from the runs already in build/margins")
    parser.add_argument("--nominal", type=Path,
                        help="take the 0.15 fF figures from this signoff run folder "
                             "(e.g. build/signoff/guilloche) and run only the doubled loads")
    parser.add_argument("--resume", action="store_true",
                        help="keep the runs in build/margins that already have figures")
    parser.add_argument("--label", help="how the document names the --nominal run")
    parser.add_argument("benches", nargs="*", help="only these benches (default: every bench)")
    args = parser.parse_args()

    global NOMINAL
    jobs = job_list(set(args.benches))
    if args.nominal:
        NOMINAL = args.nominal.resolve()
        if not (NOMINAL / "spec" / "values.csv").exists():
            print(f"{args.nominal} holds no spec/values.csv", file=sys.stderr)
            return 1
    if args.table:
        results = [(job, None) for job in jobs]
    else:
        to_run = [job for job in jobs if not (NOMINAL and job[3] is None)]
        if args.resume:
            to_run = [job for job in to_run if not read_values(folder(*job[:3]) / "spec" / "values.csv")]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            done = dict(pool.map(run, to_run))
        results = [(job, done.get(job)) for job in jobs]

    # signoff sim exits non-zero on a missed row too, so a run counts as failed
    # only where a row of its bench has no figure
    specs = rows()
    failed = []
    for (name, corner, load, _setting), _status in results:
        found = values(name, corner, load)
        expected = [row for row, spec in specs.items()
                    if spec.get("figure", "").split(".")[0] == name
                    and (corner is None or corner in spec.get("corners", CORNERS))]
        if not found or any((row, corner or "tt") not in found for row in expected):
            failed.append((name, corner, load))
    lines, misses = table(results, specs, failed)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    label = args.label or (f"the whole sign-off run left in {args.nominal}" if args.nominal else None)
    write(lines, misses, failed, commit, stamp, label)
    print(f"wrote {DOC.relative_to(ROOT)}: {len(lines) - 2} rows, {len(misses)} failing at 0.3 fF, "
          f"{len(failed)} runs without figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
