#------------------------------------------------------------------------------
# bbpd_offset.py  Detector offset by bisection of the div edge
#------------------------------------------------------------------------------
"""Find the div-to-refd time at which bbpd flips, by bisection over a few runs."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Bench timing (s)
REFD_EDGE = 9e-9
EDGE = 30e-12
READ_AT = REFD_EDGE + 7.5e-9
STOP = 17e-9
POINTS = 9
ROUNDS = 4
SPAN = 40e-12


def deck(offsets):
    """One detector per offset; div rises at refd's edge plus the offset."""
    lines = [
        "bbpd offset bisection",
        "Vdd vdd 0 {vdd}",
        ".param edge=30p",
    ]
    for index, offset in enumerate(offsets):
        start = REFD_EDGE + offset
        lines += [
            f"* detector {index}, div offset {offset * 1e12:.4f} ps",
            f"Vrefd{index} refd_src{index} 0 pulse(0 {{vdd}} 1n {{edge}} {{edge}} 3.97n 8n)",
            f"Rrefd{index} refd_src{index} refd{index} 100",
            f"Vdiv{index} div_src{index} 0 pwl(0 0 {start:.6e} 0 {start + EDGE:.6e} {{vdd}})",
            f"Rdiv{index} div_src{index} div{index} 500",
            f"Xpd{index} refd{index} div{index} early{index} vdd 0 bbpd",
            f"Xreg{index} q{index} qn{index} refd_src{index} early{index} vdd vdd 0 sg13g2_dfrbp_1",
        ]
    lines += [".option method=trap", f".tran 1p {STOP:.3e} 0 5p", ".control", "run", "rusage all",
              "let half = v(vdd)[0] / 2"]
    for index in range(len(offsets)):
        lines += [
            f"meas tran trefd{index} when v(refd{index})=$&half cross=3",
            f"meas tran tdiv{index} when v(div{index})=$&half cross=1",
            f"meas tran vearly{index} find v(early{index}) at={READ_AT:.4e}",
            f"let skew{index} = (tdiv{index} - trefd{index}) * 1e12",
            f"print skew{index} vearly{index}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(folder, corner, offsets, name, vdd, includes=None):
    """Skew (ps) and decision of each detector; raises on a missing or unsettled one.

    includes: the model and cell lines to use in place of the run folder's usual ones.
    """
    if includes is None:
        text = spice.run(spice.with_includes(deck(offsets)), folder, name)
    else:
        title, rest = deck(offsets).split("\n", 1)
        text = spice.run(f"{title}\n{includes}\n{rest}", folder, name)
    found = spice.figures(text)
    results = []
    for index in range(len(offsets)):
        skew = found.get(f"skew{index}")
        level = found.get(f"vearly{index}")
        if skew is None or level is None:
            raise spice.SimulationError(f"{name}: detector {index} has no measurement")
        if 0.1 * vdd < level < 0.9 * vdd:
            decision = None
        else:
            decision = level > 0.5 * vdd
        results.append((skew, decision))
    return results


def bracket(results):
    """Last early (div ahead) and first late decision, in order of skew."""
    ordered = sorted(results)
    for (skew_a, early_a), (skew_b, early_b) in zip(ordered, ordered[1:]):
        if early_a is True and early_b is False:
            return skew_a, skew_b
    raise ValueError("no single early-to-late flip among " +
                     ", ".join(f"{s:.3f}:{d}" for s, d in ordered))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", default=str(ROOT / "build" / "runs" / "bbpd_offset"))
    args = parser.parse_args(argv)
    vdd = spice.CORNERS[args.corner]["vdd"]
    folder = spice.prepare(Path(args.run) / args.corner, args.corner)

    # bisection rounds
    low, high = -SPAN / 2, SPAN / 2
    unsettled = 0
    for round_index in range(ROUNDS):
        step = (high - low) / (POINTS - 1)
        offsets = [low + step * k for k in range(POINTS)]
        results = measure(folder, args.corner, offsets, f"round{round_index}", vdd)
        unsettled += sum(1 for _, decision in results if decision is None)
        settled = [(s, d) for s, d in results if d is not None]
        skew_early, skew_late = bracket(settled)
        by_skew = {s: o for (s, _), o in zip(results, offsets)}
        low, high = by_skew[skew_early], by_skew[skew_late]

    # figures
    print(f"bbpd_offset_ps = {(skew_early + skew_late) / 2:.4f}")
    print(f"bbpd_resolved_ps = {skew_late - skew_early:.4f}")
    print(f"bbpd_unsettled = {unsettled}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
