#------------------------------------------------------------------------------
# r2_dtc_step.py  DTC fine step, coarse overlap and range
#------------------------------------------------------------------------------
"""Delay table of the DTC: fine steps at every carry, coarse overlap and range."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

FINE_BITS = 8
COARSE_TAPS = 4
FINE_TOP = 2 ** FINE_BITS - 1

# A binary array steps by more than one LSB only at a carry, so the carries and
# both ends of the fine range bound its largest and smallest step.
FINE_PAIRS = [(0, 1), (FINE_TOP - 1, FINE_TOP)] + [(2 ** k - 1, 2 ** k) for k in range(1, FINE_BITS)]
COARSE_SETTINGS = (0, 2)
PER_DECK = 10
TABLE = (0, 128, 255, 256, 512, 768, 1023)


def codes_needed():
    codes = set(TABLE)
    for coarse in COARSE_SETTINGS:
        for low, high in FINE_PAIRS:
            codes.update((coarse * 256 + low, coarse * 256 + high))
    for tap in range(COARSE_TAPS):
        codes.update((tap * 256, tap * 256 + FINE_TOP))
    return sorted(codes)


def deck(codes):
    """One DTC per code, each from its own 50 ohm reference source into a real bbpd."""
    lines = ["dtc delay per code", "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
             "Vdiv div 0 0"]
    for index, code in enumerate(codes):
        bits = " ".join("hi" if (code >> bit) & 1 else "lo" for bit in range(10))
        lines += [
            f"Vref{index} src{index} 0 pulse(0 {{vdd}} 1n 40p 40p 3.96n 8n)",
            f"Rref{index} src{index} ref{index} 50",
            f"Xdtc{index} ref{index} {bits} refd{index} vdd 0 dtc",
            f"Xpd{index} refd{index} div early{index} vdd 0 bbpd",
        ]
    lines += [".option method=trap", ".tran 1p 3.5n", ".control", "run", "let half = v(vdd)[0] / 2"]
    for index, code in enumerate(codes):
        lines += [
            f"meas tran delay{index} trig v(ref{index}) val=$&half rise=1 "
            f"targ v(refd{index}) val=$&half rise=1",
            f"let dtc_delay_ps_{code} = delay{index} * 1e12",
            f"print dtc_delay_ps_{code}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_codes(folder, codes):
    chunks = [codes[i:i + PER_DECK] for i in range(0, len(codes), PER_DECK)]

    def one(item):
        index, chunk = item
        return spice.figures(spice.run(spice.with_includes(deck(chunk)), folder, f"chunk{index}"))

    delays = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for found in pool.map(one, enumerate(chunks)):
            for key, value in found.items():
                if key.startswith("dtc_delay_ps_"):
                    delays[int(key.rsplit("_", 1)[1])] = value
    missing = [code for code in codes if code not in delays]
    if missing:
        raise spice.SimulationError(f"no delay for codes {missing}")
    return delays


def summarise(delays):
    """Figures of the delay table; a worst is taken over every listed step."""
    fine_steps = [delays[coarse * 256 + high] - delays[coarse * 256 + low]
                  for coarse in COARSE_SETTINGS for low, high in FINE_PAIRS]
    coarse_steps = [delays[(tap + 1) * 256] - delays[tap * 256] for tap in range(COARSE_TAPS - 1)]
    overlaps = [delays[tap * 256 + FINE_TOP] - delays[(tap + 1) * 256] for tap in range(COARSE_TAPS - 1)]
    return {
        "dtc_fine_step_ps": max(fine_steps),
        "dtc_fine_step_min_ps": min(fine_steps),
        "dtc_fine_range_ps": min(delays[t * 256 + FINE_TOP] - delays[t * 256] for t in range(COARSE_TAPS)),
        "dtc_coarse_step_ps": max(coarse_steps),
        "dtc_overlap_ps": min(overlaps),
        "dtc_range_ps": delays[1023] - delays[0],
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", default=str(ROOT / "build" / "runs" / "r2_dtc_step"))
    args = parser.parse_args(argv)
    folder = spice.prepare(Path(args.run) / args.corner, args.corner)
    delays = run_codes(folder, codes_needed())
    for code in TABLE:
        print(f"dtc_delay_ps_{code} = {delays[code]:.3f}")
    for key, value in summarise(delays).items():
        print(f"{key} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
