#------------------------------------------------------------------------------
# test_model_wake.py  Known answers for the wake deck's rdac code
#------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_runs  # noqa: E402


def table(falling=True):
    codes = list(range(1024))
    volts = np.linspace(0.95, 0.45, 1024) if falling else np.linspace(0.45, 0.95, 1024)
    return SimpleNamespace(dac_codes=codes, dac_vtune=[float(value) for value in volts])


@pytest.mark.parametrize("falling", [True, False])
def test_dac_point_takes_the_nearest_code_in_either_direction(monkeypatch, falling):
    params = table(falling)
    lsb = 0.5 / 1023
    aimed = params.dac_vtune[300] + 0.4 * lsb * (1 if falling else -1)
    monkeypatch.setattr(model_runs, "operating_point", lambda params, target: (6, aimed))
    band, code, vtune = model_runs.dac_point(params, 4e9)
    assert (band, code) == (6, 300)
    assert vtune == pytest.approx(params.dac_vtune[300], abs=1e-12)


def test_dac_point_passes_the_target_on(monkeypatch):
    seen = []
    monkeypatch.setattr(model_runs, "operating_point", lambda params, target: seen.append(target) or (2, 0.7))
    model_runs.dac_point(table(), 3.99e9)
    assert seen == [3.99e9]


def test_dac_point_without_a_table_fails(monkeypatch):
    monkeypatch.setattr(model_runs, "operating_point", lambda params, target: (2, 0.7))
    with pytest.raises(ValueError):
        model_runs.dac_point(SimpleNamespace(dac_codes=[], dac_vtune=[]), 4e9)
