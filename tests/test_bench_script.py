#------------------------------------------------------------------------------
# test_bench_script.py  Trace reading and skip plan of the loop bench
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ilcm_bench  # noqa: E402
import measure  # noqa: E402

HEADER = "time_ps edge cycle early kind dtc_code dac frac pulse_skipped next_skipped slip div_rst\n"


def test_skip_cycles_follow_the_rtl_lfsr():
    # slots that tb/ctrl_tb.sv and the RTL give for seed 0x53
    assert ilcm_bench.skip_cycles(0x53, 80) == [3, 23, 46, 61, 75]


def test_zero_seed_acts_as_one():
    assert ilcm_bench.skip_cycles(0, 40) == ilcm_bench.skip_cycles(1, 40)


def test_chosen_seed_meets_its_plan():
    seed, skips = ilcm_bench.choose_seed(38, first=12, last_clear=27)
    assert len(skips) >= 2 and min(skips) >= 12 and max(skips) <= 27
    assert skips == [s for s in ilcm_bench.skip_cycles(seed, 38) if s >= ilcm_bench.TRACK_CYCLE]


def test_trace_is_read(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(HEADER + "2031 0 -1 1 hold 512 429 32 0 0 0 1\n18031 2 0 0 ftl 512 429 33 0 0 0 0\n")
    rows = ilcm_bench.read_trace(path)
    assert [row["kind"] for row in rows] == ["hold", "ftl"]
    assert rows[1]["frac"] == "33"


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(HEADER + "2031 0 -1 1 hold 512\n")
    with pytest.raises(measure.MeasureError):
        ilcm_bench.read_trace(path)


def test_empty_trace_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(HEADER)
    with pytest.raises(measure.MeasureError):
        ilcm_bench.read_trace(path)


def test_reference_step_moves_later_edges_only():
    points = ilcm_bench.reference_pwl(4, 2, 20e-12)
    rises = [t for t, v in points[1::4]]
    period = ilcm_bench.T_REF
    assert rises[1] - rises[0] == pytest.approx(period)
    assert rises[2] - rises[1] == pytest.approx(period + 20e-12)
    assert rises[3] - rises[2] == pytest.approx(period)
