#------------------------------------------------------------------------------
# test_ftl_filter.py  FTL settling behind vtune's filter
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import ftl_filter_check  # noqa: E402
from model.params import Parameters  # noqa: E402


@pytest.fixture(scope="module")
def params():
    return Parameters.load(ROOT / "tests" / "cases" / "plant_tt.json")


def test_a_slower_filter_and_a_larger_residue_take_longer(params):
    params.vtune_tau_s = 32e-9
    quick = ftl_filter_check.settle(params, 0.5e6, cycles=12000, tail=1000)
    params.vtune_tau_s = 16e-6
    slow = ftl_filter_check.settle(params, 0.5e6, cycles=12000, tail=1000)
    far = ftl_filter_check.settle(params, -1.0e6, cycles=12000, tail=1000)
    # the accumulator moves a DAC step each 64 decisions, one decision in 16 cycles
    step_s = 64 * 16 * params.t_ref
    assert quick["approach_s"] < 0.5e6 / quick["lsb_hz"] * step_s * 1.5
    assert slow["approach_s"] > quick["approach_s"] + 0.3 * 16e-6
    assert far["approach_s"] > slow["approach_s"]
    assert slow["overshoot_hz"] <= 1.5 * slow["lsb_hz"]


def test_a_run_shorter_than_its_tail_fails(params):
    with pytest.raises(ValueError):
        ftl_filter_check.settle(params, 0.5e6, cycles=100, tail=100)


def test_a_run_that_ends_moving_fails(params):
    params.vtune_tau_s = 16e-6
    with pytest.raises(ValueError):
        ftl_filter_check.settle(params, 3.0e6, cycles=6000, tail=5999)
