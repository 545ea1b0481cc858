#!/usr/bin/env python3
#------------------------------------------------------------------------------
# ftl_filter_check.py  FTL settling and dither behind the rdac's hold filter
#------------------------------------------------------------------------------
"""Run the model's TRACK from a frequency residue with vtune behind a first-order
filter, and print its approach, overshoot, limit cycle and dither."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from model import laws, loop  # noqa: E402
from model.params import Parameters  # noqa: E402

ROOT = HERE.parent
DEFAULT_RUN = ROOT / "build" / "signoff" / "ilcm.sim.model" / "spec" / "model"
RESIDUES_HZ = (-1e6, -0.5e6, 0.5e6, 1e6)
CYCLES = 1 << 16
TAIL = 1 << 14


def lsb_hz(params):
    band, code = loop.operating_codes(params)
    return abs(float(laws.dac_frequency(params, band, np.array([code + 1]))[0] -
                     laws.dac_frequency(params, band, np.array([code]))[0]))


def settle(params, residue_hz, cycles=CYCLES, tail=TAIL):
    """Approach (s) to within one DAC step of the offset where the FTL comes to rest (the
    tail's mean), the largest departure from it afterwards, that offset and the tail's
    peak-to-peak (Hz), with the FTL taking a residue out behind vtune's filter."""
    if cycles <= tail:
        raise ValueError("the run must be longer than its tail")
    step = lsb_hz(params)
    track = loop.track_at_lock(params, df_extra_hz=residue_hz)
    offsets = np.empty(cycles)
    for index in range(cycles):
        offsets[index] = track.df()
        track.edge()
    rest = float(np.mean(offsets[-tail:]))
    if np.ptp(offsets[-tail:]) > 2 * step:
        raise ValueError(f"the FTL still moves more than two DAC steps at the end of the run from "
                         f"{residue_hz / 1e6:+.2f} MHz")
    inside = np.nonzero(np.abs(offsets - rest) < step)[0]
    first = int(inside[0])
    return {"approach_s": first * params.t_ref, "overshoot_hz": float(np.max(np.abs(offsets[first:] - rest))),
            "rest_hz": rest, "tail_ptp_hz": float(np.ptp(offsets[-tail:])), "lsb_hz": step}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--params", type=Path, help="model_params.json of a model bench run")
    parser.add_argument("--tau", type=float, action="append",
                        help="vtune's time constant (s); repeatable; default the set's own")
    args = parser.parse_args(argv)
    path = args.params or DEFAULT_RUN / args.corner / "model_params.json"
    if not path.is_file():
        print(f"ftl_filter_check: {path} is missing", file=sys.stderr)
        return 1
    params = Parameters.load(path)
    low, high = laws.lock_range(params)
    for tau in args.tau or [params.vtune_tau_s]:
        params.vtune_tau_s = tau
        dither_s, _ = loop.dither(params)
        print(f"tau {tau * 1e6:.3g} us: dither {dither_s * 1e12:.4g} ps")
        for residue in RESIDUES_HZ:
            if not low < residue < high:
                print(f"  residue {residue / 1e6:+.2f} MHz lies outside the lock range")
                continue
            found = settle(params, residue)
            print(f"  residue {residue / 1e6:+.2f} MHz: rests at {found['rest_hz'] / 1e3:+.0f} kHz, within one "
                  f"step ({found['lsb_hz'] / 1e3:.0f} kHz) of it after {found['approach_s'] * 1e6:.1f} us, then "
                  f"at most {found['overshoot_hz'] / 1e3:.0f} kHz from it, last {TAIL} cycles "
                  f"{found['tail_ptp_hz'] / 1e3:.0f} kHz peak to peak")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
