#!/usr/bin/env python3
# ==============================================================================
#  ldo_check.py  block checks of the LDO and the vset ladder
# ==============================================================================

import os
import re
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

VINS = (0.20, 0.25, 0.30)
LOADS = (0.0, 3e-3, 6e-3)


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
#  LDO benches
# ------------------------------------------------------------------------------

def open_loop_copy():
    """ldo with the amplifier's feedback gate brought out as fbx."""
    text = (SPICE / "ldo.sp").read_text()
    text = re.sub(r"^\.subckt ldo (.*)$", r".subckt ldo_open \1 fb fbx", text, flags=re.M)
    text = re.sub(r"^(Nmin1\s+\S+\s+)fb(\s)", r"\1fbx\2", text, flags=re.M)
    text = re.sub(r"^\.ends ldo\b", ".ends ldo_open", text, flags=re.M)
    return text


def ldo_deck(corner, vin, load, analysis, vin_ac=False, vdd_ac=False, loop_open=False, extra=""):
    vdd = CORNERS[corner][1]
    lines = [header(corner)]
    if loop_open:
        lines.append(open_loop_copy())
        lines.append("Xldo vin vreg en vdd 0 ibias fb fbx ldo_open")
        # 1 kH and 1 F hold the DC loop closed and open it above a few mHz
        lines.append("Lbreak fb fbx 1e3")
        lines.append("Cbreak fbx inj 1")
        lines.append("Vinj inj 0 0 ac 1")
    else:
        lines.append(f".include {SPICE / 'ldo.sp'}")
        lines.append("Xldo vin vreg en vdd 0 ibias ldo")
    lines.append(f"Vdd vdd 0 {vdd}" + (" ac 1" if vdd_ac else ""))
    lines.append(f"Ven en 0 {vdd}")
    # the bias block's 10 uA sink, as a bench stimulus
    lines.append("Ibias ibias 0 10u")
    lines.append(f"Vin vin 0 {vin}" + (" ac 1" if vin_ac else ""))
    if load > 0:
        lines.append(f"Rload vreg 0 {2 * vin / load:.6g}")
    lines.append(extra)
    lines.append(analysis)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def tag(corner, vin, load):
    return f"{corner}_vin{int(round(vin * 1000))}_{int(round(load * 1e3))}ma"


def dc_point(corner, vin, load):
    deck = ldo_deck(corner, vin, load, ".op")
    result = spice.run(deck, folder("op_" + tag(corner, vin, load)), "op")
    plot = result.plot("v(vreg)")
    return float(plot["v(vreg)"][0]), float(-plot["i(vdd)"][0])


