#------------------------------------------------------------------------------
# test_model_plant.py  Plant seen from the logic
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import laws  # noqa: E402
from model.plant import Plant  # noqa: E402
from test_model_cases import synthetic  # noqa: E402


def tuned_code(params, band=8):
    frequencies = laws.dac_frequency(params, band, np.arange(1024))
    return int(np.argmin(np.abs(frequencies - params.f_target)))


def running_plant(params, cycles=12, **changes):
    plant = Plant(params, seed=3)
    controls = dict(band=8, dac=tuned_code(params), dtc=512, wcode=1, inj_en=1, slip=0, div_rst=1, en=1)
    controls.update(changes)
    for _ in range(cycles):
        plant.cycle(controls)
    controls["div_rst"] = 0
    return plant, controls


def test_standby_stops_every_edge():
    params = synthetic()
    plant = Plant(params)
    controls = dict(band=8, dac=tuned_code(params), dtc=512, wcode=1, inj_en=1, slip=0, div_rst=0, en=0)
    for _ in range(4):
        seen = plant.cycle(controls)
        assert not seen.running and seen.cnt_edges == [] and not seen.early


def test_wake_takes_bias_and_start_up():
    params = synthetic(bias_restart_s=20e-9, startup_s=30e-9)
    plant = Plant(params)
    controls = dict(band=8, dac=tuned_code(params), dtc=512, wcode=1, inj_en=1, slip=0, div_rst=1, en=1)
    running = [plant.cycle(controls).running for _ in range(10)]
    # 50 ns after the first edge: the seventh period (48 to 56 ns) is the first that runs
    assert running.index(True) == 6


def test_div_and_cnt_rates_and_slip():
    params = synthetic()
    plant, controls = running_plant(params)
    div, cnt = [], []
    for number in range(12):
        seen = plant.cycle(controls)
        div += [number * 8e-9 + t for t in seen.div_edges]
        cnt += [number * 8e-9 + t for t in seen.cnt_edges]
    assert np.diff(div) == pytest.approx(8e-9, abs=5e-12)
    assert np.diff(cnt) == pytest.approx(32e-9, abs=5e-12)
    controls["slip"] = 1
    edges = []
    for number in range(12, 16):
        edges += [number * 8e-9 + t for t in plant.cycle(controls).div_edges]
        controls["slip"] = 0
    spacing = np.diff([div[-1]] + edges)
    assert sorted(spacing) == pytest.approx([8e-9] * 3 + [8e-9 + 2 / params.f_target], abs=5e-12)


def test_detector_reads_div_against_the_dtc():
    params = synthetic(detector_offset_s=0.0)
    plant, controls = running_plant(params)
    edge = plant.cycle(controls).div_edges[0]
    code = laws.dtc_code_for(params, edge)
    for dtc, early in ((code + 20, True), (code - 20, False)):
        controls["dtc"] = dtc
        plant.cycle(controls)
        assert plant.cycle(controls).early is early


def test_stopped_reference_keeps_cnt():
    params = synthetic()
    plant, controls = running_plant(params)
    edges = []
    for _ in range(8):
        edges += plant.cycle(controls, ref_edge=False).cnt_edges
    assert len(edges) == 2


def test_injection_pulls_a_phase_step_back():
    params = synthetic(beta=0.3)
    plant, controls = running_plant(params, cycles=40)
    plant.set_reference(phase_s=20e-12)
    errors = [plant.cycle(controls).grid_error_s for _ in range(6)]
    assert errors[0] == pytest.approx(-20e-12, abs=0.5e-12)
    assert abs(errors[-1]) < 0.3 * abs(errors[0])


def test_bad_controls_fail():
    plant = Plant(synthetic())
    with pytest.raises(KeyError):
        plant.cycle(dict(band=8))
    with pytest.raises(ValueError):
        plant.cycle(dict(band=8, dac=2000, dtc=0, wcode=1, inj_en=1, slip=0, div_rst=0, en=1))
