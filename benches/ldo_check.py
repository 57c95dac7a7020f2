#!/usr/bin/env python3
# ==============================================================================
#  ldo_check.py  block checks of the vset ladder
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import spice  # noqa: E402

SPICE = spice.ROOT / "spice"

# ------------------------------------------------------------------------------
#  Corners
# ------------------------------------------------------------------------------

CORNERS = {
    #       model  vdd    temp  rscale cscale
    "tt": ("TT", 0.700,   25,   1.0,   1.0),
    "ss": ("SS", 0.665,  125,   1.2,   1.2),
    "ff": ("FF", 0.735,  -40,   0.8,   0.8),
}


def header(corner):
    model, vdd, temp, rscale, cscale = CORNERS[corner]
    pdk = os.environ["PDK_ROOT"]
    return "\n".join([
        f"* ldo_check {corner}",
        f".include {pdk}/asap7/models/ngspice/7nm_{model}.pm",
        f".temp {temp}",
        f".param vdd={vdd} rscale={rscale} cscale={cscale} cwire=1.5e-16 vtsigma=0",
        ".option itl1=1000",
        "",
    ])


def folder(name):
    return spice.run_folder(f"ldo_check/{name}")


# ------------------------------------------------------------------------------
#  vset benches
# ------------------------------------------------------------------------------

def logic(name, node, level):
    return f"V{name} {name}_s 0 {level}\nR{name} {name}_s {node} 100\n"


def code_sources(code, vdd):
    return "".join(logic(f"b{k}", f"vsel{k}", vdd if (code >> k) & 1 else 0) for k in range(3))


FILTER = "\n".join([
    "R1 vctrl c1 {1k*rscale}",
    "C1 c1 0 {90p*cscale}",
    "C2 vctrl 0 {2.25p*cscale}",
    "",
])

LDO_LOAD = "\n".join([
    f".include {SPICE / 'ldo.sp'}",
    "Xldo vset vreg en vdd 0 ibias ldo",
    "Ven en 0 {vdd}",
    "Ibias ibias 0 10u",
    "Rload vreg 0 100",
    "",
])


def vset_deck(corner, body, analysis):
    vdd = CORNERS[corner][1]
    return (header(corner) + f".include {SPICE / 'vset.sp'}\n" + f"Vdd vdd 0 {vdd}\n" + body +
            "Xvset vsel0 vsel1 vsel2 pre vset vctrl c1 vdd 0 vset\n" + analysis + "\n.end\n")


def taps(corner):
    vdd = CORNERS[corner][1]
    out = {}
    for code in range(8):
        body = code_sources(code, vdd) + logic("pre", "pre", 0) + "Vctrl vctrl 0 0.27\nVc1 c1 0 0.27\n"
        # The operating point of this deck does not converge below -30 C, so
        # the taps are read at the end of a 40 ns transient from zero instead.
        deck = vset_deck(corner, body, ".tran 10p 40n 0 50p uic")
        result = spice.run(deck, folder(f"tap_{corner}_{code}"), "tap", stop=40e-9)
        out[code] = float(result["v(vset)"][-1])
    return out


def precharge(corner, code, start):
    """Time from the pre edge until vctrl and c1 stay within 5 mV of the tap."""
    vdd = CORNERS[corner][1]
    body = (code_sources(code, vdd) + f"Vpre pre_s 0 PULSE(0 {vdd} 2n 20p 20p 200n 400n)\n" +
            "Rpre pre_s pre 100\n" + FILTER + LDO_LOAD +
            f".ic v(c1)={start} v(vctrl)={start}\n.option method=trap\n")
    deck = vset_deck(corner, body, ".tran 20p 100n 0 20p uic")
    result = spice.run(deck, folder(f"pre_{corner}_{code}_{int(start * 1000)}"), "pre", stop=100e-9)
    t = result["time"]
    c1, vctrl, pre = result["v(c1)"], result["v(vctrl)"], result["v(pre)"]
    tap = taps_cache[corner][3 if code == 0 else min(code, 5)]
    edge = t[np.argmax(pre > vdd / 2)]
    outside = np.where((np.abs(c1 - tap) > 5e-3) | (np.abs(vctrl - tap) > 5e-3))[0]
    settle = t[outside[-1] + 1] - edge if len(outside) else 0.0
    return settle * 1e9, (c1[-1] - tap) * 1e3


def leakage(corner, code, level):
    """Current the cell pushes into vctrl and c1 with pre low."""
    vdd = CORNERS[corner][1]
    body = code_sources(code, vdd) + logic("pre", "pre", 0) + f"Vctrl vctrl 0 {level}\nVc1 c1 0 {level}\n"
    plot = spice.run(vset_deck(corner, body, ".op"), folder(f"leak_{corner}_{code}_{int(level * 1000)}"),
                     "leak").plot("v(vset)")
    return float(plot["i(vctrl)"][0]), float(plot["i(vc1)"][0])


taps_cache = {}


# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

def show(name, value, digits=3):
    if value is None:
        print(f"{name} = nan")
    else:
        print(f"{name} = {value:.{digits}g}", flush=True)


def check_vset(corner):
    taps_cache[corner] = taps(corner)
    for code, value in taps_cache[corner].items():
        show(f"vset.{corner}.code{code}_v", value, 4)
    if corner == "ss":
        for code, start in ((5, 0.0), (1, 0.3), (3, 0.0), (0, 0.0)):
            settle, residue = precharge(corner, code, start)
            show(f"vset.ss.precharge_code{code}_from{int(start * 1000)}_ns", settle)
            show(f"vset.ss.precharge_code{code}_from{int(start * 1000)}_residue_mv", residue)
        worst = 0.0
        for code in (0, 1, 5):
            for level in (0.20, 0.25, 0.30):
                into_vctrl, into_c1 = leakage(corner, code, level)
                worst = max(worst, abs(into_vctrl) + abs(into_c1))
        show("vset.ss.leakage_na", worst * 1e9)


def main():
    corners = [c for c in sys.argv[1:] if c in CORNERS] or list(CORNERS)
    for corner in corners:
        check_vset(corner)


if __name__ == "__main__":
    main()
