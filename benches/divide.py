#!/usr/bin/env python3
#------------------------------------------------------------------------------
# divide.py  Highest input frequency of the quadrature divider
#------------------------------------------------------------------------------
"""Highest input frequency at which the quaddiv halves its clock on every edge."""

import argparse
import os
import queue
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import quad  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Bench plan
# ------------------------------------------------------------------------------
F_FIRST = 4.0e9             # the loop's operating frequency
F_STEP = 1.0e9
GRID_POINTS = 6             # 4 to 9 GHz
BISECTIONS = 5              # 31 MHz
DRIVE_RUNS = 4              # evenly over the grid
STEPS_PER_CYCLE = 50
# Close to its edge the divider takes some ns to pull in from the kick (4 ns at
# 7.25 GHz, tt), and a point that has not locked by SETTLE counts as failing.
SETTLE = 10e-9
PAIRS = 24                  # input period pairs judged after SETTLE
DRIVE_WINDOW = 1e-9         # last whole input cycles of a drive run
TANK_TOLERANCE = 0.02       # largest miss of the tank's fundamental
AC_START = 3e9
AC_STOP = 10e9
AC_POINTS = 141
# Two runs go at once, as in the loop and model benches, which .ci/run leaves
# cores for by giving signoff fewer jobs than the machine has cores.
WORKERS = 2
LEAVES = ("quaddiv",)
SURROUNDING = ("cml2cmos", "bias", "coil")
OUTPUTS = (("ip", "in"), ("qp", "qn"))
PROBES = ("ckp", "ckn", "ip", "in", "qp", "qn") + quad.LANES
INPUTS = ("vckp", "vckn")
CPU = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")
STEPS = re.compile(r"Transient timepoints\s*=\s*([0-9]+)")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def includes(folder):
    """The corner, quaddiv from the bench's netlist, and the blocks around it."""
    given = spice.subcircuits(Path(folder) / "cells.spice")
    # The lane buffers, bias block and coil lie outside this configuration, so
    # they come from cells/ as the blocks that surround the divider.
    lines = [".include header.spice", ".include cells.spice"]
    lines += [f".include {spice.ROOT / 'cells' / (name + '.sp')}" for name in SURROUNDING if name not in given]
    return "\n".join(lines)


def circuit(vdd, includes_text, sources, tank_capacitor):
    """Tank-like source, quaddiv, bias block and four loaded lane buffers."""
    return [
        includes_text,
        "",
        *quad.supplies(vdd),
        "",
        "* tank-like source",
        *sources,
        *quad.drive(tank_capacitor),
        "",
        *quad.bias_block(vref_load=False),
        "",
        *quad.divider_and_lanes(wire_loads=False),
    ]


