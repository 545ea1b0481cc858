#!/usr/bin/env python3
#------------------------------------------------------------------------------
# logic_bench.py  Logic bench: cocotb cases and the reset test
#------------------------------------------------------------------------------
"""Prints failures (failed checks of the cocotb cases around the model) and
reset_unknowns (unknown output bits after reset in Icarus)."""

import argparse
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
sys.path.insert(0, str(TB))

from closed_loop import BenchError, read_summary  # noqa: E402

CASES = ("cold_start_tt", "band_search", "cal_fail", "reference_loss", "temperature_ramp_slow",
         "temperature_ramp_fast", "standby_wake", "wake_order", "div_reset_low", "div_reset_high", "dtc_ends",
         "half_rate", "relock_recalibrates", "dac_end_recalibrates")
RTL = ("rtl/ilcm_ctrl.sv", "rtl/ilcm_regs.sv", "rtl/ilcm_watchdog.sv")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def figure(text, name):
    """The one 'name = integer' line of a log."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} lines in the log, one expected")
    if not found[0].isdigit():
        raise BenchError(f"{name}: {found[0]!r} is not a count")
    return int(found[0])


def results(path):
    """cocotb's result of each case: {case: passed}."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"{path}: {error}") from error
    found = {}
    for testcase in tree.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise BenchError(f"{path}: a test case without a name")
        found[name] = testcase.find("failure") is None and testcase.find("error") is None
    return found


def count_failures(summary, outcome, expected):
    """Failed checks, with a case that crashed before its summary or never ran as one.
    Returns the count and one line for each case."""
    total = 0
    lines = []
    for case in expected:
        if case in summary:
            passed, failed = summary[case]
            if case in outcome and not outcome[case] and failed == 0:
                failed = 1
                lines.append(f"{case}: {passed} passed, failed outside its checks")
            else:
                lines.append(f"{case}: {passed} passed, {failed} failed")
        else:
            failed = 1
            lines.append(f"{case}: no checks recorded ({'ran' if case in outcome else 'did not run'})")
        total += failed
    unknown = sorted(set(summary) - set(expected))
    if unknown:
        raise BenchError(f"cases not on the bench's list: {unknown}")
    return total, lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def reset_test(folder):
    vvp = folder / "reset_test.vvp"
    sources = [str(ROOT / path) for path in RTL] + [str(ROOT / "benches" / "loop_logic.sv"),
                                                    str(ROOT / "tb" / "reset_test.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(vvp)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("reset test: iverilog: " + compiled.stderr.strip())
    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"reset test: vvp ended with {run.returncode}")
    return figure(run.stdout, "reset_unknowns"), figure(run.stdout, "reset_checked"), run.stdout


def cocotb_cases(folder, cases):
    build = folder / "cocotb"
    build.mkdir(parents=True, exist_ok=True)
    summary = build / "checks.txt"
    result = build / "results.xml"
    for stale in (summary, result):
        stale.unlink(missing_ok=True)
    command = ["make", "-C", str(TB), f"SIM_BUILD={build}", f"ILCM_CHECKS={summary}",
               f"COCOTB_RESULTS_FILE={result}"]
    if cases != CASES:
        # cocotb's makefile puts the filter on a shell line, so it carries its own quotes
        command.append('COCOTB_TEST_FILTER="test_ilcm_ctrl.(' + "|".join(cases) + ')"')
    with open(folder / "cocotb.log", "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if not result.exists():
        raise BenchError(f"cocotb left no results; see {folder / 'cocotb.log'}")
    if not summary.exists():
        raise BenchError(f"cocotb left no checks; see {folder / 'cocotb.log'}")
    return read_summary(summary), results(result)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases")
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args()
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    cases = tuple(args.case) if args.case else CASES

    try:
        started = time.process_time()
        unknowns, checked, _ = reset_test(folder)
        print(f"reset test: {checked} output bits checked, {unknowns} unknown")

        began = os.times()
        summary, outcome = cocotb_cases(folder, cases)
        spent = os.times()
        failures, lines = count_failures(summary, outcome, cases)
        for line in lines:
            print(line)
        cpu = spent.children_user + spent.children_system - began.children_user - began.children_system
        print(f"cocotb CPU time: {cpu:.0f} s, this script {time.process_time() - started:.1f} s")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
