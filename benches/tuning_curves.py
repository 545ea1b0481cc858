#!/usr/bin/env python3
#------------------------------------------------------------------------------
# tuning_curves.py  Frequency of every band against vtune, and its plot
#------------------------------------------------------------------------------
"""Free runs of every band over the rdac's range at one corner, or the plot of
the tables that those runs wrote."""

import argparse
import csv
import io
import resource
import shutil
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import osc_bench  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
RUNS = ROOT / "build" / "runs" / "tuning"
TABLES = ROOT / "build" / "tuning"
EXTRACTED = ROOT / "build" / "extracted" / "quaddiv.spice"
BANDS = 16
CODES = (0, 171, 341, 512, 682, 853, 1023)
MID_CODE = 512
COLUMNS = ["band", "code", "vtune_v", "frequency_hz", "amplitude_v"]

# A tank that does not oscillate still rings for a few ns after the 0.5 pC kick,
# so a frequency alone is no proof. The ring's envelope falls by e in under 1 ns
# at the coil's Q of 11, while running bands swing 0.68 V or more at slow.
AMPLITUDE_FLOOR = 0.2


class TableError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def netlist_text(quaddiv):
    """Every cell of cells/, with quaddiv taken from the file given."""
    quaddiv = Path(quaddiv).resolve()
    if not quaddiv.is_file():
        raise TableError(f"{quaddiv}: no such file (make layout, then signoff extract signoff/quaddiv.toml quaddiv)")
    if "quaddiv" not in spice.subcircuits(quaddiv):
        raise TableError(f"{quaddiv}: no subcircuit quaddiv")
    parts = [f"* cells of {ROOT.name}, quaddiv from {quaddiv.name}\n"]
    for path in sorted((ROOT / "cells").glob("*.sp")):
        if path.name != "quaddiv.sp":
            parts.append(path.read_text())
    parts.append(quaddiv.read_text())
    return "\n".join(parts)


def netlist_label(quaddiv):
    """How the CSV header and the plot name the netlist."""
    quaddiv = Path(quaddiv).resolve()
    try:
        shown = quaddiv.relative_to(ROOT)
    except ValueError:
        shown = quaddiv
    if quaddiv == (ROOT / "cells" / "quaddiv.sp").resolve():
        return f"cells/, quaddiv schematic {shown}"
    return f"cells/, quaddiv extracted layout {shown}"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def dac_levels(run):
    """vtune at every code of the sweep, from the rdac's operating point."""
    levels, _ = osc_bench.rdac_levels(run, CODES)
    return levels


def one_point(run, band, code, vtune):
    """Frequency and amplitude of one band-table run, or the reason it has none."""
    name = f"b{band:02d}_c{code:04d}"
    try:
        found = osc_bench.free_run(run, band, vtune, name, kick=osc_bench.BAND_KICK)
    except (osc_bench.BenchError, spice.SimulationError) as error:
        return None, f"band {band}, code {code}: {error}"
    if found["amplitude"] < AMPLITUDE_FLOOR:
        return None, (f"band {band}, code {code}: no oscillation, {found['amplitude'] * 1e3:.1f} mV "
                      f"against {AMPLITUDE_FLOOR * 1e3:.0f} mV")
    return found, None


