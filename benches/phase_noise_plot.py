#!/usr/bin/env python3
#------------------------------------------------------------------------------
# phase_noise_plot.py  Phase noise by source from a model bench run
#------------------------------------------------------------------------------
"""Draw free-running and locked L(f) by source from the model bench's fitted set."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from model import loop, noise  # noqa: E402
from model.params import Parameters  # noqa: E402

ROOT = HERE.parent
DEFAULT_RUN = ROOT / "build" / "signoff" / "ilcm.sim.model" / "spec" / "model"
FREE_COLOURS = {"core": "tab:blue", "coil": "tab:cyan", "flicker": "tab:purple", "vtune": "tab:red"}
LOCKED_COLOURS = {"reference": "tab:green", "pulsegen": "tab:olive", "dividers": "tab:brown"}
FLOOR_DBC = -200.0


def curves(params, freq):
    """L(f) in dBc/Hz at the tank's carrier: free-running and locked sums, and each source."""
    free = noise.oscillator_sources(params, freq)
    locked = noise.locked_sources(params, freq)
    carrier = params.f_target

    def level(density):
        return np.maximum(noise.phase_noise_dbc(np.maximum(density, 1e-60), carrier), FLOOR_DBC)

    return {
        "free": {name: level(density) for name, density in free.items()},
        "free_total": level(sum(free.values())),
        "locked": {name: level(density) for name, density in locked.items()},
        "locked_total": level(sum(locked.values())),
    }


def draw(params, label, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = noise.frequencies()
    found = curves(params, freq)
    figure, axes = plt.subplots(figsize=(9.5, 4.6), dpi=72)
    axes.semilogx(freq, found["free_total"], color="black", linewidth=2, label="free-running, sum")
    for name, colour in FREE_COLOURS.items():
        axes.semilogx(freq, found["free"][name], color=colour, linestyle="--", label=f"free-running, {name}")
    axes.semilogx(freq, found["locked_total"], color="tab:orange", linewidth=2, label="locked, sum")
    for name, colour in FREE_COLOURS.items():
        axes.semilogx(freq, found["locked"][name], color=colour, linestyle=":")
    for name, colour in LOCKED_COLOURS.items():
        axes.semilogx(freq, found["locked"][name], color=colour, linestyle="-.", label=f"locked, {name}")
    lowest = min(float(np.min(found["locked_total"])), float(np.min(found["free_total"])))
    axes.set_ylim(max(FLOOR_DBC, 10 * math.floor(lowest / 10) - 20), 10 * math.ceil(
        float(np.max(found["free_total"])) / 10) + 10)
    axes.set_xlim(freq[0], freq[-1])
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 4 GHz (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title(f"Phase noise by source, estimate of the model fitted to schematic block runs\n{label}",
                   fontsize=9)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.text(0.01, 0.01, "dotted: each free-running source after the injection high-pass; FTL dither not drawn",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--params", type=Path, help="model_params.json of a model bench run "
                        "(default: the corner's last `signoff sim signoff/ilcm.toml model` run)")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "phase_noise.png")
    args = parser.parse_args(argv)
    path = args.params or DEFAULT_RUN / args.corner / "model_params.json"
    if not path.is_file():
        print(f"phase_noise_plot: {path} is missing; run the model bench at {args.corner} first", file=sys.stderr)
        return 1
    params = Parameters.load(path)
    note = json.loads(path.read_text()).get("note") or params.source
    dither_s, _ = loop.dither(params)
    rms = noise.total(noise.lines(params, dither_s)) * 1e12
    label = (f"{note} (signoff sim signoff/ilcm.toml model --corner {params.corner}), "
             f"rj {rms:.3f} ps from 10 kHz to 100 MHz")
    draw(params, label, args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
