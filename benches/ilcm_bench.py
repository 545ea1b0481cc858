#!/usr/bin/env python3
#------------------------------------------------------------------------------
# ilcm_bench.py  Loop bench script: block, settling and transistor runs
#------------------------------------------------------------------------------
"""The bench script of the loop and the model."""

import argparse
import dataclasses
import sys
import time
import traceback
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import loop_runs  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

from loop_runs import F_TARGET, LEAVES, MAX_STEP, T_REF, Run  # noqa: E402,F401

PRESETS = (2e6, -2e6)              # settling runs of the loop bench
NULL_PRESETS = (0.0, -0.5e6)       # settling runs near the FTL's null
# The transistor run goes beside the fit and the settling runs, so the loop bench
# keeps two workers where signoff hands it one core.
WORKERS = max(2, spice.workers("LOOP_WORKERS"))

# the 40-cycle transistor run
LONG_CYCLES = 40
LONG_STEP_EDGE = 3
LONG_RELEASE = 3
LONG_TRACK = 4
LONG_FIRST_SKIP = 10
LONG_REACH_PS = 5


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

class Figures(dict):
    """Figures of a run, with the reason for each that could not be measured."""

    def __init__(self):
        super().__init__()
        self.missing = []

    def take(self, key, compute):
        try:
            self[key] = compute()
        except (measure.MeasureError, loop_runs.BenchError) as error:
            self.missing.append((key, str(error)))


def block_figures(blocks):
    """What the model's fit gives the runs, for the record."""
    from model import laws
    params = blocks.params
    low, high = laws.lock_range(params)
    figures = Figures()
    figures.update({
        "block_band": blocks.band,
        "block_dac_code": blocks.codes[0.0][0],
        "block_vtune_v": blocks.codes[0.0][1],
        "block_offset_mhz": blocks.offset(0.0) / 1e6,
        "block_tank_cm_v": blocks.tank_cm,
        "block_law_miss_mhz": (blocks.frequency(blocks.codes[0.0][1]) - float(laws.frequency(
            params, blocks.band, blocks.codes[0.0][1]))) / 1e6,
        "block_tune_runs": len(blocks.tuning),
        "block_tune_drift_mhz": max((drift for _, _, drift in blocks.tuning), default=float("nan")) / 1e6,
        "block_beta": laws.beta(params),
        "block_lock_low_mhz": low / 1e6,
        "block_lock_high_mhz": high / 1e6,
        "block_pulse_lag_ps": params.pulse_delay_s * 1e12,
        "block_bbpd_offset_ps": params.detector_offset_s * 1e12,
        "block_dtc_mid_ps": float(laws.dtc_delay(params, loop_runs.DTC_MID)) * 1e12,
    })
    return figures


def settle_figures(figures, results, both_signs=True):
    for result in results:
        tag = result["name"].split("_", 1)[1]
        figures[f"settle_{tag}_offset_mhz"] = result["offset"] / 1e6
        figures.take(f"settle_{tag}_lock_err_ps", lambda: measure.peak_to_peak(result["errors"], loop_runs.JUDGED) * 1e12)
        figures[f"settle_{tag}_ftl_decisions"] = len(result["ftl"][0])
    figures.take("lock_err_ps", lambda: measure.worst(measure.peak_to_peak(item["errors"], loop_runs.JUDGED)
                                                      for item in results) * 1e12)
    if both_signs:
        figures.take("ftl_sign", lambda: measure.ftl_sign_runs([item["ftl"] + (item["cancel"],) for item in results]))


# ------------------------------------------------------------------------------
# Roles
# ------------------------------------------------------------------------------

