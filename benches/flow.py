#!/usr/bin/env python3
# ==============================================================================
#  flow.py  routed control logic: violations and corner slack
# ==============================================================================

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = "asap7/guilloche_ctrl/base"
SDC = ROOT / "flow" / "constraints.sdc"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

# Each corner is timed in a session of its own, with that corner's Liberty
# alone and the routed parasitics, as sign-off times a block.
STA_SCRIPT = """\
foreach lib $::env(STA_LIBS) {
  read_liberty $lib
}
read_db $::env(STA_ODB)
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late  1.05
report_units

# Unannotated drivers are counted only where their net has a load
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
set loaded 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  incr unannotated
  set pin [get_pins -quiet $name]
  if {$pin eq ""} {
    set pin [get_pins -quiet [string map {[ \\[ ] \\]} $name]]
  }
  if {$pin eq ""} {
    incr loaded
    continue
  }
  set net [get_nets -quiet -of_objects $pin]
  if {$net ne "" && ([llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0
                     || [llength [get_ports -quiet -of_objects $net]] > 0)} {
    incr loaded
  }
}
puts "annotation begin"
puts "unannotated drivers $unannotated"
puts "unannotated loaded drivers $loaded"
puts "annotation end"
puts "setup begin"
report_worst_slack -max -digits 4
puts "setup end"
puts "hold begin"
report_worst_slack -min -digits 4
puts "hold end"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
exit
"""


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Flow
# ------------------------------------------------------------------------------

def make_variable(name):
    command = ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={WORK}",
               f"print-{name}"]
    environment = dict(os.environ, GUILLOCHE_ROOT=str(ROOT))
    result = subprocess.run(command, cwd=WORK, capture_output=True, text=True, env=environment)
    match = re.search(rf"^{name}\s*[:=]\s*(.*)$", result.stdout, re.M)
    if result.returncode or not match or not match.group(1).split():
        raise BenchError(f"the flow gives no {name}")
    files = match.group(1).split()
    for path in files:
        if not Path(path).is_file():
            raise BenchError(f"{name} names a missing file {path}")
    return files


def route_violations():
    report = WORK / "reports" / DESIGN / "5_route_drc.rpt"
    metrics = WORK / "logs" / DESIGN / "5_2_route.json"
    for path in (report, metrics):
        if not path.is_file():
            raise BenchError(f"missing {path}")

    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.M))
    try:
        counted = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError) as error:
        raise BenchError(f"{metrics} holds no route violation count ({error})")
    if int(counted) != listed:
        raise BenchError(f"{report.name} lists {listed} violations, "
                         f"{metrics.name} counts {counted}")
    return listed


def cell_counts():
    metrics = WORK / "logs" / DESIGN / "6_report.json"
    if not metrics.is_file():
        raise BenchError(f"missing {metrics}")
    try:
        data = json.loads(metrics.read_text())
        return (int(data["finish__design__instance__count__stdcell"]),
                int(data["finish__design__instance__count__class:sequential_cell"]))
    except (ValueError, KeyError) as error:
        raise BenchError(f"{metrics} holds no cell count ({error})")


# ------------------------------------------------------------------------------
#  Timing
# ------------------------------------------------------------------------------

def section(text, name):
    match = re.search(rf"^{name} begin$(.*?)^{name} end$", text, re.M | re.S)
    if not match:
        raise BenchError(f"no {name} report")
    return match.group(1)


def worst_slack_ns(text, name):
    body = section(text, name)
    match = re.search(r"^worst slack(?: max| min)?\s+(-?\d+(?:\.\d+)?)\s*$", body, re.M)
    if not match:
        raise BenchError(f"unparsed {name} slack: {body.strip()!r}")
    return float(match.group(1)) * 1e-3


def time_corner(corner, libs, folder):
    results = WORK / "results" / DESIGN
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef, SDC):
        if not path.is_file():
            raise BenchError(f"missing {path}")

    script = folder / "sta.tcl"
    script.write_text(STA_SCRIPT)
    environment = dict(os.environ, STA_LIBS=" ".join(libs), STA_ODB=str(odb),
                       STA_SDC=str(SDC), STA_SPEF=str(spef))
    log = folder / f"sta_{corner}.log"
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            cwd=folder, capture_output=True, text=True, env=environment)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode:
        raise BenchError(f"openroad stopped at the {corner} corner, see {log}")
    if re.search(r"^\[ERROR", text, re.M):
        raise BenchError(f"openroad reported an error at the {corner} corner, see {log}")

    # Times are read in ps below
    if not re.search(r"^\s*time\s+1ps\s*$", text, re.M):
        raise BenchError(f"the {corner} corner's time unit is not 1ps, see {log}")

    annotation = section(text, "annotation")
    loaded = re.search(r"^unannotated loaded drivers (\d+)$", annotation, re.M)
    if not loaded:
        raise BenchError(f"no parasitic annotation count at the {corner} corner, see {log}")
    if int(loaded.group(1)):
        raise BenchError(f"{loaded.group(1)} loaded nets without parasitics at the "
                         f"{corner} corner, see {log}")

    return worst_slack_ns(text, "setup"), worst_slack_ns(text, "hold")


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="accepted for the command line of every bench; "
                        "the flow runs once and times both of its corners")
    parser.add_argument("--reuse", action="store_true",
                        help="time the routed design in build/flow without running the flow")
    options = parser.parse_args()
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set")

    start = time.monotonic()
    if not options.reuse:
        result = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT)
        if result.returncode:
            raise BenchError("the flow failed")
    wall = time.monotonic() - start

    folder = WORK / "sta"
    folder.mkdir(parents=True, exist_ok=True)
    violations = route_violations()
    slack = {}
    for corner, variable in CORNERS.items():
        slack[corner] = time_corner(corner, make_variable(variable), folder)
    cells, flops = cell_counts()

    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slack.items():
        print(f"slack_{corner}_ns = {min(setup, hold):.4f}")
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"flops = {flops}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {wall:.1f}")
    print(f"note: flow in {WORK}, timing logs in {folder}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
