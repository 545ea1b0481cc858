#!/usr/bin/env python3
#------------------------------------------------------------------------------
# r7_injector.py  Injection phase response, lock range and beta
#------------------------------------------------------------------------------
"""Injection strength of pulsegen and injpair on the vco, per width code.

The reference runs slightly slow of f_osc / 32, so that successive pulses land at
phases that step through the whole oscillator cycle. The crossings before and
after each pulse give the phase step that the pulse caused, as a function of the
phase at which it landed. The zero with negative slope of that curve is the lock
point, its slope there is beta, and its extremes bound the lock range. A few
locking runs with the offset set through vtune then check the range at one code.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice
from vco_tune import TANK_LOADS

ROOT = spice.ROOT

DECK = """r7_injector wcode {wcode} vtune {vtune}
*------------------------------------------------------------------------------
* r7_injector  vco with pulsegen, one width code
*------------------------------------------------------------------------------
vsup    vdd   0     {{vdd}}
vss     vss   0     0
ven     en    0     {{vdd}}
vtn     vtune 0     {vtune}
vinjen  inj_en 0    {{vdd}}
vw0     w0    0     {w0}
vw1     w1    0     {w1}
vhi     bhi   0     {{vdd}}
vlo     blo   0     0

* reference with 40 ps edges behind 50 Ohm, first edge after the start-up
vref    refs  0     pulse(0 {{vdd}} {ref_start}n 40p 40p {ref_high}p {ref_period}p)
rref    refs  ref   50

* 50 uA bias into the core's diode, until the bias cell exists
xrib    vdd   ibias vss   rppd  w=0.5u l=30u

{loads}
xpg     ref   w0    w1    inj_en inj vdd vss  pulsegen
xvco    tank_p tank_n bhi bhi bhi bhi bhi bhi bhi blo blo blo blo blo blo blo blo
+       vtune inj ibias en vdd vss  vco