def loop(run, plot_path=None):
    """Two-run form: block runs, both settling runs and the transistor run.

    The transistor run sets the bench's time, so it starts as soon as the tuning runs
    have placed its codes, from the fit's tuning law and DAC transfer alone, while
    the rest of the fit goes on. Its DTC preset is the segment's middle, since over
    its ten cycles the detector moves nothing that it measures. The settling runs
    wait for the whole fit.
    """
    seed, skips = loop_runs.settle_plan()
    start = time.monotonic()
    marks = {}
    law, tuned = Future(), Future()

    def fitting():
        try:
            params = loop_runs.fit(run, on_law=law.set_result)
        except BaseException as error:
            if not law.done():
                law.set_exception(error)
            raise
        marks["fit"] = time.monotonic() - start
        return params

    def transistors():
        try:
            blocks = loop_runs.tuned_blocks(run, law.result(), PRESETS, loop_runs.HELD_EDGES)
        except BaseException as error:
            tuned.set_exception(error)
            raise
        marks["tuned"] = time.monotonic() - start
        tuned.set_result(blocks)
        result = loop_runs.transistor(run, blocks, dtc=loop_runs.DTC_MID)
        marks["transistor"] = time.monotonic() - start
        return result

    # A failed fit leaves the transistor run's own figures, which need only the tuning runs.
    failed = None
    with ThreadPoolExecutor(max_workers=2) as executor:
        fitted = executor.submit(fitting)
        transistor_run = executor.submit(transistors)
        blocks = tuned.result()
        try:
            blocks = dataclasses.replace(blocks, params=fitted.result())
            # The law that placed the transistor run's code lacked the loaded run's scale,
            # so the settling presets are placed again on the whole fit.
            blocks.codes = {**blocks.place((*PRESETS, 0.0)), 0.0: blocks.codes[0.0]}
            settled = run.parallel([(loop_runs.settle, (run, blocks, offset, seed)) for offset in PRESETS])
            marks["settled"] = time.monotonic() - start
        except Exception as error:  # noqa: BLE001
            failed = f"the fit or a settling run failed ({type(error).__name__}: {error})"
            traceback.print_exc()
        result = transistor_run.result()

    if failed:
        figures = Figures()
        figures.update({f"wall_{key}_s": value for key, value in marks.items()})
        figures.update({"block_band": blocks.band, "block_dac_code": blocks.codes[0.0][0],
                        "transistor_dtc_preset": result["presets"].dtc})
        measures = loop_runs.transistor_figures(run, blocks, result)
        for key in ("lock_err_ps", "ftl_sign", "model_agree_pct"):
            figures.missing.append((key, failed))
            measures.pop(key, None)
        for key, compute in measures.items():
            figures.take(key, compute)
        return figures

    figures = block_figures(blocks)
    figures.update({f"wall_{key}_s": value for key, value in marks.items()})
    figures.update({"settle_lfsr_seed": seed, "settle_skips": len(skips),
                    "transistor_dtc_preset": result["presets"].dtc,
                    "transistor_offset_mhz": blocks.offset(0.0) / 1e6})
    settle_figures(figures, settled)
    for key, compute in loop_runs.transistor_figures(run, blocks, result).items():
        figures.take(key, compute)
    if plot_path:
        plot(plot_path, settled, result, run.corner)
    return figures


def settle(run, offsets, both_signs=True):
    """Block runs and settling runs alone."""
    seed, _ = loop_runs.settle_plan()
    blocks = loop_runs.block_runs(run, offsets, loop_runs.HELD_EDGES)
    settled = run.parallel([(loop_runs.settle, (run, blocks, offset, seed)) for offset in offsets])
    figures = block_figures(blocks)
    settle_figures(figures, settled, both_signs)
    return figures


