#!/usr/bin/env python3
#------------------------------------------------------------------------------
# bias_restart.py  Bias restart, power and vref testbench
#------------------------------------------------------------------------------
"""Wake the bias from standby, and print its restart time, power and vref."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

LEAVES = ["bias"]
OUTPUTS = ("gblc", "qdl", "qdf", "c2c0", "c2c1", "c2c2", "c2c3", "c2cf", "c2cd")

# Each output feeds its consumer's diode (W, L in um)
DIODES = {"gblc": (4, 0.5), "qdl": (4, 0.26), "qdf": (4, 0.26)}
C2C_DIODE = (4, 0.26)

# Timeline (ns)
WAKE_NS = 20
ACTIVE_NS = 2020            # settled values 2 us after wake
SLEEP_NS = 2100
STOP_NS = 2140
EDGE_PS = 40
SETTLE_TOLERANCE = 0.01
SUPPLY_STEP = 0.01
EARLY_NS = 50               # after wake, for the error against the settled values
EARLY_WINDOW_NS = 2
SETTLED_WINDOW_NS = 20

DC_LINE = re.compile(r"^dc\s+(nominal|high|low|standby)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def loads():
    lines = ["* consumer diodes, each with 20 fF for its mirror gates and the route"]
    for name in OUTPUTS:
        width, length = DIODES.get(name, C2C_DIODE)
        area = width * 0.34
        perimeter = 2 * (width + 0.34)
        lines += [
            f"Vsense_{name} ibias_{name} load_{name} 0",
            f"XNload_{name} load_{name} load_{name} vss vss sg13_lv_nmos w={width}u l={length}u ng=1 "
            f"as={area:.3g}p ad={area:.3g}p ps={perimeter:.3g}u pd={perimeter:.3g}u",
            f"Cload_{name} load_{name} vss 20f",
        ]
    lines += [
        "",
        "* tank centre tap and the rdac's ladder rail buffer on vref",
        "XRcentre vref centre vss rppd w=2u l=3.6u",
        "XCcentre centre vss cap_cmim w=80u l=80u",
        "Cgate vref vss 30f",
    ]
    return lines


def bias_instance():
    return "Xbias en " + " ".join(f"ibias_{name}" for name in OUTPUTS) + " vref vdd vss bias"


def restart_deck(includes):
    lines = ["bias restart", includes, ""]
    lines += [
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        "",
        "* enable from a logic gate: standby, wake, standby",
        f"Venable enable_source 0 pwl(0 0 {WAKE_NS}n 0 {WAKE_NS * 1000 + EDGE_PS}p {{vdd}} "
        f"{SLEEP_NS}n {{vdd}} {SLEEP_NS * 1000 + EDGE_PS}p 0)",
        "Renable enable_source en 200",
        "Cenable en vss 5f",
        "",
        bias_instance(),
        "",
    ]
    lines += loads()
    saves = ["i(vsupply)", "v(vdd)", "v(vref)"] + [f"i(vsense_{name})" for name in OUTPUTS]
    lines += [
        "",
        ".nodeset v(xbias.vbp)=0.59 v(xbias.vbn)=0.38",
        ".option method=trap",
        ".control",
        "save " + " ".join(saves),
        # at 100 ps trap's step-to-step ringing on the sensed currents reached 1.1 % at fast
        f"tran 10p {STOP_NS}n 0 50p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata bias_restart.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dc_deck(includes):
    lines = ["bias operating points", includes, "", "Vsupply vdd 0 {vdd}", "Vground vss 0 0",
             "Venable en 0 {vdd}", "", bias_instance(), ""]
    lines += loads()
    high, low = 1 + SUPPLY_STEP, 1 - SUPPLY_STEP
    probe = "$&v(vref) $&v(vdd) $&i(vsupply)"
    lines += [
        "",
        ".nodeset v(xbias.vbp)=0.59 v(xbias.vbn)=0.38",
        ".control",
        "op",
        "let supply = v(vdd)",
        "set level = $&supply",
        f'echo "dc nominal {probe}"',
        f"let high = supply * {high}",
        "set high = $&high",
        f"let low = supply * {low}",
        "set low = $&low",
        "alter Vsupply dc = $high",
        "op",
        f'echo "dc high {probe}"',
        "alter Vsupply dc = $low",
        "op",
        f'echo "dc low {probe}"',
        "alter Vsupply dc = $level",
        "alter Venable dc = 0",
        "op",
        f'echo "dc standby {probe}"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def settling_time(time, current, start, stop, tolerance=SETTLE_TOLERANCE, final=None):
    """Time after start at which current last leaves tolerance of final, by default its
    value at stop."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise ValueError("settling window holds too few samples")
    t, i = time[window], current[window]
    final = i[-1] if final is None else final
    if not np.isfinite(final) or abs(final) <= 0:
        raise ValueError("no final current to settle to")
    outside = np.nonzero(np.abs(i / final - 1) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    settled = t[outside[-1] + 1]
    # a tail shorter than a tenth of the window means the value was still moving
    if t[-1] - settled < 0.1 * (t[-1] - t[0]):
        raise ValueError("current never settles inside the window")
    return settled - start


def average(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise ValueError("averaging window holds too few samples")
    return np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0])