.option method=trap
.tran 5p {stop}n 0 5p
.control
run
let vd = v(tank_p) - v(tank_n)
linearize vd v(inj) v(ref)
wrdata {wave} vd v(inj) v(ref)
.endc
.end
"""

# band 7 at tt from vco_tune.py, to set offsets through vtune
BAND7_F_GHZ = {-0.1: 3.8844, 0.0: 3.9007, 0.1: 3.9382, 0.2: 4.0069, 0.25: 4.0436, 0.3: 4.0767,
               0.4: 4.1216, 0.5: 4.1343}
START_NS = 40.0
VTUNE = 0.25
# Landing phase advances by this share of a cycle from pulse to pulse. It is kept
# well above what one pulse can pull, so that the pulses never lock, and away from
# simple fractions of the 180 deg period of the phase response.
SWEEP = 0.1545


def crossings(time, value):
    index = np.where((value[:-1] < 0) & (value[1:] >= 0))[0]
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def rising(time, value, level):
    return crossings(time, value - level)


def simulate(root, corner, wcode, vtune, ref_period_ps, pulses, tag, ref_start=START_NS):
    folder = spice.prepare(Path(root) / f"{tag}_w{wcode}_v{int(round(vtune * 1e4)):05d}", corner)
    stop = START_NS + pulses * ref_period_ps * 1e-3 + 1.0
    deck = DECK.format(loads=TANK_LOADS, wcode=wcode, vtune=vtune, w0=wcode & 1 and "{vdd}" or "0",
                       w1=wcode >> 1 and "{vdd}" or "0", ref_start=ref_start,
                       ref_high=round(ref_period_ps / 2 - 40, 3), ref_period=round(ref_period_ps, 3),
                       stop=round(stop, 3), wave="wave.txt")
    spice.run(spice.with_includes(deck), folder, "r7_injector")
    data = np.loadtxt(folder / "wave.txt")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def free_period(root, corner, vtune):
    """Free-running period (ps) from a run whose reference never starts."""
    time, vd, inj, ref = simulate(root, corner, 0, vtune, 8000.0, 0, "free", ref_start=1e3)
    zero = crossings(time, vd)
    zero = zero[zero > 25e-9]
    return (zero[-1] - zero[0]) / (len(zero) - 1) * 1e12


def phase_response(time, vd, inj, ref):
    """Phase step (deg, advance positive) against landing phase (deg) of each pulse."""
    zero = crossings(time, vd)
    pulse = rising(time, inj, 0.6)
    points = []
    for start in pulse[1:-1]:
        before = zero[(zero > start - 6e-9) & (zero < start - 0.3e-9)]
        after = zero[(zero > start + 3e-9) & (zero < start + 7.5e-9)]
        if len(before) < 8 or len(after) < 8:
            continue
        count = np.arange(len(before))
        slope, offset = np.polyfit(count, before, 1)
        landing = ((start - before[-1]) / slope) % 0.5
        index = np.round((after - offset) / slope)
        step = np.mean(after - (offset + slope * index))
        peak_before = np.max(np.abs(vd[(time > start - 3e-9) & (time < start - 0.3e-9)]))
        peak_after = np.max(np.abs(vd[(time > start + 0.3e-9) & (time < start + 1.5e-9)]))
        points.append((360 * landing, -360 * step / slope, 100 * (1 - peak_after / peak_before)))
    return np.array(sorted(points))


def analyse(points):
    """Lock point, beta, lock range and dip from one phase response curve."""
    landing, step, dip = points[:, 0], points[:, 1], points[:, 2]
    # The differential short acts alike on both half cycles, so the curve repeats
    # every 180 deg. Wrap it once so that a zero near 0/180 deg is found too.
    landing = np.concatenate([landing, landing + 180])
    step = np.concatenate([step, step])
    dip = np.concatenate([dip, dip])
    locks = []
    for index in range(len(landing) - 1):
        if step[index] > 0 >= step[index + 1]:
            share = step[index] / (step[index] - step[index + 1])
            where = landing[index] + share * (landing[index + 1] - landing[index])
            slope = (step[index + 1] - step[index]) / (landing[index + 1] - landing[index])
            locks.append((where % 180, -slope, dip[index] + share * (dip[index + 1] - dip[index])))
    lock_deg, beta, lock_dip = locks[0] if locks else (float("nan"),) * 3
    t_ref = 8e-9
    range_up = -np.min(step) / 360 / t_ref / 1e6
    range_down = np.max(step) / 360 / t_ref / 1e6

    # The same at the middle of the lock range, where the loop has most room.
    middle = (np.max(step) + np.min(step)) / 2
    mid = (float("nan"),) * 3
    for index in range(len(landing) - 1):
        if step[index] > middle >= step[index + 1]:
            share = (step[index] - middle) / (step[index] - step[index + 1])
            where = landing[index] + share * (landing[index + 1] - landing[index])
            slope = (step[index + 1] - step[index]) / (landing[index + 1] - landing[index])
            mid = (where % 180, -slope, dip[index] + share * (dip[index + 1] - dip[index]))
            break
    return dict(lock_deg=lock_deg, beta=beta, dip_pct=lock_dip, step_max_deg=np.max(step),
                step_min_deg=np.min(step), range_up_mhz=range_up, range_down_mhz=range_down,
                mid_offset_mhz=-middle / 360 / t_ref / 1e6, mid_lock_deg=mid[0], mid_beta=mid[1],
                mid_dip_pct=mid[2])


def vtune_for(freq_ghz):
    keys = sorted(BAND7_F_GHZ)
    return float(np.interp(freq_ghz, [BAND7_F_GHZ[key] for key in keys], keys))


def lock_run(root, corner, wcode, offset_mhz, pulses):
    """Free-running offset set through vtune, reference at 125 MHz: does the phase settle?"""
    vtune = vtune_for(4.0 + offset_mhz * 1e-3)
    time, vd, inj, ref = simulate(root, corner, wcode, vtune, 8000.0, pulses, f"lock{offset_mhz:+.0f}")
    zero = crossings(time, vd)
    free = zero[(zero > 25e-9) & (zero < START_NS * 1e-9)]
    actual_mhz = ((len(free) - 1) / (free[-1] - free[0]) - 4.0e9) / 1e6
    edge = rising(time, ref, 0.6)
    phases = []
    for start in edge[1:]:
        after = zero[zero > start]
        if len(after):
            phases.append((after[0] - start) * 1e12)
    phases = np.array(phases)
    drift = np.abs(np.diff(phases[-4:])).max()
    return offset_mhz, vtune, actual_mhz, phases, bool(drift < 1.0)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", default=str(ROOT / "build" / "runs" / "r7_injector"))
    parser.add_argument("--pulses", type=int, default=24)
    parser.add_argument("--check-code", type=int, default=2)
    parser.add_argument("--check", type=float, nargs="*", default=[],
                        help="free-running offsets (MHz) for locking runs at the check code")
    parser.add_argument("--codes", type=int, nargs="*", default=[0, 1, 2, 3])
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    t_osc_ps = free_period(args.run, args.corner, VTUNE)
    print(f"# free-running period {t_osc_ps:.2f} ps at vtune {VTUNE}")
    ref_period_ps = (32 + SWEEP) * t_osc_ps
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        curves = list(pool.map(lambda code: (code, simulate(args.run, args.corner, code, VTUNE, ref_period_ps,
                                                             args.pulses, "prc")), args.codes))
    for code, waves in curves:
        points = phase_response(*waves)
        np.savetxt(Path(args.run) / f"prc_w{code}.txt", points, fmt="%.3f",
                   header="landing_deg step_deg dip_pct")
        found = analyse(points)
        for key, value in found.items():
            print(f"w{code}_{key} = {value:.4g}")
        if code == args.check_code:
            print(f"beta = {found['mid_beta']:.4g}")
            print(f"lock_phase_deg = {found['mid_lock_deg']:.4g}")
            print(f"lock_lo_mhz = {-found['range_down_mhz']:.4g}")
            print(f"lock_hi_mhz = {found['range_up_mhz']:.4g}")

    if args.check:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            checks = list(pool.map(lambda offset: lock_run(args.run, args.corner, args.check_code, offset,
                                                           args.pulses), args.check))
        for offset, vtune, actual, phases, locked in checks:
            tail = " ".join(f"{value:.1f}" for value in phases[-5:])
            print(f"# vtune {vtune:.4f}, free-running offset {actual:+.2f} MHz: ref-to-crossing ps {tail}")
            name = f"{'p' if offset >= 0 else 'm'}{abs(offset):.0f}"
            print(f"offset_{name}_mhz = {actual:.4g}")
            print(f"locked_{name} = {int(locked)}")
            if locked:
                print(f"lock_ref_to_crossing_{name}_ps = {phases[-1]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