def crossing(f, mag, phase):
    """Unity-gain frequency and phase margin of a loop gain."""
    above = np.where((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(above) == 0:
        return None, None
    k = above[0]
    x = np.log(mag[k]) / (np.log(mag[k]) - np.log(mag[k + 1]))
    fu = np.exp(np.log(f[k]) + x * (np.log(f[k + 1]) - np.log(f[k])))
    return fu, 180 + phase[k] + x * (phase[k + 1] - phase[k])


def loop_gain(corner, vin, load):
    deck = ldo_deck(corner, vin, load, ".ac dec 40 1k 20g", loop_open=True)
    plot = spice.run(deck, folder("lg_" + tag(corner, vin, load)), "lg").plot("frequency")
    f = plot["frequency"].real
    gain = -plot["v(fb)"] / plot["v(fbx)"]
    mag = np.abs(gain)
    phase = np.unwrap(np.angle(gain)) * 180 / np.pi
    fu, margin = crossing(f, mag, phase)
    return mag[0], fu, margin


def closed_loop(corner, vin, load):
    deck = ldo_deck(corner, vin, load, ".ac dec 40 1k 20g", vin_ac=True)
    plot = spice.run(deck, folder("cl_" + tag(corner, vin, load)), "cl").plot("frequency")
    f = plot["frequency"].real
    mag = np.abs(plot["v(vreg)"])
    low = np.where(mag < mag[0] / np.sqrt(2))[0]
    return (f[low[0]] if len(low) else None), 20 * np.log10(mag.max() / mag[0])


def supply_rejection(corner, vin, load):
    deck = ldo_deck(corner, vin, load, ".ac dec 40 1k 1g", vdd_ac=True)
    plot = spice.run(deck, folder("ps_" + tag(corner, vin, load)), "ps").plot("frequency")
    f = plot["frequency"].real
    rejection = -20 * np.log10(np.abs(plot["v(vreg)"]))
    band = f <= 10e6
    at = lambda x: float(np.interp(np.log10(x), np.log10(f), rejection))
    return at(1e6), at(10e6), float(rejection[band].min())


def noise(corner, vin, load):
    """vreg noise divided by the DC gain of 2, so referred to vctrl."""
    deck = ldo_deck(corner, vin, load, ".noise v(vreg) Vin dec 20 1k 1g", vin_ac=True)
    plot = spice.run(deck, folder("no_" + tag(corner, vin, load)), "no").plot("onoise_spectrum")
    f = plot["frequency"].real
    density = plot["onoise_spectrum"].real / 2
    at = lambda x: float(np.interp(np.log10(x), np.log10(f), density))
    return at(1e6), at(10e6), float(density[f >= 1e6].max())


def load_step(corner, vin):
    """3 to 6 mA at 100 ns and back at 300 ns, switched by an NMOS."""
    vdd = CORNERS[corner][1]
    half = 2 * vin / 3e-3
    extra = "\n".join([
        f"Rbase vreg 0 {half:.6g}",
        f"Rstep vreg sw {half:.6g}",
        "Nsw sw gs 0 0 nmos_lvt nfin=400 l=20n delvtrand={agauss(0,vtsigma,1)}",
        f"Vgs gs_s 0 PULSE(0 {vdd} 100n 20p 20p 200n 1u)",
        "Rgs gs_s gs 100",
        ".option method=trap",
    ])
    deck = ldo_deck(corner, vin, 0, ".tran 5p 500n 0 10p", extra=extra)
    result = spice.run(deck, folder(f"st_{corner}_vin{int(vin * 1000)}"), "st", stop=500e-9)
    t, v = result["time"], result["v(vreg)"]
    before = v[(t > 80e-9) & (t < 100e-9)].mean()
    heavy = v[(t > 280e-9) & (t < 300e-9)].mean()
    after = v[t > 480e-9].mean()
    window = (t > 100e-9) & (t < 300e-9)
    outside = np.where(window & (np.abs(v - heavy) > 0.01 * heavy))[0]
    settle = t[outside[-1]] - 100e-9 if len(outside) else 0.0
    return dict(droop_mv=(before - v[window].min()) * 1e3,
                overshoot_mv=(v[t > 300e-9].max() - after) * 1e3,
                settle_ns=settle * 1e9,
                load_reg_mv=(before - heavy) * 1e3)


def switching_load(corner, vin):
    """3 mA in a resistor plus a 0 to 6 mA square current at 3 GHz."""
    extra = "\n".join([
        f"Rbase vreg 0 {2 * vin / 3e-3:.6g}",
        "Iring vreg 0 PULSE(0 6m 0 10p 10p 157p 333.3p)",
        ".option method=trap",
    ])
    deck = ldo_deck(corner, vin, 0, ".tran 2p 60n 0 5p", extra=extra)
    result = spice.run(deck, folder(f"sw_{corner}_vin{int(vin * 1000)}"), "sw", stop=60e-9)
    t, v = result["time"], result["v(vreg)"]
    tail = t > 50e-9
    mean = np.trapezoid(v[tail], t[tail]) / (t[tail][-1] - t[tail][0])
    return dict(mean_error_pct=(mean / (2 * vin) - 1) * 100, ripple_mv=(v[tail].max() - v[tail].min()) * 1e3)


def quiescent(corner):
    vdd = CORNERS[corner][1]
    on = ldo_deck(corner, 0.25, 0, ".op")
    off = on.replace(f"Ven en 0 {vdd}", "Ven en 0 0")
    out = {}
    for name, deck in (("on", on), ("off", off)):
        plot = spice.run(deck, folder(f"iq_{corner}_{name}"), "iq").plot("v(vreg)")
        out[name] = (float(-plot["i(vdd)"][0]), float(plot["v(vreg)"][0]))
    return out


def least_load(corner, vin, limit=0.02):
    """Smallest resistive load that holds vreg within limit of 2 vin."""
    for load in (0.1e-3, 0.25e-3, 0.5e-3, 1e-3, 1.5e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3):
        vreg, _ = dc_point(corner, vin, load)
        if abs(vreg / (2 * vin) - 1) <= limit:
            return load
    return None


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


def check_ldo(corner):
    for vin in VINS:
        for load in LOADS:
            key = f"ldo.{corner}.vin{int(round(vin * 1000))}.{int(round(load * 1e3))}ma"
            vreg, idd = dc_point(corner, vin, load)
            show(f"{key}.vreg_v", vreg, 4)
            show(f"{key}.error_pct", (vreg / (2 * vin) - 1) * 100)
            dc_gain, fu, margin = loop_gain(corner, vin, load)
            show(f"{key}.loop_gain_dc", dc_gain)
            show(f"{key}.unity_mhz", fu and fu / 1e6)
            show(f"{key}.phase_margin_deg", margin)
            bandwidth, peak = closed_loop(corner, vin, load)
            show(f"{key}.bandwidth_mhz", bandwidth and bandwidth / 1e6)
            show(f"{key}.peaking_db", peak, 2)
            r1, r10, rmin = supply_rejection(corner, vin, load)
            show(f"{key}.psrr_1mhz_db", r1)
            show(f"{key}.psrr_10mhz_db", r10)
            show(f"{key}.psrr_worst_db", rmin)
    for vin in VINS:
        n1, n10, nmax = noise(corner, vin, 6e-3)
        key = f"ldo.{corner}.vin{int(round(vin * 1000))}.6ma"
        show(f"{key}.noise_1mhz_nv", n1 * 1e9)
        show(f"{key}.noise_10mhz_nv", n10 * 1e9)
        show(f"{key}.noise_max_above_1mhz_nv", nmax * 1e9)
    for vin in (0.20, 0.30):
        step = load_step(corner, vin)
        for name, value in step.items():
            show(f"ldo.{corner}.vin{int(round(vin * 1000))}.step_{name}", value)
    for vin in (0.20, 0.30):
        for name, value in switching_load(corner, vin).items():
            show(f"ldo.{corner}.vin{int(round(vin * 1000))}.ring_{name}", value)
    q = quiescent(corner)
    show(f"ldo.{corner}.idd_noload_ua", q["on"][0] * 1e6)
    show(f"ldo.{corner}.idd_off_ua", q["off"][0] * 1e6)
    show(f"ldo.{corner}.vreg_off_mv", q["off"][1] * 1e3)
    for vin in VINS:
        least = least_load(corner, vin)
        show(f"ldo.{corner}.vin{int(round(vin * 1000))}.least_load_ma", least and least * 1e3)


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
    blocks = [b for b in sys.argv[1:] if b in ("ldo", "vset")] or ["ldo", "vset"]
    for corner in corners:
        if "vset" in blocks:
            check_vset(corner)
        if "ldo" in blocks:
            check_ldo(corner)


if __name__ == "__main__":
    main()
