#------------------------------------------------------------------------------
# test_bench_script.py  Plans, parsers and fits of the loop bench
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_runs  # noqa: E402
import measure  # noqa: E402

HEADER = "time_ps edge cycle early kind dtc_code dac frac pulse_skipped next_skipped slip div_rst\n"


# Skip plan

def test_skip_cycles_follow_the_rtl_lfsr():
    # slots that tb/ctrl_tb.sv and the RTL give for seed 0x53
    assert loop_runs.skip_cycles(0x53, 80) == [3, 23, 46, 61, 75]


def test_zero_seed_acts_as_one():
    assert loop_runs.skip_cycles(0, 40) == loop_runs.skip_cycles(1, 40)


def test_settling_seed_keeps_skips_clear_of_the_judged_window():
    seed, skips = loop_runs.settle_plan(44)
    assert len(skips) >= 2 and min(skips) >= loop_runs.SETTLE_FIRST_SKIP
    assert max(skips) <= 44 - loop_runs.JUDGED - loop_runs.SETTLE_RECOVER
    assert skips == [s for s in loop_runs.skip_cycles(seed, 44) if s >= 1]


def test_seed_without_skips():
    seed, skips = loop_runs.choose_seed(13, 0, 0, decided=0)
    assert skips == [] and [s for s in loop_runs.skip_cycles(seed, 13) if s >= 1] == []


def test_impossible_skip_plan_fails():
    with pytest.raises(loop_runs.BenchError):
        loop_runs.choose_seed(44, 12, 27)


# Logic trace

