#!/usr/bin/env python3
#------------------------------------------------------------------------------
# vco_tune.py  Oscillator frequency against band and vtune
#------------------------------------------------------------------------------
"""Free-running vco at one corner: every band at a mid vtune, then a vtune sweep in one band."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

ROOT = spice.ROOT

TANK_LOADS = """* lane and feedback quaddiv on the tank, each output into 20 fF (cml2cmos input estimate)
vsupq   vddq  0     {vdd}
xrqdl   vddq  ibqdl vss   rppd  w=0.5u l=30u
xqdl    tank_p tank_n qdl_i qdl_ib qdl_q qdl_qb ibqdl en vddq vss  quaddiv
cqdl1   qdl_i  0    20f
cqdl2   qdl_ib 0    20f
cqdl3   qdl_q  0    20f
cqdl4   qdl_qb 0    20f
xrqdf   vddq  ibqdf vss   rppd  w=0.5u l=30u
xqdf    tank_p tank_n qdf_i qdf_ib qdf_q qdf_qb ibqdf en vddq vss  quaddiv
cqdf1   qdf_i  0    20f
cqdf2   qdf_ib 0    20f
cqdf3   qdf_q  0    20f
cqdf4   qdf_qb 0    20f

* one-sided kick, about 10 mV on tank_p
vkick   kick  0     pwl 0 0 0.5n 0 0.55n 0.2
ckick   kick  tank_p 50f
"""

DECK = """vco_tune band {band} vtune {vtune}
*------------------------------------------------------------------------------
* vco_tune  Free-running vco, one band and vtune
*------------------------------------------------------------------------------
{temp_line}
vsup    vdd   0     {{vdd}}
ven     en    0     {{vdd}}
vtn     vtune 0     {vtune}
vinj    inj   0     0
vhi     bhi   0     {{vdd}}
vlo     blo   0     0

* 50 uA bias into the core's diode, until the bias cell exists
xrib    vdd   ibias vss   rppd  w=0.5u l=30u
vss     vss   0     0

{loads}
xvco    tank_p tank_n {bands} vtune inj ibias en vdd vss  vco

.option method=trap
.tran 5p {stop}n 0 5p
.control
run
let vd = v(tank_p) - v(tank_n)
meas tran tfirst when vd=0 rise=1 from={window0}n
meas tran tlast  when vd=0 rise={cycles} from={window0}n
meas tran vdmax max vd from={window0}n to={stop}n
meas tran vdmin min vd from={window0}n to={stop}n
meas tran isup avg i(vsup) from={window0}n to={stop}n
let freq_ghz = ({cycles} - 1) / (tlast - tfirst) / 1e9
let amp_diff = (vdmax - vdmin) / 2
let idd_ma = -isup * 1e3
echo "freq_ghz = $&freq_ghz"
echo "amp_diff = $&amp_diff"
echo "idd_ma = $&idd_ma"
.endc
.end
"""

MARGIN = """vco_tune small-signal margin, band {band} vtune {vtune}
*------------------------------------------------------------------------------
* vco_tune  Core conductance against tank loss, A-cell response
*------------------------------------------------------------------------------
vsup    vdd   0     {{vdd}}
vss     vss   0     0
ven     en    0     {{vdd}}
vtn     vtune 0     {vtune}
vhi     bhi   0     {{vdd}}
vlo     blo   0     0
xrib    vdd   ibias vss   rppd  w=0.5u l=30u

* core alone, tank nodes held at the tank DC
vcp     cp    0     dc 0.6 ac 0.5
vcn     cn    0     dc 0.6 ac -0.5
xcore   cp cn ibias en vdd vss  gblc

* passive tank with both quaddiv loads, driven by a differential current
xtank   tp tn ct {bands} vtune vdd vss  tank
xcoil   tp tn ct  coil
xinj    tp tn vss vss  injpair
xrqdl   vdd   ibqdl vss   rppd  w=0.5u l=30u
xqdl    tp    tn    qdl_i qdl_ib qdl_q qdl_qb ibqdl en vdd vss  quaddiv
xrqdf   vdd   ibqdf vss   rppd  w=0.5u l=30u
xqdf    tp    tn    qdf_i qdf_ib qdf_q qdf_qb ibqdf en vdd vss  quaddiv
itp     0     tp    dc 0 ac 0.5
itn     tn    0     dc 0 ac 0.5

* the same pair driven in common mode
vcp2    cp2   0     dc 0.6 ac 0.5
vcn2    cn2   0     dc 0.6 ac 0.5
xrib2   vdd   ibias2 vss  rppd  w=0.5u l=30u
xcore2  cp2 cn2 ibias2 en vdd vss  gblc
xtank2  tp2 tn2 ct2 {bands} vtune vdd vss  tank
xcoil2  tp2 tn2 ct2  coil
xinj2   tp2 tn2 vss vss  injpair
xrqdl2  vdd   ibqdl2 vss  rppd  w=0.5u l=30u
xqdl2   tp2   tn2   qdl2_i qdl2_ib qdl2_q qdl2_qb ibqdl2 en vdd vss  quaddiv
xrqdf2  vdd   ibqdf2 vss  rppd  w=0.5u l=30u
xqdf2   tp2   tn2   qdf2_i qdf2_ib qdf2_q qdf2_qb ibqdf2 en vdd vss  quaddiv
itp2    0     tp2   dc 0 ac 0.5
itn2    0     tn2   dc 0 ac 0.5

