#!/usr/bin/env python3
#------------------------------------------------------------------------------
# r8_dtc_update.py  DTC code change while an edge is in the line
#------------------------------------------------------------------------------
"""Change the DTC code 0.3 to 0.8 ns after ref and count the refd edges.

The code passes the logic's register on the falling edge of ref (kit flip-flops),
as in the loop. Two more cases change the DTC pins themselves just after the
falling edge and late in the low half, to show that the line hides the change
and settles before the next rising edge. The carry is also changed at the pins
under the rising edge, without the register, to show what the register prevents.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

# ------------------------------------------------------------------------------
# Bench plan
# ------------------------------------------------------------------------------
BITS = 10
PERIOD = 8e-9
FIRST_EDGE = 1e-9
CHANGED = FIRST_EDGE + PERIOD      # rising edge of the cycle in which the code changes
REF_EDGE = 40e-12
REF_R = 50
CODE_R = 200                       # the logic register's output, 40 ps edges
CODE_EDGE = 40e-12
MAX_STEP = 5e-12
STOP = CHANGED + PERIOD + 3.5e-9
CASES = {"carry": (255, 256), "fine": (300, 301)}
REGISTER_CHANGES = (0.3e-9, 0.55e-9, 0.8e-9)     # after the rising edge, at the register's input
PIN_CHANGES = (0.1e-9, 1.0e-9)                   # after the falling edge, at the DTC pins
UNREGISTERED_CASE = "carry"                      # changed at the pins after the rising edge
LEAVES = ("dtc", "bbpd")


def plan():
    """Instances as (case, old, new, kind, change). kind is register or pin, each
    with its own static references, because the pins' drive moves the delay by
    up to 0.2 ps, or unregistered, which shares the pin references. A pin change
    is timed from the falling edge of the changed cycle."""
    found = []
    for case, (old, new) in CASES.items():
        for kind, changes in (("register", REGISTER_CHANGES), ("pin", PIN_CHANGES)):
            found += [(case, old, old, "static_" + kind, 0.0), (case, new, new, "static_" + kind, 0.0)]
            found += [(case, old, new, kind, change) for change in changes]
    old, new = CASES[UNREGISTERED_CASE]
    found += [(UNREGISTERED_CASE, old, new, "unregistered", change - PERIOD / 2) for change in REGISTER_CHANGES]
    return found


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def step_source(name, node, old, new, start, vdd):
    """A code bit from the logic: a level, or one step at start, behind CODE_R."""
    if old == new:
        return [f"v{name} {name}_s 0 {old * vdd:.4g}", f"r{name} {name}_s {node} {CODE_R}"]
    return [f"v{name} {name}_s 0 pwl(0 {old * vdd:.4g} {start:.6e} {old * vdd:.4g} "
            f"{start + CODE_EDGE / 0.8:.6e} {new * vdd:.4g})",
            f"r{name} {name}_s {node} {CODE_R}"]


def deck(instances, includes, vdd):
    rise = REF_EDGE / 0.8
    lines = ["dtc code update under an edge", includes, "", "* options", ".option method=trap", "",
             "* sources", f"vsup vdd 0 {vdd}", "vdiv div_s 0 0", "rdiv div_s div 1k",
             f"vreset reset_s 0 pwl(0 0 0.4n 0 0.45n {vdd})", "rreset reset_s reset 1k", ""]
    for index, (case, old, new, kind, change) in enumerate(instances):
        lines.append(f"* {case}, {old} to {new}, {kind} {change * 1e9:.2f} ns")
        lines += [f"vref{index} ref_s{index} 0 pulse(0 {vdd} {FIRST_EDGE:.4g} {rise:.4g} {rise:.4g} "
                  f"{PERIOD / 2 - rise:.4g} {PERIOD:.4g})",
                  f"rref{index} ref_s{index} ref{index} {REF_R}"]
        first, last = CASES[case]
        pins = []
        for bit in range(BITS):
            before, after = (old >> bit) & 1, (new >> bit) & 1
            pin = f"pin{index}_{bit}"
            pins.append(pin)
            if kind.endswith("register") and (first >> bit) & 1 != (last >> bit) & 1:
                # the logic's falling-edge register, on its own clock inverter
                code = f"code{index}_{bit}"
                lines += step_source(f"c{index}_{bit}", code, before, after, CHANGED + change, vdd)
                lines.append(f"xreg{index}_{bit} {pin} clkn{index} {code} reset vdd 0 sg13g2_dfrbpq_1")
            elif kind in ("pin", "unregistered"):
                start = CHANGED + PERIOD / 2 + change
                lines += step_source(f"c{index}_{bit}", pin, before, after, start, vdd)
            else:
                lines += step_source(f"c{index}_{bit}", pin, before, before, 0.0, vdd)
        # every instance carries the register's clock inverter on ref, so that
        # the static delays see the same load
        lines.append(f"xclk{index} clkn{index} ref{index} vdd 0 sg13g2_inv_2")
        lines += [f"xdut{index} ref{index} {' '.join(pins)} refd{index} vdd 0 dtc",
                  f"xpd{index} refd{index} div early{index} vdd 0 bbpd", ""]
    saves = " ".join(f"v(ref{i}) v(refd{i})" for i in range(len(instances)))
    lines += ["* analysis", ".control", f"tran 1p {STOP:.4g} 0 {MAX_STEP:.4g}", "rusage all",
              "set wr_singlescale", f"wrdata update.txt {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def cycle_edges(time, ref, refd, vdd):
    """refd rising edges (s after their ref edge) of the changed cycle and the next.

    Returns (edges of the changed cycle, delay of the changed cycle's first edge,
    delay of the next cycle). Every cycle must hold a refd edge.
    """
    rises = measure.crossings(time, ref, 0.5 * vdd, "rise")
    outs = measure.crossings(time, refd, 0.5 * vdd, "rise")
    changed = rises[np.abs(rises - CHANGED) < PERIOD / 4]
    later = rises[np.abs(rises - CHANGED - PERIOD) < PERIOD / 4]
    if changed.size != 1 or later.size != 1:
        raise measure.MeasureError(f"{changed.size} and {later.size} ref edges at the judged cycles")
    inside = outs[(outs > changed[0]) & (outs < later[0])]
    after = outs[outs > later[0]]
    if inside.size == 0 or after.size == 0:
        raise measure.MeasureError("a judged cycle has no refd edge")
    return int(inside.size), float(inside[0] - changed[0]), float(after[0] - later[0])


def judge(found, plan_rows):
    """Worst figures over the changing instances.

    found: one (edges, delay, next delay) per instance of plan_rows. A changed
    cycle's delay is compared with the nearer static delay of its case, and the
    next cycle's with the new code's static delay. Returns a dict in seconds and
    counts, with the worst of each kind of change.
    """
    static = {}
    for (case, old, new, kind, _), (_, delay, later) in zip(plan_rows, found):
        if kind.startswith("static_"):
            static[(kind[7:], case, old)] = (delay, later)
    figures = {}
    for (case, old, new, kind, change), (edges, delay, later) in zip(plan_rows, found):
        if kind.startswith("static_"):
            continue
        drive = "pin" if kind == "unregistered" else kind
        if (drive, case, old) not in static or (drive, case, new) not in static:
            raise measure.MeasureError(f"no static delay for case {case} of kind {kind}")
        error = min(abs(delay - static[(drive, case, old)][0]), abs(delay - static[(drive, case, new)][0]))
        late_error = abs(later - static[(drive, case, new)][1])
        worst = figures.setdefault(kind, {"edges": 0, "err": 0.0, "next_err": 0.0})
        worst["edges"] = max(worst["edges"], edges)
        worst["err"] = max(worst["err"], error)
        worst["next_err"] = max(worst["next_err"], late_error)
    for kind, worst in figures.items():
        worst["fewest_edges"] = min(edges for row, (edges, _, _) in zip(plan_rows, found) if row[3] == kind)
    return figures, static


def run(folder, includes, vdd, name="update"):
    """Simulate every instance of plan() and return (plan rows, judge())."""
    rows = plan()
    spice.run(deck(rows, includes, vdd), folder, name)
    table = Path(folder) / "update.txt"
    if not table.is_file():
        raise spice.SimulationError(f"{name}: no table")
    data = np.loadtxt(table, ndmin=2)
    table.rename(Path(folder) / f"{name}.txt")
    if data.shape[1] != 1 + 2 * len(rows):
        raise measure.MeasureError(f"{name}: table of shape {data.shape}")
    data = data[np.append(np.diff(data[:, 0]) > 0, True)]
    found = [cycle_edges(data[:, 0], data[:, 1 + 2 * i], data[:, 2 + 2 * i], vdd) for i in range(len(rows))]
    return rows, found, judge(found, rows)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", help="run folder (default build/runs/r8_dtc_update/CORNER)")
    args = parser.parse_args(argv)
    folder, _, vdd = spice.bench_folder("r8_dtc_update", args.corner, LEAVES, args.run)
    rows, found, (figures, static) = run(folder, spice.includes(folder), vdd)

    for (kind, case, code), (delay, _) in sorted(static.items()):
        print(f"r8_static_ps_{kind}_{code} = {delay * 1e12:.3f}")
    for row, (edges, delay, later) in zip(rows, found):
        case, old, new, kind, change = row
        if not kind.startswith("static_"):
            after_rise = change + PERIOD / 2 if kind == "unregistered" else change
            tag = f"{case}_{kind}_{int(round(after_rise * 1e12))}"
            print(f"r8_delay_ps_{tag} = {delay * 1e12:.3f}")
            print(f"r8_edges_{tag} = {edges}")
    for kind in ("register", "pin", "unregistered"):
        worst = figures[kind]
        print(f"r8_{kind}_edges = {worst['edges']}")
        print(f"r8_{kind}_fewest_edges = {worst['fewest_edges']}")
        print(f"r8_{kind}_err_ps = {worst['err'] * 1e12:.3f}")
        print(f"r8_{kind}_next_err_ps = {worst['next_err'] * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
