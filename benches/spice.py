#------------------------------------------------------------------------------
# spice.py  Corner headers and single-thread ngspice runs
#------------------------------------------------------------------------------
"""Corner headers and batch ngspice runs shared by every bench."""

import atexit
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# Corners of the specification
CORNERS = {
    "tt":   dict(process="tt", vdd=1.2,  temp=27,  res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=105, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
    # crossings of the ranges, for each block's shortest bench outside CI
    "slow_cold":    dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "fast_hot_low": dict(process="ff", vdd=1.14, temp=105, res="bcs", cap="bcs", hbt="bcs"),
    "ss_passive_bcs": dict(process="ss", vdd=1.14, temp=105, res="bcs", cap="bcs", hbt="bcs"),
    "ff_passive_wcs": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
}
CROSSINGS = ("slow_cold", "fast_hot_low", "ss_passive_bcs", "ff_passive_wcs")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def workers(variable):
    """Parallel ngspice runs of a bench: $variable in a hand run, else the cores that
    signoff hands the bench ($OMP_NUM_THREADS, one), else one."""
    for name in (variable, "OMP_NUM_THREADS"):
        value = os.environ.get(name, "").strip()
        if value:
            count = int(value)
            if count < 1:
                raise ValueError(f"${name} = {value} leaves no worker")
            return count
    return 1


def corner_header(corner, seed=1):
    """Model lines for a corner, as signoff writes them."""
    c = CORNERS[corner]
    lines = [
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{c['process']}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def cell_netlist():
    """Every cell file of the project, parents included."""
    parts = [f"* cells of {ROOT.name}\n"]
    for path in sorted((ROOT / "cells").glob("*.sp")):
        parts.append(path.read_text())
    return "\n".join(parts)


def prepare(folder, corner="tt", header=None, netlist=None):
    """Lay out a run folder: .spiceinit, header.spice and cells.spice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    for given, name, text in ((header, "header.spice", lambda: corner_header(corner)),
                              (netlist, "cells.spice", cell_netlist)):
        target = folder / name
        if not given:
            target.write_text(text())
        elif Path(given).resolve() != target.resolve():
            shutil.copyfile(given, target)
        elif not target.is_file():
            raise SimulationError(f"{given}: no such file")
    return folder


PARENTS = ("coil", "vco", "div32", "frontend", "ilcm")


def subcircuits(path):
    """Names of the subcircuits that a netlist defines."""
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(path).read_text(), re.IGNORECASE | re.MULTILINE))


def print_times(start):
    """The bench's wall time and the CPU time of every simulator run that it made."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_wall_s = {time.monotonic() - start:.1f}")
    print(f"bench_cpu_s = {children.ru_utime + children.ru_stime:.1f}")


def bench_folder(bench, corner, leaves, folder=None):
    """Run folder of a command bench, as (folder, corner, vdd).

    Under signoff the folder, corner and netlist are signoff's, and every leaf that
    the bench simulates must come from $SIGNOFF_NETLIST. A hand run takes every cell
    from cells/ into build/runs/BENCH/CORNER.
    """
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", corner)
        prepare(folder, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        source = "$SIGNOFF_NETLIST"
    else:
        folder = Path(folder) if folder else ROOT / "build" / "runs" / bench / corner
        if folder.exists():
            shutil.rmtree(folder)
        prepare(folder, corner)
        vdd = CORNERS[corner]["vdd"]
        source = "cells/, hand run"
    given = subcircuits(folder / "cells.spice")
    missing = [leaf for leaf in leaves if leaf not in given]
    if missing:
        raise SimulationError(f"{bench}: no netlist of {' '.join(missing)} in {source}")
    for leaf in leaves:
        print(f"leaf {leaf} from {source}")
    # times are printed by a bench script's own process, not by a test that imports this
    if Path(sys.argv[0]).resolve().parent == ROOT / "benches" and not getattr(bench_folder, "timed", False):
        bench_folder.timed = True
        atexit.register(print_times, time.monotonic())
    return folder, corner, vdd


def includes(folder):
    """Include lines of a deck: corner, leaves, the parents that the netlist lacks, kit cells."""
    given = subcircuits(Path(folder) / "cells.spice")
    lines = [".include header.spice", ".include cells.spice"]
    lines += [f".include {ROOT / 'cells' / (name + '.sp')}" for name in PARENTS
              if name not in given and (ROOT / 'cells' / (name + '.sp')).is_file()]
    lines.append(f".include {STDCELLS}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Slots:
    """A count of ngspice runs that may go at once, shared by every pool of a bench.

    A waiting run of higher priority takes the next free slot before any of lower
    priority, so that a bench's critical path is not queued behind its side runs.
    """

    def __init__(self, count):
        if count < 1:
            raise ValueError("at least one slot")
        self.free = count
        self.waiting = {}
        self.condition = threading.Condition()

    def first(self, priority):
        return self.free > 0 and not any(level > priority and count for level, count in self.waiting.items())

    def acquire(self, priority=0):
        with self.condition:
            self.waiting[priority] = self.waiting.get(priority, 0) + 1
            self.condition.wait_for(lambda: self.first(priority))
            self.waiting[priority] -= 1
            self.free -= 1

    def release(self):
        with self.condition:
            self.free += 1
            self.condition.notify_all()


SLOTS = None


def limit(count):
    """Let at most count runs go at once from here on; None lifts the limit."""
    global SLOTS
    SLOTS = Slots(count) if count else None
    return SLOTS


def run(deck, folder, name="deck", timeout=None, priority=0):
    """Run one deck in batch mode, one thread, and return its log text."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env.setdefault("PDK_ROOT", str(KIT.parent))
    env["OMP_NUM_THREADS"] = "1"
    slots = SLOTS
    if slots:
        slots.acquire(priority)
    try:
        with open(folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, env=env, timeout=timeout)
    finally:
        if slots:
            slots.release()
    text = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"(^|\s)(error|fatal)\b|doAnalyses: |simulation\(s\) aborted|measure.*failed",
                        line, re.IGNORECASE)
           and "no error" not in line.lower()]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{deck_path}: exit {done.returncode}; " + "; ".join(bad[:5]))
    return text


def figures(text):
    """Every 'name = number' line of a log, last value kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def with_includes(deck_text):
    """Insert the header and cell includes after a deck's title line."""
    lines = deck_text.splitlines()
    return "\n".join([lines[0], ".include header.spice", ".include cells.spice",
                      f".include {STDCELLS}"] + lines[1:]) + "\n"


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(description="Run a block deck at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--run", help="run folder (default build/runs/DECK/CORNER)")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    folder = Path(args.run or ROOT / "build" / "runs" / deck.stem / args.corner)
    prepare(folder, args.corner)
    text = run(with_includes(deck.read_text()), folder, name=deck.stem)
    for key, value in figures(text).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