def ac_deck(vdd, includes_text):
    """Impedance across the tank without its capacitor, and the divider's share of it."""
    sources = [
        f"vtp     tank_ps  0  {quad.TANK_DC}",
        f"vtn     tank_ns  0  {quad.TANK_DC}",
    ]
    lines = ["divide  tank impedance"] + circuit(vdd, includes_text, sources, "itest   tank_n   tank_p  dc 0 ac 1")
    lines += [
        "",
        "* analysis",
        ".control",
        f"ac lin {AC_POINTS} {AC_START:.6g} {AC_STOP:.6g}",
        "let across = v(tank_p) - v(tank_n)",
        "let into = (i(vckp) - i(vckn)) / 2 / across",
        "let zre = real(across)",
        "let zim = imag(across)",
        "let ydre = real(into)",
        "let ydim = imag(into)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tank_z.txt zre zim ydre ydim",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transient_deck(vdd, includes_text, frequency, tuning, stop, data, kick=0.05):
    """One input frequency, with the tank retuned and the drive set for the corner's amplitude."""
    tank_c, source_peak = tuning
    sources = [
        f"vtp     tank_ps  0  sin({quad.TANK_DC} {source_peak:.5f} {frequency:.8g} 0 0 0)",
        f"vtn     tank_ns  0  sin({quad.TANK_DC} {source_peak:.5f} {frequency:.8g} 0 0 180)",
    ]
    lines = [f"divide  quaddiv at {frequency / 1e9:.4f} GHz"] + circuit(vdd, includes_text, sources,
                                                                         f"ctank   tank_p   tank_n  {tank_c:.6g}")
    start = vdd - 0.3
    # Trap pulls an LC resonance down by (wh)^2/12 and the divider's edges last
    # only a few steps, so the step stays a fiftieth of the input period.
    max_step = 1 / (STEPS_PER_CYCLE * frequency)
    lines += [
        "",
        "* analysis",
        "* A noiseless divider can stay balanced for tens of ns. A small kick starts it.",
        f".ic v(ip)={start + kick / 2:.4f} v(in)={start - kick / 2:.4f}",
        ".option method=trap",
        ".control",
        f"tran {max_step / 5:.4g} {stop:.6g} 0 {max_step:.4g}",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} " + " ".join(f"v({probe})" for probe in PROBES) + " " +
        " ".join(f"i({source})" for source in INPUTS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Tank tuning
# ------------------------------------------------------------------------------

class Tank:
    """Tank capacitor and source peak at any frequency of the sweep.

    The small-signal impedance gives the coil, the sources and the divider at its
    operating point. Switching clock pairs load the tank more than that, so once
    the drive runs are in, the divider's share is their fundamental admittance.
    """

    def __init__(self, path, amplitude):
        waves = quad.read_waves(path)
        for name in ("frequency", "zre", "zim", "ydre", "ydim"):
            if name not in waves:
                raise MeasureError(f"{path}: no column {name}")
        self.frequency = waves["frequency"]
        self.rest = 1 / (waves["zre"] + 1j * waves["zim"]) - (waves["ydre"] + 1j * waves["ydim"])
        self.divider = waves["ydre"] + 1j * waves["ydim"]
        self.amplitude = amplitude
        self.driven = None

    def calibrate(self, frequencies, admittances):
        self.driven = (np.asarray(frequencies), np.asarray(admittances))

    def tuning(self, frequency):
        """(tank capacitor, source peak) that put amplitude across the tank at resonance."""
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise MeasureError(f"{frequency / 1e9:.4g} GHz lies outside the tank's impedance sweep")
        rest = np.interp(frequency, self.frequency, self.rest)
        if self.driven is None:
            divider = np.interp(frequency, self.frequency, self.divider)
        elif self.driven[0][0] <= frequency <= self.driven[0][-1]:
            divider = np.interp(frequency, *self.driven)
        else:
            raise MeasureError(f"{frequency / 1e9:.4g} GHz lies outside the driven runs")
        admittance = rest + divider
        capacitance = -admittance.imag / (2 * np.pi * frequency)
        if capacitance <= 0 or admittance.real <= 0:
            raise MeasureError(f"the coil cannot resonate at {frequency / 1e9:.4g} GHz with the divider on it")
        # The two sources drive the tank's conductance through 2 * SOURCE_R in series.
        return capacitance, self.amplitude * admittance.real * quad.SOURCE_R


def fundamental(time, value, frequency):
    """Complex amplitude of a waveform's component at frequency."""
    time, value = measure._checked(time, value)
    phasor = np.exp(-2j * np.pi * frequency * time)
    return 2 * np.trapezoid(value * phasor, time) / (time[-1] - time[0])


def tank_figures(waves, frequency, stop, cycles):
    """Fundamental and peak of the tank, and the divider's admittance, over whole cycles before stop."""
    time = waves["time"]
    keep = time >= stop - cycles / frequency
    voltage = waves["v(ckp)"][keep] - waves["v(ckn)"][keep]
    current = (waves["i(vckp)"][keep] - waves["i(vckn)"][keep]) / 2
    across = fundamental(time[keep], voltage, frequency)
    admittance = fundamental(time[keep], current, frequency) / across
    if admittance.real <= 0 or admittance.imag <= 0:
        raise MeasureError(f"the divider's input is not a lossy capacitance at {frequency / 1e9:.4f} GHz")
    return abs(across), 0.5 * (voltage.max() - voltage.min()), admittance


# ------------------------------------------------------------------------------
# Edge counts
# ------------------------------------------------------------------------------

def toggles(time, value, level, frequency, start, stop):
    """Why an output fails to toggle once each way in every input period pair, or None.

    The pair boundaries sit midway between the output's mean rising and falling
    places, an input half period from either edge of a divider that holds.
    """
    pair = 2 / frequency
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises < stop)]
    falls = falls[(falls >= start) & (falls < stop)]
    if rises.size == 0 or falls.size == 0:
        return "no edge in the window"
    place = np.angle(np.mean(np.exp(2j * np.pi * rises / pair))) / (2 * np.pi) * pair
    first = place + pair / 4 + pair * np.ceil((start - place - pair / 4) / pair)
    bounds = np.arange(first, stop, pair)
    if bounds.size < PAIRS:
        raise MeasureError(f"the window holds {bounds.size - 1} input period pairs")
    up = np.diff(np.searchsorted(rises, bounds))
    down = np.diff(np.searchsorted(falls, bounds))
    bad = np.nonzero((up != 1) | (down != 1))[0]
    if bad.size:
        index = bad[0]
        return (f"{up[index]} rising and {down[index]} falling edges in the pair from "
                f"{bounds[index] * 1e9:.3f} ns, {bad.size} of {up.size} pairs wrong")
    return None