def sweep(corner, quaddiv, jobs):
    """Every band at every code of the sweep. Returns the header lines and rows."""
    folder = RUNS / corner
    if folder.exists():
        shutil.rmtree(folder)
    netlist = RUNS / f"cells_{corner}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(netlist_text(quaddiv))
    spice.prepare(folder, corner, netlist=netlist)
    run = osc_bench.Run(folder, corner, spice.CORNERS[corner]["vdd"], workers=jobs)

    levels = dac_levels(run)
    cases = [(band, code, levels[code]) for band in range(BANDS) for code in CODES]
    results = osc_bench.parallel(run, lambda band, code, vtune: one_point(run, band, code, vtune), cases)
    failures = [reason for _, reason in results if reason]
    if failures:
        for reason in failures:
            print(f"failed: {reason}", file=sys.stderr)
        raise TableError(f"{len(failures)} of {len(cases)} runs at {corner} gave no frequency")

    header = [f"made by benches/tuning_curves.py, corner {corner}",
              f"netlist: {netlist_label(quaddiv)}",
              f"free runs of the osc bench's band table: {osc_bench.FREE_STOP * 1e9:g} ns from a "
              f"{osc_bench.BAND_KICK * 1e12:g} pC kick, frequency from {osc_bench.FREE_WINDOW * 1e9:g} ns, "
              f"maximum step {osc_bench.MAX_STEP * 1e12:g} ps",
              "vtune from a bench source at the rdac's level for each code, through its output network"]
    rows = [(band, code, vtune, found["frequency"], found["amplitude"])
            for (band, code, vtune), (found, _) in zip(cases, results)]
    return header, rows


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def write_table(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for band, code, vtune, frequency, amplitude in rows:
            writer.writerow([band, code, f"{vtune:.6f}", f"{frequency:.6e}", f"{amplitude:.4f}"])


def read_table(path):
    """Header lines and the frequency grid of one corner's CSV.

    Returns (header, codes, vtunes, frequencies) with frequencies indexed
    [band, point]. Every band must hold the same codes, five or more, at
    rising code.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not any(line.startswith("made by ") for line in header) or not any(
            line.startswith("netlist: ") for line in header):
        raise TableError(f"{path}: the header does not name its script and netlist")
    if not body or body[0].split(",") != COLUMNS:
        raise TableError(f"{path}: expected the columns {','.join(COLUMNS)}")

    points = {}
    for number, line in enumerate(body[1:], start=2):
        fields = line.split(",")
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError(f"{len(fields)} fields")
            band, code = int(fields[0]), int(fields[1])
            vtune, frequency, amplitude = (float(field) for field in fields[2:])
        except ValueError as error:
            raise TableError(f"{path}: row {number} of the table cannot be read ({error})") from None
        if not (np.isfinite(vtune) and np.isfinite(frequency) and frequency > 0 and amplitude >= AMPLITUDE_FLOOR):
            raise TableError(f"{path}: band {band}, code {code} holds no valid oscillation")
        if (band, code) in points:
            raise TableError(f"{path}: band {band}, code {code} is given twice")
        points[(band, code)] = (vtune, frequency)

    bands = sorted({band for band, _ in points})
    if bands != list(range(BANDS)):
        raise TableError(f"{path}: bands {bands} given, 0 to {BANDS - 1} needed")
    codes = sorted({code for _, code in points})
    missing = [(band, code) for band in bands for code in codes if (band, code) not in points]
    if missing:
        raise TableError(f"{path}: no row for band {missing[0][0]}, code {missing[0][1]}")
    if len(codes) < 5:
        raise TableError(f"{path}: {len(codes)} codes, five or more needed")
    vtunes = np.array([[points[(band, code)][0] for code in codes] for band in bands])
    if np.ptp(vtunes, axis=0).max() > 1e-6:
        raise TableError(f"{path}: the bands were run at different vtune levels")
    frequencies = np.array([[points[(band, code)][1] for code in codes] for band in bands])
    return header, np.array(codes), vtunes[0], frequencies


def centre_band(codes, frequencies, centre=osc_bench.F_CENTRE, mid_code=MID_CODE):
    """Band whose frequency at mid_code lies nearest centre, provided its range
    over the codes holds centre, and that frequency."""
    codes = list(codes)
    if mid_code not in codes:
        raise TableError(f"no run at code {mid_code}")
    middle = frequencies[:, codes.index(mid_code)]
    holding = [band for band in range(frequencies.shape[0])
               if frequencies[band].min() <= centre <= frequencies[band].max()]
    if not holding:
        raise TableError(f"no band reaches {centre / 1e9:.3f} GHz")
    band = min(holding, key=lambda band: abs(middle[band] - centre))
    return band, float(middle[band])


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def draw(tables, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    netlists = {line for _, (header, *_rest) in tables for line in header if line.startswith("netlist: ")}
    if len(netlists) != 1:
        raise TableError(f"the tables come from {len(netlists)} netlists: {'; '.join(sorted(netlists))}")
    netlist = netlists.pop()[len("netlist: "):]

    figure, panels = plt.subplots(1, len(tables), figsize=(9.0, 5.0), dpi=100, sharey=True)
    panels = np.atleast_1d(panels)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.8, BANDS))
    for axes, (corner, (_, codes, vtunes, frequencies)) in zip(panels, tables):
        right = int(np.argmax(vtunes))
        for band in range(BANDS):
            axes.plot(vtunes, frequencies[band] / 1e9, color=colours[band], linewidth=1.1, marker=".",
                      markersize=3)
            axes.text(vtunes.max() + 0.012, frequencies[band, right] / 1e9, str(band), fontsize=6,
                      va="center", color=colours[band])
        band, _ = centre_band(codes, frequencies)
        axes.axhline(osc_bench.F_CENTRE / 1e9, color="tab:red", linestyle="--", linewidth=0.9,
                     label="32 x f_ref = 4.0 GHz")
        axes.set_title(f"{corner}: 4.0 GHz in band {band} at code {MID_CODE}", fontsize=9)
        axes.set_xlim(vtunes.min() - 0.02, vtunes.max() + 0.06)
        axes.set_xlabel("vtune (V)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, alpha=0.3)

        # the rdac's vtune falls as its code rises
        order = np.argsort(vtunes)
        code_axis = axes.secondary_xaxis(
            "top", functions=(lambda v, o=order, x=vtunes, c=codes: np.interp(v, x[o], c[o]),
                              lambda k, x=vtunes, c=codes: np.interp(k, c, x)))
        code_axis.set_xticks([0, 256, 512, 768, 1023])
        code_axis.tick_params(labelsize=6)
        code_axis.set_xlabel("DAC code", fontsize=7)
    panels[0].set_ylabel("frequency (GHz)", fontsize=8)
    panels[0].legend(loc="lower left", fontsize=7, frameon=False)
    figure.suptitle("Free-running vco frequency of every band (numbered at the right)", fontsize=10)
    figure.text(0.01, 0.01, f"Transistor-level free runs of make tuning-curves, drawn by make tuning-plot. "
                f"Netlist: {netlist}", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)

    # a palette PNG keeps the figure well under 150 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=128).save(output, optimize=True)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    steps = parser.add_subparsers(dest="step", required=True)
    runs = steps.add_parser("run", help="free runs at one corner, to build/tuning/tuning_CORNER.csv")
    runs.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    runs.add_argument("--quaddiv", default=str(EXTRACTED), help="quaddiv netlist (default the extracted layout)")
    runs.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs, one thread each")
    plot = steps.add_parser("plot", help="PNG of the tables, one panel each")
    plot.add_argument("tables", nargs="+")
    plot.add_argument("--output", default=str(ROOT / "doc" / "tuning_curves.png"))
    args = parser.parse_args(argv)

    try:
        if args.step == "run":
            start = time.monotonic()
            path = TABLES / f"tuning_{args.corner}.csv"
            path.unlink(missing_ok=True)
            header, rows = sweep(args.corner, args.quaddiv, args.jobs)
            write_table(path, header, rows)
            _, codes, vtunes, frequencies = read_table(path)
            band, frequency = centre_band(codes, frequencies)
            children = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"wrote {path.relative_to(ROOT)}")
            print(f"vtune_low_v = {vtunes.min():.4f}")
            print(f"vtune_high_v = {vtunes.max():.4f}")
            print(f"f_min_ghz = {frequencies.min() / 1e9:.4f}")
            print(f"f_max_ghz = {frequencies.max() / 1e9:.4f}")
            print(f"centre_band = {band}")
            print(f"centre_band_mid_ghz = {frequency / 1e9:.4f}")
            print(f"tuning_wall_s = {time.monotonic() - start:.1f}")
            print(f"tuning_cpu_s = {children.ru_utime + children.ru_stime:.1f}")
        else:
            tables = []
            for path in args.tables:
                header, codes, vtunes, frequencies = read_table(path)
                corner = next(line.split("corner ")[-1] for line in header if line.startswith("made by "))
                tables.append((corner, (header, codes, vtunes, frequencies)))
            draw(tables, args.output)
            print(f"wrote {args.output}")
    except TableError as error:
        print(f"tuning_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
