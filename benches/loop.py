#!/usr/bin/env python3
# ==============================================================================
#  loop.py  closed transistor loop at one corner
# ==============================================================================

import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import spice, waves  # noqa: E402
from measure import corner as corner_setup  # noqa: E402

FREF = 250e6
N = 12
TARGET = N * FREF

# ------------------------------------------------------------------------------
#  Preset codes
# ------------------------------------------------------------------------------
# Band, pump and trim codes and the precharge tap that calibration would hand
# the loop at each corner, picked from the VCO bench's tuning curves. vsel 1 to
# 5 selects the taps 0.200, 0.225, 0.250, 0.275 and 0.300 V. The measured gain
# S is about 4 per volt, not the 2.5 the filter was sized for, so at C1 code 4
# (90 pF) the loop is overdamped and its slow tail (about 125 ns at tt) outlasts
# the run; C1 code 0 (38 pF) with pump code 7 gives a damping near 1.
PRESET = {
    "tt": dict(band=2, icp=7, ctrim=0, vsel=3),
    "ss": dict(band=4, icp=7, ctrim=0, vsel=3),
    "ff": dict(band=2, icp=7, ctrim=0, vsel=2),
}

# ------------------------------------------------------------------------------
#  Timing
# ------------------------------------------------------------------------------
T_PRESET = 5e-9          # ring released
T_CLOSE = 15e-9          # pump on, precharge off, divider out of reset
TAPS = {1: 0.200, 2: 0.225, 3: 0.250, 4: 0.275, 5: 0.300}
FIRST_REF = 1.15e-9      # first reference edge after loop close, 0.6 ns after fb
SETTLE = 260e-9          # run after loop close
T_STEP = 1e-12
# Larger steps stopped ASAP7 runs with a time step too small within 60 ns,
# and 2 ps costs only about 10 % more CPU than 4 ps on the running ring.
T_MAX = 2e-12


def bits(value, count=3):
    return [(value >> k) & 1 for k in range(count)]


def deck(header, netlist, codes, settle):
    p = bits(N - 8)
    band = bits(codes["band"])
    icp = bits(codes["icp"])
    ctrim = bits(codes["ctrim"])
    vsel = bits(codes["vsel"])
    params = {
        "vtsigma": 0, "fref": FREF,
        "p0": p[0], "p1": p[1], "p2": p[2],
        "band0": band[0], "band1": band[1], "band2": band[2],
        "icp0": icp[0], "icp1": icp[1], "icp2": icp[2],
        "ctrim0": ctrim[0], "ctrim1": ctrim[1], "ctrim2": ctrim[2],
        "vsel0": vsel[0], "vsel1": vsel[1], "vsel2": vsel[2],
        "vtap": TAPS[codes["vsel"]] * corner_setup.vdd() / 0.70,
        "tpreset": T_PRESET, "tclose": T_CLOSE,
        "tref": T_CLOSE + FIRST_REF,
        "tstop": T_CLOSE + settle, "tstep": T_STEP, "tmax": T_MAX,
    }
    lines = ["* guilloche closed loop", f".include {header}", f".include {netlist}",
             spice.parents("vco_ring", "divider", "guilloche_core")]
    lines += [f".param {name}={value:.6g}" for name, value in params.items()]
    lines.append((ROOT / "benches" / "loop_tran.sp").read_text())
    return "\n".join(lines), params["tstop"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="build the header here instead of signoff")
    parser.add_argument("--settle-ns", type=float, default=SETTLE * 1e9,
                        help="run length after loop close")
    for code in ("band", "icp", "ctrim", "vsel"):
        parser.add_argument(f"--{code}", type=int, help="override the preset code")
    args = parser.parse_args()

    header, netlist, name = corner_setup.inputs(args.corner)
    codes = dict(PRESET[name])
    for code in codes:
        if getattr(args, code) is not None:
            codes[code] = getattr(args, code)
    text, stop = deck(header, netlist, codes, args.settle_ns * 1e-9)
    folder = spice.run_folder("loop" + "".join(f"_{k}{v}" for k, v in codes.items()))

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = spice.run(text, folder, "loop", stop=stop)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    t = result["time"]
    vdd = corner_setup.vdd()
    half = vdd / 2
    ref = waves.crossings(t, result["v(ref)"], half, "rise")
    fb = waves.crossings(t, result["v(fb)"], half, "rise")
    ref = ref[ref > T_CLOSE]
    fb = fb[fb > T_CLOSE]
    times, errors = waves.phase_error_pairs(ref, fb)
    if abs(errors[0]) < 0.5e-9:
        raise spice.SimulationError(f"starting phase error {errors[0] * 1e12:.0f} ps is under 0.5 ns")

    # last 16 reference cycles
    window_start = ref[-17]
    vco = waves.crossings(t, result["v(ph00)"], half, "rise")
    locked = waves.locked(errors, ref, vco, target_hz=TARGET)
    static = waves.static_phase_error(errors)
    frequency = waves.frequency(vco[vco >= window_start])
    power = waves.power(t, result["i(vdd)"], vdd, window_start, ref[-1])
    try:
        acquired = waves.lock_time(times, errors) - T_CLOSE
    except ValueError:
        acquired = None

    # all twelve phases and the mode word in lock
    phases = {f"ph{k:02d}": waves.crossings(t, result[f"v(ph{k:02d})"], half, "rise")
              for k in range(12)}
    phases = {key: edges[edges >= window_start] for key, edges in phases.items()}
    lag = waves.phases_deg(phases, "ph00")
    order = [lag[f"ph{k:02d}"] for k in range(12)]
    distinct = waves.distinct_phases(order)
    spacing = waves.spacing_error_deg(order)
    bits = [result[f"v(mode{k})"] for k in range(4)]
    word = waves.mode_word(t, bits, [t[-1]], vdd)[0]
    close_index = t.searchsorted(T_CLOSE)

    print(f"locked = {int(locked)}")
    print(f"static_phase_error_ps = {abs(static) * 1e12:.3f}")
    print(f"static_phase_error_signed_ps = {static * 1e12:.3f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    if acquired is not None:
        print(f"lock_time_ns = {acquired * 1e9:.1f}")
    print(f"frequency_ghz = {frequency / 1e9:.5f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vctrl_close_mv = {result['v(xcore.vctrl)'][close_index] * 1e3:.1f}")
    print(f"vctrl_final_mv = {result['v(xcore.vctrl)'][-1] * 1e3:.1f}")
    print(f"vreg_final_mv = {result['v(xcore.vreg)'][-1] * 1e3:.1f}")
    print(f"distinct_phases_locked = {distinct}")
    print(f"spacing_error_locked_deg = {spacing:.2f}")
    print(f"mode_word_locked = {word}")
    print(f"run_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, IndexError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