def verdict(waves, frequency, vdd, stop):
    """(divides, reason) over the judged window."""
    time = waves["time"]
    start = stop - 2 * PAIRS / frequency
    signals = [(f"{plus}/{minus}", waves[f"v({plus})"] - waves[f"v({minus})"], 0.0) for plus, minus in OUTPUTS]
    signals += [(lane, waves[f"v({lane})"], vdd / 2) for lane in quad.LANES]
    for name, value, level in signals:
        reason = toggles(time, value, level, frequency, start, stop)
        if reason:
            return False, f"{name}: {reason}"
    return True, "every edge"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Bench:
    """One corner's runs, each worker in its own folder."""

    def __init__(self, folder, corner, vdd, workers):
        self.folder, self.corner, self.vdd, self.workers = folder, corner, vdd, workers
        self.drive = quad.drive_corner(corner)
        self.free = queue.Queue()
        for index in range(workers):
            self.free.put(spice.prepare(folder / f"worker{index}", header=folder / "header.spice",
                                        netlist=folder / "cells.spice"))
        self.records = []

    def simulate(self, deck_text, name):
        place = self.free.get()
        try:
            text = spice.run(deck_text, place, name=name)
        finally:
            self.free.put(place)
        return place, text

    def transient(self, frequency, stop, cycles, name):
        """Waves and record of one driven run, its tank read over its last cycles."""
        tuning = self.tank.tuning(frequency)
        deck_text = transient_deck(self.vdd, includes(self.folder), frequency, tuning, stop, name + ".txt")
        place, text = self.simulate(deck_text, name)
        cpu, steps = CPU.search(text), STEPS.search(text)
        if not cpu or not steps:
            raise MeasureError(f"{place / name}.log: no analysis time or step count")
        waves = quad.read_waves(place / (name + ".txt"))
        for column in [f"v({probe})" for probe in PROBES] + [f"i({source})" for source in INPUTS]:
            if column not in waves:
                raise MeasureError(f"{place / name}.txt: no column {column}")
        if waves["time"][-1] < stop - 1 / (STEPS_PER_CYCLE * frequency):
            raise MeasureError(f"{place / name}.txt ends at {waves['time'][-1] * 1e9:.3f} ns")
        tank, peak, admittance = tank_figures(waves, frequency, stop, cycles)
        record = dict(name=name, frequency=frequency, tank_c=tuning[0], source_peak=tuning[1], tank=tank,
                      peak=peak, admittance=admittance, cpu=float(cpu.group(1)), steps=int(steps.group(1)),
                      verdict="unjudged")
        self.records.append(record)
        return waves, record

    def impedance(self):
        place, _ = self.simulate(ac_deck(self.vdd, includes(self.folder)), "tank_z")
        self.tank = Tank(place / "tank_z.txt", quad.TANK_PEAK[self.drive])

    def calibration(self, frequency):
        _, record = self.transient(frequency, SETTLE, int(DRIVE_WINDOW * frequency), f"drive_{frequency / 1e6:.0f}mhz")
        record["verdict"] = "drive"
        return record["admittance"]

    def point(self, frequency):
        """Whether the divider halves one input frequency on every edge."""
        stop = SETTLE + 2 * PAIRS / frequency
        waves, record = self.transient(frequency, stop, 2 * PAIRS, f"divide_{frequency / 1e6:.0f}mhz")
        # The fundamental is held. Above 7 GHz the divider's harmonics on the
        # tank lift its peak by up to a few per cent more.
        target = self.tank.amplitude
        if abs(record["tank"] / target - 1) > TANK_TOLERANCE:
            raise MeasureError(f"tank fundamental {record['tank'] * 1e3:.0f} mV against {target * 1e3:.0f} mV "
                               f"at {frequency / 1e9:.4f} GHz")
        divides, record["reason"] = verdict(waves, frequency, self.vdd, stop)
        record["verdict"] = "divides" if divides else "fails"
        return divides

    def parallel(self, function, frequencies):
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(function, frequencies))


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def search(bench):
    """fmax, and whether it is only the grid's top."""
    grid = [F_FIRST + index * F_STEP for index in range(GRID_POINTS)]
    bench.impedance()
    drives = np.linspace(grid[0], grid[-1], DRIVE_RUNS)
    bench.tank.calibrate(drives, bench.parallel(bench.calibration, drives))

    divides = bench.parallel(bench.point, grid)
    if not divides[0]:
        raise MeasureError(f"the divider fails at {grid[0] / 1e9:.3f} GHz, the grid's first point")
    if all(divides):
        return grid[-1], True
    first = divides.index(False)
    again = [frequency for frequency, held in zip(grid[first:], divides[first:]) if held]
    if again:
        print("the divider divides again at " + ", ".join(f"{frequency / 1e9:.3f}" for frequency in again) +
              f" GHz, above its first failure at {grid[first] / 1e9:.3f} GHz; fmax is taken below that")

    low, high = grid[first - 1], grid[first]
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if bench.point(middle):
            low = middle
        else:
            high = middle
    return low, False


