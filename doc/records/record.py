#!/usr/bin/env python3
# ==============================================================================
#  record.py  run a bench and write its record
# ==============================================================================

import argparse
import datetime
import resource
import shlex
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RULE = "# " + "=" * 78


def commit():
    found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                           capture_output=True, text=True)
    if found.returncode != 0:
        raise SystemExit(f"record: git describe failed: {found.stderr.strip()}")
    name = found.stdout.strip()
    if name.endswith("-dirty"):
        return name[:-len("-dirty")] + " with uncommitted changes"
    return name


def field(label, text):
    lines = textwrap.wrap(text, 68) or [""]
    first = f"# {label + ':':<8} {lines[0]}"
    return [first] + [f"# {'':<8} {line}" for line in lines[1:]]


def main():
    parser = argparse.ArgumentParser(description="Run a bench and write its record.")
    parser.add_argument("--output", required=True, type=Path)
    parser.add_argument("--title", required=True, help="description on the banner")
    parser.add_argument("--netlist", default="schematic netlists")
    parser.add_argument("--seeds", help="seeds of a mismatch run")
    parser.add_argument("--note", action="append", default=[], help="comment line below the header")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args()
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        raise SystemExit("record: no command given")

    version = commit()
    begin = datetime.datetime.now(datetime.timezone.utc)
    done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True)
    end = datetime.datetime.now(datetime.timezone.utc)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime

    # header
    header = [RULE, f"#  {args.output.name}  {args.title}", RULE]
    header += field("Command", shlex.join(command))
    header += field("Commit", version)
    header += field("Written", "by doc/records/record.py from the printed output")
    header += field("Run", f"{begin:%Y-%m-%d}, {begin:%H:%M} to {end:%H:%M} UTC, "
                           f"{cpu:.0f} CPU seconds (user and system of the command and its "
                           f"ngspice runs), {args.netlist}")
    if args.seeds:
        header += field("Seeds", args.seeds)
    header += field("Exit", f"{done.returncode}" + ("" if done.returncode == 0 else
                                                     ", the run failed and its figures are not valid"))
    for note in args.note:
        header += [f"# {line}" for line in textwrap.wrap(note, 76)]

    body = done.stdout
    if done.stderr:
        body += "".join(f"stderr: {line}\n" for line in done.stderr.splitlines())
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(header) + "\n\n" + body)
    sys.stdout.write(body)
    if done.returncode != 0:
        print(f"record: {shlex.join(command)} exited {done.returncode}", file=sys.stderr)
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
