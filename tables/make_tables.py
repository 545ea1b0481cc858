#!/usr/bin/env python3
#------------------------------------------------------------------------------
# make_tables.py  gm/ID and FO4 sizing tables from the kit
#------------------------------------------------------------------------------
"""Write tables/gmid_{nmos,pmos}_CORNER.csv and tables/fo4.csv from ngspice runs."""

import argparse
import csv
import re
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import spice  # noqa: E402

LENGTHS = (0.13, 0.26, 0.5)
VDS = 0.6
VGS_STEP = 0.05
FO4_STEP_PS = 1
ORIGIN = "# made by tables/make_tables.py"
MEASURE = re.compile(r"^(tphl|tplh)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)

DEVICES = {
    "nmos": ("sg13_lv_nmos", "nsg13_lv_nmos", 1),
    "pmos": ("sg13_lv_pmos", "nsg13_lv_pmos", -1),
}

OPERATING = ("ids", "gm", "gds", "fug", "vth")


# ------------------------------------------------------------------------------
# gm/ID sweep
# ------------------------------------------------------------------------------

def tag(length):
    return f"l{int(round(length * 1000))}"


def junction(width, length=0.34):
    """Source and drain areas and perimeters of a single-finger device (um)."""
    return f"as={width * length:.4g}p ad={width * length:.4g}p ps={2 * (width + length):.4g}u pd={2 * (width + length):.4g}u"


def gmid_deck(kind):
    model, inner, sign = DEVICES[kind]
    lines = [f"{kind} gm/ID sweep at VDS = {VDS} V", ""]
    lines.append("Vgate  g 0 0")
    lines.append(f"Vdrain d 0 {sign * VDS}")
    lines.append("")
    for length in LENGTHS:
        name = tag(length)
        lines.append(f"V{name} d d_{name} 0")
        lines.append(f"X{name} d_{name} g 0 0 {model} w=1u l={length}u ng=1 {junction(1.0)}")
    lines += ["", ".option method=trap", ".control"]
    saves = [f"@n.x{tag(length)}.{inner}[{item}]" for length in LENGTHS for item in OPERATING]
    lines.append("save " + " ".join(saves))
    lines.append(f"dc Vgate 0 {sign * 1.2} {sign * VGS_STEP}")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("option numdgt=7")
    lines.append("wrdata gmid.txt " + " ".join(saves))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wrdata(path):
    rows = path.read_text().split("\n")
    names = rows[0].split()
    data = [list(map(float, row.split())) for row in rows[1:] if row.strip()]
    return names, data


def gmid_rows(folder, kind):
    _, inner, _ = DEVICES[kind]
    names, data = read_wrdata(folder / "gmid.txt")
    column = {name.lower(): index for index, name in enumerate(names)}
    rows = []
    for length in LENGTHS:
        for sample in data:
            def pick(item):
                return sample[column[f"@n.x{tag(length)}.{inner}[{item}]"]]
            vgs = abs(sample[0])
            ids = abs(pick("ids"))
            if ids <= 0:
                continue
            gm, gds = pick("gm"), pick("gds")
            rows.append({
                "l_um": length,
                "vgs_v": round(vgs, 4),
                "id_w_ua_um": ids * 1e6,
                "gm_id_per_v": gm / ids,
                "ft_ghz": pick("fug") / 1e9,
                "gm_gds": gm / gds if gds > 0 else float("nan"),
                "vth_v": abs(pick("vth")),
            })
    return rows


# ------------------------------------------------------------------------------
# FO4 delay
# ------------------------------------------------------------------------------

def inverter(name, node_in, node_out, copies=1):
    """One inverter of Wn 1 um and Wp 2 um at L 0.13 um, widened for copies in parallel."""
    wn, wp = 1.0 * copies, 2.0 * copies
    return [
        f"XN{name} {node_out} {node_in} vss vss sg13_lv_nmos w={wn}u l=0.13u ng={copies} {junction(wn)}",
        f"XP{name} {node_out} {node_in} vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng={copies} {junction(wp)}",
    ]


def fo4_deck():
    lines = ["inverter FO4 delay", ""]
    lines.append("Vsupply vdd 0 {vdd}")
    lines.append("Vground vss 0 0")
    lines.append("Vclock  source 0 pulse(0 {vdd} 200p 40p 40p 460p 1n)")
    lines.append("Rsource source a 100")
    lines.append("")
    lines += inverter("shape", "a", "b", 1)
    lines += inverter("dut", "b", "c", 1)
    lines += inverter("side", "b", "side", 3)
    lines += inverter("load", "c", "d", 4)
    lines += inverter("tail", "d", "e", 16)
    lines += ["", ".option method=trap", f".tran {FO4_STEP_PS}p 3n"]
    half = "vdd/2"
    lines.append(f".meas tran tphl trig v(b) val={{{half}}} rise=2 targ v(c) val={{{half}}} fall=2")
    lines.append(f".meas tran tplh trig v(b) val={{{half}}} fall=2 targ v(c) val={{{half}}} rise=2")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write_csv(path, note, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"{ORIGIN} {note}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def run_corner(corner, work):
    folder = spice.prepare(work / corner, corner)
    for kind in DEVICES:
        spice.run(spice.with_includes(gmid_deck(kind)), folder, f"gmid_{kind}")
        rows = gmid_rows(folder, kind)
        if not rows:
            raise spice.SimulationError(f"no {kind} rows at {corner}")
        note = f"({corner}, W 1 um, VDS {VDS} V, |VGS| swept, ft from fug)"
        write_csv(HERE / f"gmid_{kind}_{corner}.csv", note, rows)

    text = spice.run(spice.with_includes(fo4_deck()), folder, "fo4")
    found = {name: float(value) for name, value in MEASURE.findall(text)}
    if "tphl" not in found or "tplh" not in found:
        raise spice.SimulationError(f"FO4 measurement failed at {corner}")
    tphl, tplh = found["tphl"] * 1e12, found["tplh"] * 1e12
    return {"corner": corner, "tphl_ps": tphl, "tplh_ps": tplh, "fo4_ps": (tphl + tplh) / 2}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"])
    parser.add_argument("--run", help="scratch folder for the decks and logs")
    args = parser.parse_args(argv)

    work = Path(args.run) if args.run else Path(tempfile.mkdtemp(prefix="tables_"))
    fo4 = [run_corner(corner, work) for corner in args.corners]
    write_csv(HERE / "fo4.csv", "(inverter Wn 1 um, Wp 2 um, L 0.13 um, fanout 4)", fo4)
    for row in fo4:
        print(f"fo4_{row['corner']}_ps = {row['fo4_ps']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