def report(bench):
    """Every run so far: verdict, tank, tuning, CPU time and steps."""
    print(f"divide at {bench.corner}, {bench.drive} tank amplitude {quad.TANK_PEAK[bench.drive]:.3f} V, "
          f"{bench.workers} workers")
    for record in sorted(bench.records, key=lambda record: (record["verdict"] == "drive", record["frequency"])):
        print(f"{record['frequency'] / 1e9:8.4f} GHz  {record['verdict']:8s}  tank {record['tank'] * 1e3:5.0f} mV, "
              f"peak {record['peak'] * 1e3:5.0f} mV  ctank {record['tank_c'] * 1e15:6.1f} fF  "
              f"source {record['source_peak']:.3f} V  cpu {record['cpu']:6.1f} s  {record['steps']:6d} steps  "
              f"{record.get('reason', '')}")
    print(f"{len(bench.records)} runs, cpu {sum(record['cpu'] for record in bench.records):.1f} s, "
          f"{sum(record['steps'] for record in bench.records)} steps")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", help="run folder of a hand run (default build/runs/divide/CORNER)")
    args = parser.parse_args(argv)

    folder, corner, vdd = spice.bench_folder("divide", args.corner, LEAVES, args.run)
    given = spice.subcircuits(folder / "cells.spice")
    for name in SURROUNDING:
        print(f"surrounding {name} from " + ("the bench netlist" if name in given else "cells/"))
    bench = Bench(folder, corner, vdd, WORKERS)
    try:
        fmax, bound = search(bench)
    finally:
        report(bench)
    if bound:
        print(f"the divider still divides at the grid's top, {fmax / 1e9:.3f} GHz: fmax_ghz is a lower bound")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasureError, spice.SimulationError) as error:
        print(f"divide: {error}", file=sys.stderr)
        sys.exit(1)
