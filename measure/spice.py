# ==============================================================================
#  spice.py  run ngspice in a run folder and read its raw file
# ==============================================================================

import os
import subprocess
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    def __init__(self, message, log="", returncode=None):
        super().__init__(message)
        self.log = log
        self.returncode = returncode


def stalled(error):
    """True when a failed run stopped on a time step too small.

    The whole log is read, because ngspice can exit with code 1 after that
    message and leave only its closing banner at the tail.
    """
    return isinstance(error, SimulationError) and "timestep too small" in error.log.lower()


# ------------------------------------------------------------------------------
#  Deck assembly
# ------------------------------------------------------------------------------

def spiceinit():
    """The .spiceinit of every run: one thread, the kit's OSDI models."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    osdi = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise SimulationError(f"missing {osdi}")
    return "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set filetype=binary",
        f"osdi {osdi}",
        "",
    ])


def signoff_inputs():
    """Header and cell netlist that signoff hands a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"missing {path}")
    return Path(header), Path(netlist)


def run_folder(name):
    """A fresh folder for one run, under SIGNOFF_DIR or build/runs."""
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs")
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    return folder


def parents(*names):
    """.include lines for the parent subcircuits under spice/."""
    return "\n".join(f".include {ROOT / 'spice' / (n + '.sp')}" for n in names)


# ------------------------------------------------------------------------------
#  Running
# ------------------------------------------------------------------------------

FATAL = (
    "error",
    "aborted",
    "timestep too small",
    "singular matrix",
    "could not find",
    "unknown subckt",
    "no such vector",
    "no .measure possible",
)


def run(deck, folder, name="run", stop=None):
    """Run one deck in folder and return its plots.

    The deck must not write its own raw file. stop, where given, is the
    transient stop time that the run must reach, because an ASAP7 run
    can abort and still exit with code 0.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Runs in parallel may share a folder, so .spiceinit is replaced whole and
    # never seen half written.
    init = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    init.write_text(spiceinit())
    os.replace(init, folder / ".spiceinit")
    deck_path = folder / f"{name}.sp"
    raw_path = folder / f"{name}.raw"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    if raw_path.exists():
        raw_path.unlink()

    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(
        ["ngspice", "-b", "-r", raw_path.name, "-o", log_path.name, deck_path.name],
        cwd=folder, env=env, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    log += done.stdout
    if done.returncode != 0:
        first = next((line.strip() for line in log.splitlines()
                      if any(word in line.lower() for word in FATAL)
                      and "warning" not in line.lower()), "")
        raise SimulationError(f"{deck_path}: ngspice exit {done.returncode}"
                              + (f": {first}" if first else "") + f"\n{tail(log)}",
                              log, done.returncode)
    for line in log.lower().splitlines():
        if any(word in line for word in FATAL) and "warning" not in line:
            raise SimulationError(f"{deck_path}: {line.strip()}\n{tail(log)}", log, 0)
    if not raw_path.exists():
        raise SimulationError(f"{deck_path}: no raw file written\n{tail(log)}", log, 0)

    plots = read_raw(raw_path)
    if stop is not None:
        tran = [p for p in plots if "time" in p]
        if not tran:
            raise SimulationError(f"{deck_path}: no transient plot")
        reached = tran[-1]["time"][-1]
        if reached < stop * (1 - 1e-6):
            raise SimulationError(f"{deck_path}: stopped at {reached:.4g} s of {stop:.4g} s",
                                  log, 0)
    return Result(plots, log)


def subckt_lines(path):
    """Element lines of the one subcircuit in path, and its ports.

    Continuation lines are joined, comments and the .subckt and .ends lines
    left out.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, ports = [], None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif not words[0].lower().startswith(".ends"):
            body.append(line)
    if ports is None:
        raise SimulationError(f"{Path(path).name} holds no subcircuit")
    return body, ports


DRAW = "agauss(0,vtsigma,1)"


def mismatch_only(text, keep):
    """Deck or netlist text with mismatch left on only the devices in keep.

    keep holds "cell" or "cell:prefix" entries, cell being a subcircuit name
    or "top" for the deck's own devices and prefix the start of a device
    name (N for every transistor). Every other draw is multiplied by zero,
    not removed, so each device keeps the offset it gets with all draws on.
    """
    rules = []
    for entry in keep:
        cell, _, prefix = entry.partition(":")
        if not cell:
            raise ValueError(f"no cell in mismatch group {entry!r}")
        rules.append((cell.lower(), prefix.lower()))
    lines, cell = [], "top"
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            cell = words[1].lower()
        elif head.startswith(".ends"):
            cell = "top"
        elif DRAW in line and not head.startswith("*"):
            if not any(cell == c and head.startswith(p) for c, p in rules):
                line = line.replace(DRAW, DRAW + "*0")
        lines.append(line)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def tail(text, lines=20):
    return "\n".join(text.splitlines()[-lines:])


class Result:
    def __init__(self, plots, log):
        self.plots = plots
        self.log = log

    def plot(self, kind="time"):
        for plot in reversed(self.plots):
            if kind in plot:
                return plot
        raise SimulationError(f"no plot with vector {kind}")

    def __getitem__(self, vector):
        return self.plot()[vector.lower()]

    def measure(self, name):
        """A value printed in the log as 'name = number'."""
        for line in reversed(self.log.splitlines()):
            parts = line.split("=")
            if len(parts) >= 2 and parts[0].strip().lower() == name.lower():
                word = parts[1].split()
                if word:
                    try:
                        return float(word[0])
                    except ValueError:
                        break
        raise SimulationError(f"measure {name} not found or failed")


# ------------------------------------------------------------------------------
#  Raw file reader (binary)
# ------------------------------------------------------------------------------

def read_raw(path):
    data = Path(path).read_bytes()
    plots = []
    position = 0
    while position < len(data):
        header = {}
        names = []
        while True:
            end = data.index(b"\n", position)
            line = data[position:end].decode("latin-1")
            position = end + 1
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "variables":
                count = int(header["no. variables"])
                for _ in range(count):
                    end = data.index(b"\n", position)
                    fields = data[position:end].decode("latin-1").split()
                    position = end + 1
                    names.append(fields[1].lower())
                continue
            if key in ("binary", "values"):
                header["format"] = key
                break
            header[key] = value.strip()
        count = len(names)
        points = int(header["no. points"])
        complex_data = "complex" in header.get("flags", "").lower()
        if header["format"] != "binary":
            raise SimulationError(f"{path}: ascii raw files are not read")
        width = 16 if complex_data else 8
        size = points * count * width
        if position + size > len(data):
            raise SimulationError(f"{path}: raw file cut short")
        block = np.frombuffer(data[position:position + size], dtype="<f8")
        position += size
        if complex_data:
            block = block[0::2] + 1j * block[1::2]
        table = block.reshape(points, count)
        plot = {name: table[:, index] for index, name in enumerate(names)}
        if not complex_data and "time" in plot:
            plot["time"] = np.abs(plot["time"])
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    return plots