def long(run):
    """The whole 40-cycle transistor run, preset to +2 MHz."""
    preset = PRESETS[0]
    active = LONG_CYCLES - loop_runs.HELD_EDGES
    seed, skips = loop_runs.choose_seed(active, LONG_FIRST_SKIP, active - loop_runs.JUDGED - loop_runs.SETTLE_RECOVER,
                                        track=LONG_TRACK)
    blocks = loop_runs.block_runs(run, (preset,), LONG_RELEASE)
    result = loop_runs.transistor(run, blocks, preset, cycles=LONG_CYCLES, step_edge=LONG_STEP_EDGE,
                                  after=LONG_CYCLES - LONG_STEP_EDGE - 1, seed=seed, track_cycle=LONG_TRACK,
                                  name="long", aligned=True, logic=True)
    errors, refs, waves = result["errors"], result["refs"], result["waves"]
    decisions, start, end = loop_runs.ftl_moves(result["trace"], loop_runs.frac_bits())
    figures = block_figures(blocks)
    figures.update({"long_lfsr_seed": seed, "long_ftl_decisions": len(decisions),
                    "long_first_edge_shift_ps": (result["first_edge"] - loop_runs.FIRST_EDGE) * 1e12})
    figures.take("long_lock_err_ps", lambda: measure.peak_to_peak(errors, loop_runs.JUDGED) * 1e12)
    figures.take("long_threshold_miss_ps", lambda: loop_runs.threshold_miss(run, blocks, result) * 1e12)

    def sign():
        # An FTL decision means nothing while the align loop has not brought the
        # threshold onto div, which it can cross at one code a cycle.
        if abs(figures.get("long_threshold_miss_ps", float("inf"))) > LONG_REACH_PS:
            raise measure.MeasureError("the detector's threshold never met div in the run")
        return measure.ftl_sign(decisions, start, end, blocks.cancel(preset))

    figures.take("long_ftl_sign", sign)
    figures.take("long_power_mw", lambda: measure.average_power(
        waves["time"], waves["supply"], run.vdd, refs[-1] - loop_runs.JUDGED * T_REF, refs[-1]) * 1e3)
    figures.take("long_cycle_slips", lambda: measure.cycle_slips(result["rises"], result["pulses"], loop_runs.MULTIPLE))
    return figures


def plot(path, settled, result, corner, caption=None):
    """Both settling runs and the transistor run, under a caption that names the run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8))
    for item in settled:
        errors = item["errors"] * 1e12
        top.plot(np.arange(errors.size), errors, "o-", markersize=2.5,
                 label=f"preset {item['offset'] / 1e6:+.2f} MHz")
    top.set_ylabel("grid error (ps)")
    top.set_xlabel("reference edge")
    top.set_title(f"Settling runs at {corner}: behavioural tank and dividers, other blocks schematic", fontsize=9)
    top.legend(fontsize=8)
    top.grid(True, alpha=0.3)
    errors = result["errors"] * 1e12
    bottom.plot(np.arange(errors.size), errors, "o-", markersize=3, label="transistor run (schematic)")
    if "model" in result:
        base = result["errors"][loop_runs.STEP_EDGE - 1]
        cycles = loop_runs.STEP_EDGE + np.arange(result["model"].size)
        bottom.plot(cycles, (base + result["model"]) * 1e12, "s--", markersize=3, label="model step response")
    bottom.axvline(loop_runs.STEP_EDGE - 0.5, color="grey", linewidth=0.8)
    bottom.set_ylabel("grid error (ps)")
    bottom.set_xlabel("reference edge (20 ps step before the marked edge)")
    bottom.set_title(f"Transistor run at {corner}: every block schematic", fontsize=9)
    bottom.legend(fontsize=8)
    bottom.grid(True, alpha=0.3)
    figure.suptitle(caption or f"benches/ilcm_bench.py loop --corner {corner}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(run, figures):
    for name, cpu, steps in run.records:
        print(f"run {name}: cpu {cpu:.1f} s, {steps} steps")
    print(f"cpu_total_s = {sum(cpu for _, cpu, _ in run.records if np.isfinite(cpu)):.1f}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for key, reason in figures.missing:
        print(f"{key} not measured: {reason}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("role", choices=("loop", "settle", "null", "long", "model"))
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--plot", help="PNG of the settling and transistor runs")
    parser.add_argument("--run", help="run folder of a hand run (default build/runs/ROLE/CORNER)")
    args = parser.parse_args(argv)
    if args.role == "model":
        import model_runs
        folder, corner, vdd = spice.bench_folder("model", args.corner, LEAVES, args.run)
        return model_runs.bench(Run(folder=folder, corner=corner, vdd=vdd))
    run = loop_runs.setup(args.role, args.corner, args.run, WORKERS)
    if args.role == "loop":
        figures = loop(run, args.plot)
    elif args.role == "settle":
        figures = settle(run, PRESETS)
    elif args.role == "null":
        figures = settle(run, NULL_PRESETS, both_signs=False)
    else:
        figures = long(run)
    report(run, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