def test_trace_is_read(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(HEADER + "2031 0 -1 1 hold 512 429 32 0 0 0 1\n18031 2 0 0 ftl 512 429 33 0 0 0 0\n")
    rows = loop_runs.read_trace(path)
    assert [row["kind"] for row in rows] == ["hold", "ftl"]
    assert rows[1]["frac"] == "33"


@pytest.mark.parametrize("body", ["2031 0 -1 1 hold 512\n", ""])
def test_garbled_or_empty_trace_fails(tmp_path, body):
    path = tmp_path / "trace.txt"
    path.write_text(HEADER + body)
    with pytest.raises(measure.MeasureError):
        loop_runs.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        loop_runs.read_trace(tmp_path / "none.txt")


def test_ftl_moves_read_decisions_and_fraction_bits(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(HEADER + "0 0 -1 0 hold 512 400 32 0 0 0 1\n"
                    "8 1 0 1 ftl 512 400 32 0 0 0 0\n"
                    "16 2 1 0 align 513 400 31 0 0 0 0\n"
                    "24 3 2 0 ftl 513 400 31 0 0 0 0\n"
                    "32 4 3 0 align 513 400 32 0 0 0 0\n")
    decisions, start, end = loop_runs.ftl_moves(loop_runs.read_trace(path), 6)
    assert decisions == [-1, 1]
    assert start == pytest.approx(400.5) and end == pytest.approx(400.5)


# Reference

def test_reference_edges_cross_mid_rail_on_time():
    edges = loop_runs.reference_edges(4, 2, 20e-12)
    points = loop_runs.reference_pwl(edges)
    rises = [(a[0] + b[0]) / 2 for a, b in zip(points[1::4], points[2::4])]
    assert rises == pytest.approx(list(edges), abs=1e-18)
    assert np.diff(edges) == pytest.approx([8e-9, 8e-9 + 20e-12, 8e-9])


# Wrapper and netlist ports

def test_wrapper_ports_expand_buses_msb_first(tmp_path):
    path = tmp_path / "wrapper.sv"
    path.write_text("module w (\n    input  wire clk,\n    input  wire early,\n    output wire [2:0] band,\n"
                    "    output logic en\n);\nendmodule\n")
    inputs, outputs = loop_runs.wrapper_ports(path)
    assert inputs == ["clk", "early"] and outputs == ["band2", "band1", "band0", "en"]


def test_wrapper_without_ports_fails(tmp_path):
    path = tmp_path / "wrapper.sv"
    path.write_text("module w;\nendmodule\n")
    with pytest.raises(loop_runs.BenchError):
        loop_runs.wrapper_ports(path)


class Folder:
    def __init__(self, folder):
        self.folder = folder


def test_tie_cells_hold_every_line_at_its_preset():
    run = type("FakeRun", (), {"vdd": 1.2})()
    presets = loop_runs.Presets(band=3, dac=0b1000000001, frac=0, dtc=2, lfsr=1, wcode=1)
    lines, nets = loop_runs.tie_section(run, presets)
    assert [nets[f"band{i}"] for i in (0, 2, 3, 14)] == ["tie_band_hi", "tie_band_hi", "tie_band_lo", "tie_band_lo"]
    assert (nets["dac0"], nets["dac1"], nets["dac9"]) == ("tie_dac_hi", "tie_dac_lo", "tie_dac_hi")
    assert (nets["dtc0"], nets["dtc1"]) == ("tie_dtc_lo", "tie_dtc_hi")
    assert (nets["wcode0"], nets["wcode1"]) == ("tie_wcode_hi", "tie_wcode_lo")
    # the divider runs and the pulses stay on, since no logic acts
    assert (nets["div_rst"], nets["inj_en"], nets["slip"], nets["en"]) == (
        "tie_div_rst_lo", "tie_inj_en_hi", "tie_slip_lo", "tie_en_hi")
    cells = [line.split() for line in lines if line.startswith("x")]
    assert all(cell[2:4] == ["vlog", "0"] for cell in cells)
    assert {cell[1] for cell in cells} == set(nets.values())
    assert all(cell[4] == ("sg13g2_tiehi" if cell[1].endswith("_hi") else "sg13g2_tielo") for cell in cells)


def test_transistor_deck_without_logic_has_no_xspice_part(tmp_path):
    run = type("FakeRun", (), {"vdd": 1.2, "includes": lambda self: "* includes",
                                "path": lambda self, name: tmp_path / name})()
    presets = loop_runs.Presets(band=7, dac=496, frac=0, dtc=640, lfsr=1)
    edges = loop_runs.reference_edges(4)
    deck = loop_runs.transistor_deck(run, "t", presets, 0.3, edges, edges[-1])
    assert "d_cosim" not in deck and "adc_bridge" not in deck and "dac_bridge" not in deck
    top = next(line for line in deck.splitlines() if line.startswith("xilcm "))
    assert "band0" not in top.split() and "tie_band_hi" in top.split() and top.split()[1] == "ref"


def test_instance_wires_ports_by_name(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt rdac dac0 dac1\n+ vtune vref vdd vss rbottom=1k\n.ends\n")
    nodes = {"dac0": "a", "dac1": "b", "vtune": "vt", "vref": "vr", "vdd": "vdd", "vss": "0"}
    assert loop_runs.instance(Folder(tmp_path), "rdac", "xr", nodes) == "xr a b vt vr vdd 0 rdac"


def test_instance_with_an_unwired_port_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt rdac dac0 vtune vref vdd vss\n.ends\n")
    with pytest.raises(loop_runs.BenchError):
        loop_runs.instance(Folder(tmp_path), "rdac", "xr", {"dac0": "a", "vtune": "vt", "vdd": "vdd", "vss": "0"})


# Presets and the settling run's behaviour, on the model's first parameter set

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import laws  # noqa: E402
from model.params import Parameters  # noqa: E402


@pytest.fixture
def plant():
    return Parameters.load(ROOT / "tests" / "cases" / "plant_tt.json")


def evaluate(expression, vtune=None, phase=None):
    text = expression.replace("v(vtune)", repr(vtune)) if vtune is not None else expression
    text = text.replace("x", repr(phase)) if phase is not None else text
    return eval(text, {"pi": np.pi, "tanh": np.tanh, "sqrt": np.sqrt, "cos": np.cos, "sin": np.sin})


def blocks_of(plant, shift=0.0):
    band, codes = loop_runs.choose_codes(plant, [2e6, -2e6, 0.0])
    blocks = loop_runs.Blocks(params=plant, band=band, codes=codes, tank_cm=0.3, release_edge=2)
    if shift:
        vtune = codes[0.0][1]
        blocks.tuning = [(vtune, float(laws.frequency(plant, band, vtune)) + shift, 0.0)]
    return blocks


def test_law_polynomial_holds_the_fitted_law(plant):
    blocks = blocks_of(plant)
    polynomial = blocks.law_polynomial((0.24, 0.29))
    expression = loop_runs.law_expression(polynomial)
    for vtune in (0.24, 0.2651, 0.29):
        assert evaluate(expression, vtune=vtune) == pytest.approx(float(laws.frequency(plant, blocks.band, vtune)),
                                                                  abs=20e3)


def test_pinned_law_carries_the_tuning_runs_miss(plant):
    middle = 0.5 * (plant.dac_vtune[0] + plant.dac_vtune[-1])
    blocks = blocks_of(plant, shift=-3e6)
    fitted = float(laws.frequency(plant, blocks.band, middle))
    assert blocks.frequency(middle) == pytest.approx(fitted - 3e6)
    expression = loop_runs.law_expression(blocks.law_polynomial((middle - 0.02, middle + 0.02)))
    assert evaluate(expression, vtune=middle) == pytest.approx(fitted - 3e6, abs=20e3)


@pytest.mark.parametrize("phase", [0.0, 0.4, 2.0, 3.0])
def test_response_series_is_the_fitted_response(plant, phase):
    blocks = loop_runs.Blocks(params=plant, band=8, codes={}, tank_cm=0.3, release_edge=2)
    value = evaluate(loop_runs.series(blocks.coefficients(), "x"), phase=phase)
    assert value == pytest.approx(np.radians(float(laws.prc_step(plant, np.degrees(phase)))), abs=1e-9)


def test_codes_land_on_each_preset(plant):
    band, codes = loop_runs.choose_codes(plant, [2e6, -2e6, 0.0])
    lsb = np.max(np.abs(np.diff(laws.dac_frequency(plant, band, np.arange(1024)))))
    for offset, (code, vtune) in codes.items():
        assert float(laws.dac_frequency(plant, band, code)) - loop_runs.F_TARGET == pytest.approx(offset, abs=lsb)
        assert vtune == pytest.approx(float(laws.dac_vtune(plant, code)))


def test_out_of_range_preset_fails(plant):
    with pytest.raises(measure.MeasureError):
        loop_runs.choose_codes(plant, [2e9])


@pytest.mark.parametrize("slope", [1, -1])
def test_cancelling_direction_follows_both_slopes(plant, slope):
    if slope < 0:
        plant.dac_vtune = plant.dac_vtune[::-1]
    band, codes = loop_runs.choose_codes(plant, [2e6, -2e6, 0.0])
    blocks = loop_runs.Blocks(params=plant, band=band, codes=codes, tank_cm=0.3, release_edge=2)
    rising = float(laws.dac_frequency(plant, band, 600) - laws.dac_frequency(plant, band, 400)) > 0
    assert blocks.cancel(2e6) == (-1 if rising else 1)
    assert blocks.cancel(-2e6) == -blocks.cancel(2e6)


def test_settling_start_puts_the_lock_and_div_where_planned(plant):
    band, codes = loop_runs.choose_codes(plant, [2e6, -2e6, 0.0])
    blocks = loop_runs.Blocks(params=plant, band=band, codes=codes, tank_cm=0.3, release_edge=2)
    model = loop_runs.settle_model(blocks, 2e6)
    f0 = loop_runs.F_TARGET
    pulse = loop_runs.FIRST_EDGE + plant.pulse_delay_s
    landing = (2 * np.pi * f0 * pulse + model.theta0) % (2 * np.pi)
    assert landing % np.pi == pytest.approx(blocks.lock_phase(2e6) % np.pi, abs=1e-9)
    assert abs(model.theta0) <= np.pi
    div = loop_runs.FIRST_EDGE + float(laws.dtc_delay(plant, loop_runs.DTC_MID)) + plant.detector_offset_s
    assert (2 * np.pi * f0 * div + model.theta0 - model.psi_div) / 32 == pytest.approx(0.0, abs=1e-9)


def test_transistor_dtc_puts_the_threshold_on_a_tank_crossing_after_the_latency(plant):
    blocks = blocks_of(plant)
    code = loop_runs.transistor_dtc(blocks)
    threshold = float(laws.dtc_delay(plant, code)) + plant.detector_offset_s
    crossing = plant.pulse_delay_s - blocks.lock_phase(0.0) / (2 * np.pi * loop_runs.F_TARGET)
    cycles = (threshold - crossing - plant.div_latency_s) / loop_runs.T_OSC
    assert cycles == pytest.approx(round(cycles), abs=0.05)
    middle = 0.5 * (plant.dtc_delay_s[0] + plant.dtc_delay_s[-1]) + plant.detector_offset_s
    assert abs(threshold - middle) <= loop_runs.T_OSC / 2 + 2e-12


def test_long_run_seed_keeps_its_skips_clear_of_the_judged_window():
    import ilcm_bench
    active = ilcm_bench.LONG_CYCLES - loop_runs.HELD_EDGES
    seed, skips = loop_runs.choose_seed(active, ilcm_bench.LONG_FIRST_SKIP,
                                        active - loop_runs.JUDGED - loop_runs.SETTLE_RECOVER, track=ilcm_bench.LONG_TRACK)
    assert len(skips) == 2 and max(skips) <= active - loop_runs.JUDGED - loop_runs.SETTLE_RECOVER


# Width code of the runs

def test_width_code_is_read_from_the_logic(tmp_path):
    source = tmp_path / "ctrl.sv"
    source.write_text("module c #(\n    parameter int RESET_BAND = 7,\n    parameter int RESET_WCODE        = 2,\n")
    assert loop_runs.reset_wcode(source) == 2
    assert loop_runs.reset_wcode() in range(4)


def test_logic_without_a_width_code_fails(tmp_path):
    source = tmp_path / "ctrl.sv"
    source.write_text("module c #(parameter int RESET_BAND = 7);\n")
    with pytest.raises(loop_runs.BenchError):
        loop_runs.reset_wcode(source)


# Early results of the fit

class FakePool:
    count = 2

    def take(self):
        return "folder"

    def give(self, folder):
        pass

    def deck(self, folder, deck, name):
        return ""


def test_fit_hands_on_its_early_results_before_the_rest_ends():
    import threading
    import model_runs
    fitter = model_runs.Fitter.__new__(model_runs.Fitter)
    fitter.pool = FakePool()
    told = threading.Event()
    seen = {}

    def late(folder, simulate):
        return told.wait(5)

    def ready(results):
        seen.update(results)
        told.set()

    tasks = {"late": late, "law": lambda folder, simulate: 1, "dac": lambda folder, simulate: 2}
    results = fitter.simulate(tasks, (["law", "dac"], ready))
    assert seen == {"law": 1, "dac": 2}
    assert results == {"late": True, "law": 1, "dac": 2}


def test_failed_early_task_fails_the_fit():
    import model_runs
    fitter = model_runs.Fitter.__new__(model_runs.Fitter)
    fitter.pool = FakePool()

    def broken(folder, simulate):
        raise model_runs.RunError("no data")

    with pytest.raises(model_runs.RunError):
        fitter.simulate({"law": broken, "other": lambda folder, simulate: 0}, (["law"], lambda found: None))


@pytest.mark.parametrize("start", [0.0, 37e-12, 180e-12])
def test_first_edge_puts_the_free_crossing_on_the_lock(plant, start):
    blocks = blocks_of(plant)
    blocks.free_rises = start + np.arange(200) * loop_runs.T_OSC
    edge = loop_runs.aligned_first_edge(blocks, 0.0)
    lag = plant.pulse_delay_s
    crossing = (lag - blocks.lock_phase(0.0) / (2 * np.pi * loop_runs.F_TARGET)) % loop_runs.T_OSC
    before = blocks.free_rises[blocks.free_rises < edge + lag][-1]
    error = loop_runs.wrapped(before - edge)
    misses = [abs(loop_runs.wrapped(error - loop_runs.wrapped(target)))
              for target in (crossing, crossing + loop_runs.T_OSC / 2)]
    assert min(misses) < 0.3e-12
    assert abs(edge - loop_runs.FIRST_EDGE) <= loop_runs.T_OSC / 4 + 0.3e-12


def test_first_edge_needs_a_crossing_before_the_pulse(plant):
    blocks = blocks_of(plant)
    blocks.free_rises = np.array([5e-9, 6e-9])
    with pytest.raises(loop_runs.measure.MeasureError):
        loop_runs.aligned_first_edge(blocks, 0.0)


def test_wrapped_offsets_stay_within_half_a_period():
    period = loop_runs.T_OSC
    assert loop_runs.wrapped(0.3 * period) == pytest.approx(0.3 * period)
    assert loop_runs.wrapped(0.7 * period) == pytest.approx(-0.3 * period)
    assert loop_runs.wrapped(-0.7 * period) == pytest.approx(0.3 * period)


def test_pin_follows_the_parameters_held(plant):
    import dataclasses
    blocks = blocks_of(plant)
    vtune = blocks.codes[0.0][1]
    fitted = float(laws.frequency(plant, blocks.band, vtune))
    blocks.tuning = [(vtune, fitted + 1e6, 0.0)]
    assert blocks.shift == pytest.approx(1e6)
    assert blocks.frequency(vtune) == pytest.approx(fitted + 1e6)
    scaled = dataclasses.replace(plant, lc_fixed=plant.lc_fixed * 1.001)
    moved = dataclasses.replace(blocks, params=scaled)
    assert moved.frequency(vtune) == pytest.approx(fitted + 1e6, abs=1.0)
    codes = moved.place((2e6, -2e6, 0.0))
    assert moved.frequency(codes[2e6][1]) - loop_runs.F_TARGET == pytest.approx(2e6, abs=0.5e6)
    assert moved.frequency(codes[-2e6][1]) - loop_runs.F_TARGET == pytest.approx(-2e6, abs=0.5e6)