.control
ac lin 401 3e9 5e9
let ycore = -i(vcp)
let gcore = real(ycore)
let ztank = (v(tp) - v(tn)) / 0.5
let ytank = 1 / ztank
let gtank = real(ytank)
let btot = imag(ytank) + imag(ycore)
meas ac fres when btot=0
meas ac gcr find gcore at=fres
meas ac gtk find gtank at=fres
let acell = v(xcore.ax_p) / v(xcore.ain_p)
let alag = 180 - ph(acell) * 180 / pi
meas ac acell_lag find alag at=fres
let startup_margin = -1 * gcr / gtk
let fres_ghz = fres / 1e9
let core_g_ms = -1e3 * gcr
let tank_g_ms = 1e3 * gtk
echo "fres_ghz = $&fres_ghz"
echo "core_g_ms = $&core_g_ms"
echo "tank_g_ms = $&tank_g_ms"
echo "startup_margin = $&startup_margin"
echo "acell_lag_deg = $&acell_lag"

ac lin 600 1e8 12e9
let ycm_core = -(i(vcp2) + i(vcn2)) / 0.5
let ycm_tank = 1 / v(tp2)
let cm_ratio = -real(ycm_core) / real(ycm_tank)
let cm_btot = imag(ycm_core) + imag(ycm_tank)
meas ac cm_ratio_max max cm_ratio
meas ac fcm when cm_btot=0
meas ac cm_gain find cm_ratio at=fcm
let fcm_ghz = fcm / 1e9
echo "cm_ratio_max = $&cm_ratio_max"
echo "cm_res_ghz = $&fcm_ghz"
echo "cm_loop_gain = $&cm_gain"

ac dec 40 1e8 3e10
let acell = v(xcore.ax_p) / v(xcore.ain_p)
let again = mag(acell)
meas ac a1 find again at=1e9
let a3db = a1 / sqrt(2)
meas ac fc when again=a3db fall=1
let acell_gain = a1
let acell_fc_ghz = fc / 1e9
echo "acell_gain = $&acell_gain"
echo "acell_fc_ghz = $&acell_fc_ghz"
.endc
.end
"""

STOP_NS = 40
WINDOW_NS = 30
CYCLES = 33


def band_nodes(band):
    return " ".join("bhi" if index < band else "blo" for index in range(15))


def one_run(root, corner, band, vtune, temp=None):
    name = f"b{band:02d}_v{int(round(vtune * 1000)):04d}" + ("" if temp is None else f"_t{temp:+d}")
    folder = spice.prepare(Path(root) / name, corner)
    deck = DECK.format(loads=TANK_LOADS, band=band, vtune=vtune, bands=band_nodes(band), stop=STOP_NS,
                       window0=WINDOW_NS, cycles=CYCLES,
                       temp_line="" if temp is None else f".temp {temp}")
    found = spice.figures(spice.run(spice.with_includes(deck), folder, "vco_tune"))
    if found.get("amp_diff", 0) < 0.05:
        found["freq_ghz"] = float("nan")
    return band, vtune, found


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", default=str(ROOT / "build" / "runs" / "vco_tune"))
    parser.add_argument("--vtune", type=float, default=0.25)
    parser.add_argument("--sweep-band", type=int, default=7)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--drift", action="store_true",
                        help="only the drift at fixed codes from -40 to 105 C, corner models kept")
    args = parser.parse_args(argv)

    if args.drift:
        temps = (-40, 27, 105)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = list(pool.map(lambda temp: one_run(args.run, args.corner, args.sweep_band, args.vtune, temp),
                                 temps))
        freqs = [found["freq_ghz"] for _, _, found in runs]
        for temp, freq in zip(temps, freqs):
            print(f"# {temp:+d} C  {freq:.4f} GHz")
        drift = (freqs[2] - freqs[0]) / freqs[1] / (temps[2] - temps[0]) * 1e6
        print(f"drift_ppm_per_c = {drift:.4g}")
        print(f"drift_span_pct = {100 * (max(freqs) - min(freqs)) / freqs[1]:.4g}")
        return 0

    cases = [(band, args.vtune) for band in range(16)]
    cases += [(args.sweep_band, round(0.05 * step, 2)) for step in range(-2, 17, 2)
              if abs(0.05 * step - args.vtune) > 1e-6]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda case: one_run(args.run, args.corner, *case), cases))

    print(f"{'band':>4} {'vtune':>6} {'f_GHz':>8} {'amp_V':>7} {'idd_mA':>7}")
    for band, vtune, found in sorted(results, key=lambda item: (item[1] != args.vtune, item[0], item[1])):
        print(f"{band:>4} {vtune:>6.2f} {found.get('freq_ghz', float('nan')):>8.4f} "
              f"{found.get('amp_diff', float('nan')):>7.3f} {found.get('idd_ma', float('nan')):>7.3f}")

    folder = spice.prepare(Path(args.run) / "margin", args.corner)
    deck = MARGIN.format(band=args.sweep_band, vtune=args.vtune, bands=band_nodes(args.sweep_band))
    for key, value in spice.figures(spice.run(spice.with_includes(deck), folder, "vco_margin")).items():
        if key in ("fres_ghz", "core_g_ms", "tank_g_ms", "startup_margin", "acell_lag_deg", "acell_gain",
                   "acell_fc_ghz", "cm_ratio_max", "cm_res_ghz", "cm_loop_gain"):
            print(f"{key} = {value:.4g}")

    bands = sorted((item for item in results if item[1] == args.vtune), key=lambda item: item[0])
    freqs = [item[2]["freq_ghz"] for item in bands]
    steps = [100 * (freqs[index] / freqs[index + 1] - 1) for index in range(15)]
    print(f"band_hi_ghz = {freqs[0]:.4f}")
    print(f"band_lo_ghz = {freqs[-1]:.4f}")
    print(f"step_max_pct = {max(steps):.3f}")
    print(f"step_min_pct = {min(steps):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