def read_table(path):
    """Columns of an ngspice wrdata file with vector names, keyed by lower-case name."""
    rows = Path(path).read_text().splitlines()
    if len(rows) < 3:
        raise ValueError(f"{path}: no data")
    names = [name.lower() for name in rows[0].split()]
    data = np.array([[float(value) for value in row.split()] for row in rows[1:] if row.strip()])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the header")
    return {name: data[:, index] for index, name in enumerate(names)}


def early_error(time, value, at, settled, width=EARLY_WINDOW_NS * 1e-9):
    """Average of value over width about time at, less its average over the settled
    window. Trap's step-to-step ringing on the sensed currents reaches 0.2 %, so no
    single sample is taken."""
    start, stop = settled
    if not time[0] <= at - width / 2 or not at + width / 2 < start:
        raise ValueError("the early window lies outside the run or after the settled window")
    final = average(time, value, start, stop)
    early = average(time, value, at - width / 2, at + width / 2)
    if not np.isfinite(early) or not np.isfinite(final):
        raise ValueError("no value to compare")
    return early - final, final


def restart(columns):
    """Restart time (ns), delivered current (uA), power (uW) and the early errors of
    vref (V) and gblc's current (fraction) of one wake."""
    time = columns["time"]
    outputs = [columns[f"i(vsense_{name})"] for name in OUTPUTS]
    wake = (WAKE_NS + EDGE_PS * 0.5e-3) * 1e-9
    settle_stop = ACTIVE_NS * 1e-9
    active = (ACTIVE_NS - SETTLED_WINDOW_NS) * 1e-9, ACTIVE_NS * 1e-9
    times = [settling_time(time, current, wake, settle_stop, final=average(time, current, *active))
             for current in outputs]
    slowest = int(np.argmax(times))
    early = wake + EARLY_NS * 1e-9
    vref_error, _ = early_error(time, columns["v(vref)"], early, active)
    gblc_error, gblc = early_error(time, outputs[0], early, active)
    if not abs(gblc) > 0:
        raise ValueError("gblc's output carries no current")
    sleep = (STOP_NS - 20) * 1e-9, STOP_NS * 1e-9
    vdd = columns["v(vdd)"].mean()
    supply = -columns["i(vsupply)"]
    delivered = np.array([average(time, current, *active) for current in outputs])
    total_uw = vdd * average(time, supply, *active) * 1e6
    return {
        "restart_ns": times[slowest] * 1e9,
        "slowest": slowest,
        "out_ua": delivered,
        "total_uw": total_uw,
        "core_uw": total_uw - vdd * delivered.sum() * 1e6,
        "standby_uw": vdd * average(time, supply, *sleep) * 1e6,
        "vref_early_v": vref_error,
        "gblc_early": gblc_error / gblc,
    }


def dc_figures(text):
    """vref, its supply sensitivity (mV/V), and active and standby power from the DC runs."""
    found = {}
    for case, vref, vdd, current in DC_LINE.findall(text):
        found[case] = (float(vref), float(vdd), float(current))
    for case in ("nominal", "high", "low", "standby"):
        if case not in found:
            raise ValueError(f"DC run {case} missing")
    (v_high, s_high, _), (v_low, s_low, _) = found["high"], found["low"]
    if not s_high > s_low:
        raise ValueError("supply run did not move the supply")
    vref, vdd, _ = found["nominal"]
    return {
        "vref_v": vref,
        "vref_supply_mv_per_v": (v_high - v_low) / (s_high - s_low) * 1e3,
        "vref_standby_v": found["standby"][0],
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", help="run folder (default build/runs/bias_restart/CORNER)")
    args = parser.parse_args(argv)

    folder, corner, _ = spice.bench_folder("bias_restart", args.corner, LEAVES, args.run)
    includes = spice.includes(folder)

    figures = dc_figures(spice.run(dc_deck(includes), folder, "bias_dc"))
    spice.run(restart_deck(includes), folder, "bias_restart")
    run = restart(read_table(Path(folder) / "bias_restart.txt"))
    figures["bias_restart_ns"] = run["restart_ns"]
    figures["bias_restart_output"] = float(run["slowest"])
    figures["bias_out_gblc_ua"] = run["out_ua"][0] * 1e6
    figures["bias_out_c2c_ua"] = run["out_ua"][3] * 1e6
    figures["bias_core_uw"] = run["core_uw"]
    figures["bias_total_uw"] = run["total_uw"]
    figures["bias_standby_uw"] = run["standby_uw"]
    figures["bias_vref_early_mv"] = run["vref_early_v"] * 1e3
    figures["bias_gblc_early_pct"] = run["gblc_early"] * 100

    print(f"corner = {corner}")
    print(f"slowest output = {OUTPUTS[run['slowest']]}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
