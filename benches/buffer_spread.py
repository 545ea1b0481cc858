#!/usr/bin/env python3
#------------------------------------------------------------------------------
# buffer_spread.py  Delay spread of cml2cmos over mismatch
#------------------------------------------------------------------------------
"""Delay and duty of two cml2cmos over mismatch samples.

Two buffers take a 2 GHz differential sine through 640 ohm, the quaddiv's load,
one on each polarity, and each drives 60 fF. With --only, every MOS of the buffer
but the named ones has its mismatch switched off, which gives one device's share.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Bench plan
# ------------------------------------------------------------------------------
F_LANE = 2.0e9
SOURCE_R = 640              # the quaddiv's load resistor
PEAK = 0.18                 # each side, the quaddiv's output at tt
STOP = 12e-9
START = 7e-9                # self-bias settled
MAX_STEP = 5e-12
OUTPUTS = ("out0", "out1")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def path_delay(time, reference, output, level, start):
    """Mean delay from each rising zero crossing of reference to the next rising
    crossing of output through level, and the output's duty, after start."""
    ref = measure.crossings(time, reference, 0.0, "rise")
    rises = measure.crossings(time, output, level, "rise")
    falls = measure.crossings(time, output, level, "fall")
    rises = rises[rises > start]
    if rises.size < 4 or ref.size < 4:
        raise MeasureError("too few edges after the start")
    delays, highs = [], []
    for edge in rises[:-1]:
        before = ref[ref < edge]
        after = falls[falls > edge]
        if before.size == 0 or after.size == 0:
            raise MeasureError(f"no reference or falling edge around {edge:.4g} s")
        delays.append(edge - before[-1])
        highs.append(after[0] - edge)
    period = np.diff(rises).mean()
    if abs(period * F_LANE - 1) > 0.01:
        raise MeasureError(f"output period {period * 1e12:.1f} ps")
    return float(np.mean(delays)), float(np.mean(highs) / period * 100.0)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def header(corner, seed):
    text = spice.corner_header(corner, max(seed, 1))
    if seed:
        text = re.sub(r"(mos_\w+|res_\w+|cap_\w+|hbt_\w+)\n", r"\1_mismatch\n", text)
    return text


def quiet_cell(text, keep):
    """The buffer with mismatch off on every MOS not named in keep."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and re.match(r"sg13_lv_[np]mos$", fields[5]) and fields[0] not in keep:
            line = line.replace(" as=", " mm_ok=0 as=", 1)
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(vdd):
    common = vdd - 0.3
    return f"""buffer_spread  two cml2cmos over mismatch
.include header.spice
.include cml2cmos.sp
vdd     vdd   0  {vdd}
ven     en    0  {vdd}
vsp     sp    0  sin({common:.4f} {PEAK} {F_LANE:.6g} 0 0 0)
vsn     sn    0  sin({common:.4f} {PEAK} {F_LANE:.6g} 0 0 180)
rp      sp    ip  {SOURCE_R}
rn      sn    in  {SOURCE_R}
cwp     ip    0  6f
cwn     in    0  6f
xbuf0   ip    in  out0  b0  en vdd 0 cml2cmos
xbuf1   in    ip  out1  b1  en vdd 0 cml2cmos
rb0     vdd   b0  100k
rb1     vdd   b1  100k
xload0  out0  0  cap_cmim w=6.27u l=6.27u
xload1  out1  0  cap_cmim w=6.27u l=6.27u
.option method=trap
.control
tran 1p {STOP:.6g} 0 {MAX_STEP:.4g}
set wr_singlescale
set wr_vecnames
wrdata spread.txt v(ip) v(in) v(out0) v(out1)
.endc
.end
"""


def sample(corner, seed, cell, folder):
    folder = Path(folder) / f"seed_{seed}"
    spice.prepare(folder, corner, header=None)
    (folder / "header.spice").write_text(header(corner, seed))
    (folder / "cml2cmos.sp").write_text(cell)
    vdd = spice.CORNERS[corner]["vdd"]
    spice.run(deck(vdd), folder, name="spread")
    data = np.loadtxt(folder / "spread.txt", skiprows=1)
    time, ip, inn = data[:, 0], data[:, 1], data[:, 2]
    return [path_delay(time, reference, data[:, column], vdd / 2, START)
            for reference, column in ((ip - inn, 3), (inn - ip, 4))]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--only", nargs="*", help="devices that keep their mismatch (default every one)")
    parser.add_argument("--cell", default=str(spice.ROOT / "cells" / "cml2cmos.sp"))
    args = parser.parse_args(argv)

    cell = Path(args.cell).read_text()
    if args.only is not None:
        cell = quiet_cell(cell, set(args.only))
    folder = spice.ROOT / "build" / "runs" / "buffer_spread" / args.corner
    with ThreadPoolExecutor(spice.workers("MODEL_WORKERS")) as pool:
        results = list(pool.map(lambda seed: sample(args.corner, seed, cell, folder),
                                range(args.samples + 1)))

    nominal = results[0]
    for name, (delay, duty) in zip(OUTPUTS, nominal):
        print(f"{name}: delay {delay * 1e12:.2f} ps, duty {duty:.2f} %")
    if args.samples > 1:
        delays = np.array([[delay for delay, _ in result] for result in results[1:]])
        duties = np.array([[duty for _, duty in result] for result in results[1:]])
        for index, name in enumerate(OUTPUTS):
            print(f"delay_sigma_ps_{name} = {delays[:, index].std(ddof=1) * 1e12:.4g}")
            print(f"duty_sigma_pct_{name} = {duties[:, index].std(ddof=1):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasureError, spice.SimulationError) as error:
        print(f"buffer_spread: {error}", file=sys.stderr)
        sys.exit(1)
