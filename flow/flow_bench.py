#!/usr/bin/env python3
#------------------------------------------------------------------------------
# flow_bench.py  Stock OpenROAD flow of ilcm_ctrl, routed and timed
#------------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
BUILD = ROOT / "build" / "flow"

FLOW_FILES = ["config.mk", "ilcm_ctrl.sdc", "make_tracks.tcl", "fastroute.tcl", "routed_timing.tcl"]
RTL_FILES = ["ilcm_ctrl.sv", "ilcm_regs.sv", "ilcm_watchdog.sv"]

PLATFORM = "ihp-sg13g2"
DESIGN = "ilcm_ctrl"

CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ":  "sg13g2_stdcell_typ_1p20V_25C.lib",
}

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


#------------------------------------------------------------------------------
# Report parsers
#------------------------------------------------------------------------------

def parse_worst_slack(text, kind):
    """Worst slack of kind "max" (setup) or "min" (hold) from report_worst_slack."""
    values = re.findall(r"^worst slack " + kind + r"\s+(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"unreadable worst slack {kind}: {values[0]}") from None
    if value != value or abs(value) == float("inf"):
        raise FlowError(f"worst slack {kind} is {values[0]}, so no path was timed")
    return value


def corner_slack(setup_ns, hold_ns):
    return min(setup_ns, hold_ns)


def parse_total_power_mw(text):
    """Total power of the design, in mW, from the Total row of report_power."""
    rows = re.findall(r"^Total\s+" + r"\s+".join([NUMBER] * 4) + r"\s+[\d.]+%\s*$", text, re.MULTILINE)
    if len(rows) != 1:
        raise FlowError(f"expected one Total row in report_power, found {len(rows)}")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"report_power Total row does not add up: {rows[0]}")
    return total * 1e3


def load_metrics(text, stage):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{stage} metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{stage} metrics are not a JSON object")
    return metrics


def parse_route_violations(text):
    """DRC and antenna violations left by detailed routing, from its metrics JSON."""
    metrics = load_metrics(text, "route")
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in metrics:
            raise FlowError(f"route metrics have no {key}")
        value = metrics[key]
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metric {key} is {value!r}")
        counts[key] = value
    return counts["detailedroute__route__drc_errors"], counts["detailedroute__antenna__violating__nets"]


def parse_cell_count(text):
    """Standard cells of the routed design, from the final report's metrics."""
    metrics = load_metrics(text, "final")
    key = "finish__design__instance__count__stdcell"
    value = metrics.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or value <= 0:
        raise FlowError(f"final metrics give {key} as {value!r}")
    return value


#------------------------------------------------------------------------------
# Flow
#------------------------------------------------------------------------------

def prepare():
    if BUILD.exists():
        shutil.rmtree(BUILD)
    (BUILD / "src").mkdir(parents=True)
    for name in FLOW_FILES:
        shutil.copy(FLOW_DIR / name, BUILD / name)
    for name in RTL_FILES:
        shutil.copy(ROOT / "rtl" / name, BUILD / "src" / name)


def run_flow(flow_home, cores):
    # Yosys's abc can hang where TERM is unset and TMPDIR is a long path
    environment = dict(os.environ, TMPDIR="/tmp", TERM="dumb")
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={BUILD / 'config.mk'}", f"WORK_HOME={BUILD}",
               f"NUM_CORES={cores}", "finish"]
    start = time.monotonic()
    with open(BUILD / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=BUILD, env=environment, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    if result.returncode != 0:
        raise FlowError(f"flow stopped with exit code {result.returncode}, see {BUILD / 'flow.log'}")
    return wall


def analyse(flow_home, corner, analysis):
    results = BUILD / "results" / PLATFORM / DESIGN / "base"
    environment = dict(os.environ,
                       CORNER_LIB=str(flow_home / "platforms" / PLATFORM / "lib" / CORNER_LIBS[corner]),
                       ROUTED_ODB=str(results / "6_final.odb"),
                       ROUTED_SPEF=str(results / "6_final.spef"),
                       TIMING_SDC=str(BUILD / "ilcm_ctrl.sdc"),
                       ANALYSIS=analysis)
    for name in ("ROUTED_ODB", "ROUTED_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"the flow left no {environment[name]}")
    log_path = BUILD / f"{analysis}_{corner}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["openroad", "-exit", "-no_splash", "-threads", "1",
                                 str(BUILD / "routed_timing.tcl")],
                                cwd=BUILD, env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text()
    if result.returncode != 0:
        raise FlowError(f"openroad stopped with exit code {result.returncode} at {corner}, see {log_path}")
    if re.search(r"^\[(ERROR|WARNING)", text, re.MULTILINE):
        raise FlowError(f"openroad reported an error or a warning at {corner}, see {log_path}")
    return text


def read_metrics(name):
    path = BUILD / "logs" / PLATFORM / DESIGN / "base" / name
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path.read_text()


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    cores = os.environ.get("NUM_CORES", "2")
    if not cores.isdigit() or int(cores) < 1:
        raise FlowError(f"NUM_CORES is {cores!r}, not a count of cores")
    cores = int(cores)

    prepare()
    wall = run_flow(flow_home, cores)

    # route and cells
    drc, antenna = parse_route_violations(read_metrics("5_2_route.json"))
    cells = parse_cell_count(read_metrics("6_report.json"))

    figures = {"route_violations": drc + antenna, "route_drc": drc, "route_antenna_nets": antenna}

    # slack at each corner
    for corner in ("slow", "fast"):
        text = analyse(flow_home, corner, "slack")
        setup = parse_worst_slack(text, "max")
        hold = parse_worst_slack(text, "min")
        figures[f"setup_{corner}_ns"] = setup
        figures[f"hold_{corner}_ns"] = hold
        figures[f"slack_{corner}_ns"] = corner_slack(setup, hold)

    # power at typical
    figures["power_mw"] = parse_total_power_mw(analyse(flow_home, "typ", "power"))
    figures["cells"] = cells
    figures["flow_wall_s"] = round(wall, 1)
    figures["num_cores"] = cores

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        sys.exit(1)
