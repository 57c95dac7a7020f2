#!/usr/bin/env python3
# ==============================================================================
#  pump.py  DC currents of the charge pump and bias block
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import spice  # noqa: E402
from measure import corner as corner_setup  # noqa: E402

CELLS = ("bias", "charge_pump")
WINDOW = (0.20, 0.30)
WIDE = (0.15, 0.32)
NOMINAL = 0.25


# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

def inputs(name):
    """Header and cell netlist, from signoff or built for a named corner.

    Slow-cold (sc) is the ss corner at -40 C. Outside signoff the cells are
    read from spice/.
    """
    if name is None:
        header, netlist = spice.signoff_inputs()
        text = netlist.read_text().lower()
        missing = [cell for cell in CELLS if f".subckt {cell} " not in text]
        if missing:
            raise spice.SimulationError(f"{netlist} lacks {', '.join(missing)}")
        return header.read_text(), netlist.read_text()

    corner = corner_setup.corners()["ss" if name == "sc" else name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise spice.SimulationError("PDK_ROOT is not set")
    models = Path(pdk) / "asap7" / "models" / "ngspice" / corner_setup.MODELS[corner["process"]]
    params = dict(vdd=corner["vdd"], **corner.get("params", {}))
    header = [f"* {name}", f".include {models}", ".option seed=1",
              f".temp {-40 if name == 'sc' else corner['temp']}"]
    header += [f".param {key}={value}" for key, value in params.items()]
    netlist = [(ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS]
    return "\n".join(header) + "\n", "\n".join(netlist)


# ------------------------------------------------------------------------------
#  Cells
# ------------------------------------------------------------------------------
# up<k> and dn<k> drive one leg at code k, held_* keep both legs off (the pump
# disabled, or enabled with up = dn = 0), and idle loads the bias at code 4.

def code_bits(code):
    return " ".join(f"b{i}={(code >> i) & 1}" for i in range(3))


CASES = {f"up{k}": f"{code_bits(k)} upon=1" for k in range(8)}
CASES.update({f"dn{k}": f"{code_bits(k)} dnon=1" for k in range(8)})
CASES.update({
    "held_idle": f"{code_bits(7)}",
    "held_en_up": f"{code_bits(7)} upon=1 enable=0",
    "held_en_dn": f"{code_bits(7)} dnon=1 enable=0",
    "idle": f"{code_bits(4)}",
})


def deck(header, netlist, params):
    body = (ROOT / "benches" / "pump_dc.sp").read_text()
    cell = f"xcell out cpb cpp ldb ldl vdd 0 pump_cell {params}"
    return "\n".join(["* guilloche pump DC", header, netlist, body, cell, ".end", ""])


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def current(plot, source="vm"):
    name = f"i({source})"
    if name not in plot:
        raise spice.SimulationError(f"no vector {name}")
    values = np.asarray(plot[name])
    if not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"{name} is not finite")
    return values


def figures(plots):
    sweep = np.asarray(plots["idle"]["v(v-sweep)"])
    at = int(np.argmin(np.abs(sweep - NOMINAL)))
    if abs(sweep[at] - NOMINAL) > 1e-6:
        raise spice.SimulationError("sweep misses the nominal vctrl")

    # current into vctrl, positive for UP
    iup = {k: -current(plots[f"up{k}"]) for k in range(8)}
    idn = {k: current(plots[f"dn{k}"]) for k in range(8)}
    for k in range(8):
        if iup[k][at] <= 0 or idn[k][at] <= 0:
            raise spice.SimulationError(f"code {k} drives the wrong way")

    out = {}
    for k in range(8):
        out[f"icp_code{k}_ua"] = iup[k][at] * 1e6
    for k in range(8):
        out[f"idn_code{k}_ua"] = idn[k][at] * 1e6

    def mismatch(span, codes):
        inside = (sweep >= span[0] - 1e-9) & (sweep <= span[1] + 1e-9)
        return max(np.max(np.abs(idn[k][inside] / iup[k][inside] - 1)) for k in codes) * 100

    out["idn_iup_mismatch_pct"] = mismatch(WINDOW, (0, 7))
    out["idn_iup_mismatch_all_codes_pct"] = mismatch(WINDOW, range(8))
    out["idn_iup_mismatch_wide_pct"] = mismatch(WIDE, (0, 7))

    inside = (sweep >= WINDOW[0] - 1e-9) & (sweep <= WINDOW[1] + 1e-9)
    smallest = min(min(iup[k][at], idn[k][at]) for k in range(8))
    leak = max(np.max(np.abs(current(plots[case])[inside]))
               for case in ("held_idle", "held_en_up", "held_en_dn"))
    out["leak_na"] = leak * 1e9
    out["leak_over_icp_pct"] = leak / smallest * 100

    out["ibias_cp_ua"] = current(plots["idle"], "vcp")[at] * 1e6
    out["ibias_ldo_ua"] = current(plots["idle"], "vldo")[at] * 1e6
    return out


# ------------------------------------------------------------------------------
#  Pulses
# ------------------------------------------------------------------------------
# Charge over 2 ns windows after each pulse, less the idle current, against
# the DC current at code 4 times the 100 ps width.

PULSES = {"up": 2e-9, "dn": 4e-9, "both": 6e-9}
WIDTH = 100e-12
STOP = 8e-9


def pulse_figures(plot, iup, idn):
    time = np.asarray(plot["time"])
    into = -current(plot)
    idle = (time > 1.0e-9) & (time < 1.8e-9)
    if not np.any(idle):
        raise spice.SimulationError("no idle interval")
    base = np.trapezoid(into[idle], time[idle]) / (time[idle][-1] - time[idle][0])
    charge = {}
    for name, start in PULSES.items():
        window = (time >= start - 0.1e-9) & (time <= start + 1.9e-9)
        charge[name] = np.trapezoid(into[window] - base, time[window])
    return {
        "q_up_fc": charge["up"] * 1e15,
        "q_up_over_it": charge["up"] / (iup * WIDTH),
        "q_dn_fc": charge["dn"] * 1e15,
        "q_dn_over_it": -charge["dn"] / (idn * WIDTH),
        "q_both_fc": charge["both"] * 1e15,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff", "sc"),
                        help="build the header here (sc: ss models at -40 C)")
    parser.add_argument("--pulse", action="store_true",
                        help="also run 100 ps pulses at code 4 (not part of signoff)")
    args = parser.parse_args()

    try:
        header, netlist = inputs(args.corner)
        folder = spice.run_folder(f"pump_{args.corner}" if args.corner else "pump")
        plots = {}
        for case, params in CASES.items():
            result = spice.run(deck(header, netlist, params), folder, case)
            plots[case] = result.plot("v(v-sweep)")
        values = figures(plots)
        if args.pulse:
            body = (ROOT / "benches" / "pump_pulse.sp").read_text()
            text = "\n".join(["* guilloche pump pulses", header, netlist, body, ".end", ""])
            result = spice.run(text, folder, "pulse", stop=STOP)
            values.update(pulse_figures(result.plot("time"), values["icp_code4_ua"] * 1e-6,
                                        values["idn_code4_ua"] * 1e-6))
    except (spice.SimulationError, OSError, KeyError) as failure:
        print(f"pump: {failure}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
