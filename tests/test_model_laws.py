#------------------------------------------------------------------------------
# test_model_laws.py  Block laws and parameter files
#------------------------------------------------------------------------------
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import laws
from model.params import ParameterError, Parameters
from test_model_cases import F_TARGET, synthetic


def test_beta_of_a_sinusoidal_response():
    params = synthetic(beta=0.3, lock_deg=120.0)
    assert laws.lock_point(params) == pytest.approx(120.0, abs=0.05)
    assert laws.beta(params) == pytest.approx(0.3, rel=1e-3)


def test_lock_range_signs():
    # a mean retarding step holds a fast oscillator: the range leans positive
    params = synthetic(beta=0.3, mean_deg=-3.0)
    low, high = laws.lock_range(params)
    amplitude = 0.3 / (2 * math.radians(1.0))
    per_hz = 360 * params.t_ref
    assert high == pytest.approx((3.0 + amplitude) / per_hz, rel=1e-3)
    assert low == pytest.approx((3.0 - amplitude) / per_hz, rel=1e-3)
    assert high > -low


def test_frequency_law_and_drift():
    params = synthetic()
    assert laws.frequency(params, 8, 0.3) == pytest.approx(F_TARGET, rel=1e-9)
    assert laws.frequency(params, 9, 0.3) < laws.frequency(params, 8, 0.3)
    assert laws.frequency(params, 8, 0.4) > laws.frequency(params, 8, 0.2)
    drifting = synthetic(drift_ppm_per_c=-200.0)
    hot = laws.frequency(drifting, 8, 0.3, temp_c=127.0)
    assert hot / F_TARGET - 1 == pytest.approx(-0.02, rel=1e-9)


def test_offset_drift_is_two_ps_a_megahertz():
    params = synthetic()
    drift = laws.offset_drift(params, F_TARGET + 1e6)
    assert drift / (2 * math.pi * F_TARGET) == pytest.approx(2e-12, rel=1e-9)


def test_dtc_table_and_code_search():
    params = synthetic()
    assert laws.dtc_delay(params, 100) == pytest.approx(670e-12)
    assert laws.dtc_code_for(params, 670.2e-12) == 100
    assert laws.dtc_code_for(params, 100e-12) is None


def test_parameters_round_trip(tmp_path):
    params = synthetic()
    params.save(tmp_path / "set.json", note="synthetic")
    again = Parameters.load(tmp_path / "set.json")
    assert again == params


def test_garbled_parameter_files_fail(tmp_path):
    path = tmp_path / "set.json"
    path.write_text("{ not json")
    with pytest.raises(ParameterError):
        Parameters.load(path)
    data = json.loads(json.dumps(synthetic().__dict__))
    data["unexpected"] = 1
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.load(path)
    data.pop("unexpected")
    data["lc_fixed"] = float("nan")
    path.write_text(json.dumps(data).replace("NaN", "NaN"))
    with pytest.raises(ParameterError):
        Parameters.load(path)
    missing = tmp_path / "missing.json"
    with pytest.raises(ParameterError):
        Parameters.load(missing)


def test_committed_plants_load():
    cases = sorted((Path(__file__).parent / "cases").glob("plant_*.json"))
    assert cases
    for path in cases:
        params = Parameters.load(path)
        assert np.isfinite(laws.beta(params))
