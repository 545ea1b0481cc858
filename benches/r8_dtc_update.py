#------------------------------------------------------------------------------
# r8_dtc_update.py  DTC code change while an edge is in the line
#------------------------------------------------------------------------------
"""Change the DTC code 0.3 to 0.8 ns after ref and count the refd edges."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 8e-9
FIRST = 1e-9
CHANGES = (0.3e-9, 0.55e-9, 0.8e-9)
CASES = {"carry": (255, 256), "fine": (300, 301)}
STOP = FIRST + 2 * PERIOD + 3e-9


def bit_source(name, node, old, new, change):
    """The logic's register output for one code bit, 40 ps edges behind 200 ohm."""
    level = lambda on: "{vdd}" if on else "0"
    if old == new:
        return [f"V{name} {node} 0 {level(old)}"]
    start = FIRST + PERIOD + change
    return [f"V{name} {name}_src 0 pwl(0 {level(old)} {start:.4e} {level(old)} "
            f"{start + 40e-12:.4e} {level(new)})",
            f"R{name} {name}_src {node} 200"]


def deck(instances):
    lines = ["dtc code update under an edge", "Vdd vdd 0 {vdd}", "Vdiv div 0 0"]
    for index, (old, new, change) in enumerate(instances):
        bits = []
        for bit in range(10):
            node = f"code{index}_{bit}"
            lines += bit_source(f"b{index}_{bit}", node, (old >> bit) & 1, (new >> bit) & 1, change)
            bits.append(node)
        lines += [
            f"Vref{index} src{index} 0 pulse(0 {{vdd}} {FIRST:.1e} 40p 40p 3.96n {PERIOD:.1e})",
            f"Rref{index} src{index} ref{index} 50",
            f"Xdtc{index} ref{index} {' '.join(bits)} refd{index} vdd 0 dtc",
            f"Xpd{index} refd{index} div early{index} vdd 0 bbpd",
        ]
    lines += [".option method=trap", f".tran 1p {STOP:.3e}", ".control", "run", "let half = v(vdd)[0] / 2"]
    for index in range(len(instances)):
        for edge in (1, 2, 3):
            lines += [f"meas tran rise{index}_{edge} when v(refd{index})=$&half rise={edge}",
                      f"let t{index}_{edge} = rise{index}_{edge} * 1e12",
                      f"print t{index}_{edge}"]
        lines += [f"meas tran ref{index} when v(ref{index})=$&half rise=2",
                  f"let r{index} = ref{index} * 1e12", f"print r{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", default=str(ROOT / "build" / "runs" / "r8_dtc_update"))
    args = parser.parse_args(argv)
    folder = spice.prepare(Path(args.run) / args.corner, args.corner)

    # static references, then every change time of every case
    instances = []
    for old, new in CASES.values():
        instances += [(old, old, 0.0), (new, new, 0.0)]
        instances += [(old, new, change) for change in CHANGES]
    found = spice.figures(spice.run(spice.with_includes(deck(instances)), folder, "update"))

    def delay(index, edge):
        return found[f"t{index}_{edge}"] - found[f"r{index}"] - (edge - 2) * PERIOD * 1e12

    edges, error, late_error = 1, 0.0, 0.0
    for case, (old, new) in enumerate(CASES.values()):
        base = case * (2 + len(CHANGES))
        old_delay, new_delay = delay(base, 2), delay(base + 1, 2)
        for offset in range(len(CHANGES)):
            index = base + 2 + offset
            second, third = delay(index, 2), delay(index, 3)
            # a rise before the changed cycle, or a third one inside it, is an extra edge
            if found[f"t{index}_1"] > found[f"r{index}"] or third < 0:
                edges = max(edges, 2)
            error = max(error, min(abs(second - old_delay), abs(second - new_delay)))
            late_error = max(late_error, abs(third - new_delay))
        print(f"r8_delay_old_ps_{case} = {old_delay:.3f}")
        print(f"r8_delay_new_ps_{case} = {new_delay:.3f}")
    print(f"r8_edges = {edges}")
    print(f"r8_err_ps = {error:.3f}")
    print(f"r8_next_err_ps = {late_error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
