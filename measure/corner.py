# ==============================================================================
#  corner.py  corner header and cell netlist for a bench
# ==============================================================================

import os
import tomllib
from pathlib import Path

from measure.spice import ROOT, SimulationError, signoff_inputs

LIMITS = ROOT / "signoff" / "guilloche.limits.toml"
CONFIG = ROOT / "signoff" / "guilloche.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def cells():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def inputs(name=None):
    """Header, netlist and corner name: signoff's, or built here for `name`.

    Built by hand, the header follows the one that signoff writes, so a bench
    gives the same figures inside and outside signoff.
    """
    if name is None:
        header, netlist = signoff_inputs()
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise SimulationError("SIGNOFF_CORNER is not set")
        return header, netlist, corner

    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name}")
    corner = table[name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "corner" / name
    folder.mkdir(parents=True, exist_ok=True)

    params = dict(vdd=corner["vdd"], **corner.get("params", {}))
    header = [f"* {name}",
              f".include {Path(pdk) / 'asap7' / 'models' / 'ngspice' / MODELS[corner['process']]}",
              ".option seed=1",
              f".temp {corner['temp']}"]
    header += [f".param {key}={value}" for key, value in params.items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")

    netlist = [f"* cells at {name}"]
    for cell in cells():
        path = ROOT / "spice" / f"{cell}.sp"
        if not path.is_file():
            raise SimulationError(f"missing {path}")
        netlist.append(path.read_text())
    (folder / "cells.spice").write_text("\n".join(netlist))

    os.environ["SIGNOFF_CORNER"] = name
    os.environ["SIGNOFF_VDD"] = str(corner["vdd"])
    for key, value in params.items():
        os.environ[f"SIGNOFF_{key.upper()}"] = str(value)
    return folder / "header.spice", folder / "cells.spice", name


def vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise SimulationError("SIGNOFF_VDD is not set")
    return float(value)
