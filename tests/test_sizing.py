import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("sizing_sweep", ROOT / "sizing" / "sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

VDD = sweep.VDD


def ramp(time, start, duration, rising=True):
    """Full-swing linear ramp that starts at start and lasts duration."""
    level = np.clip((time - start) / duration, 0.0, 1.0) * VDD
    return level if rising else VDD - level


# wrdata files

def test_wrdata_known_answer():
    table = sweep.read_named_wrdata(CASES / "sizing_wrdata_ok.txt", ["gm", "id"])
    assert table["scale"] == pytest.approx([0.2, 0.25, 0.3])
    assert table["gm"] == pytest.approx([1e-4, 2e-4, 3e-4])
    assert table["id"] == pytest.approx([1e-5, 4e-5, 9e-5])


@pytest.mark.parametrize("case", ["sizing_wrdata_garbled.txt", "sizing_wrdata_short_row.txt",
                                  "sizing_wrdata_nan.txt", "sizing_wrdata_absent.txt"])
def test_wrdata_bad_input_fails(case):
    with pytest.raises(sweep.SizingError):
        sweep.read_named_wrdata(CASES / case, ["gm", "id"])


def test_wrdata_names_must_match_in_order():
    with pytest.raises(sweep.SizingError):
        sweep.read_named_wrdata(CASES / "sizing_wrdata_ok.txt", ["id", "gm"])
    with pytest.raises(sweep.SizingError):
        sweep.read_named_wrdata(CASES / "sizing_wrdata_ok.txt", ["gm"])


# ngspice logs

def test_clean_log_passes():
    sweep.check_log((CASES / "sizing_ngspice_clean.log").read_text())


def test_failed_logs_raise():
    with pytest.raises(sweep.SizingError):
        sweep.check_log((CASES / "sizing_ngspice_modelname.log").read_text())
    with pytest.raises(sweep.SizingError):
        sweep.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-09")
    with pytest.raises(sweep.SizingError):
        sweep.check_log("could not find a valid modelname")


# gm/ID

def test_gm_id_known_answer():
    op = {"id": np.array([10e-6, -10e-6]), "gm": np.array([100e-6, 100e-6]),
          "gds": np.array([5e-6, 5e-6]), "cgg": np.array([0.5e-15, 0.5e-15]),
          "cgso": np.array([0.25e-15, 0.25e-15]), "cgdo": np.array([0.25e-15, 0.25e-15]),
          "cgbo": np.array([0.0, 0.0])}
    columns = sweep.gm_id_columns(op, width=2.0)
    assert columns["id_per_um"] == pytest.approx([5.0, 5.0])
    assert columns["gm_over_id"] == pytest.approx([10.0, 10.0])
    assert columns["gm_over_gds"] == pytest.approx([20.0, 20.0])
    assert columns["ft_ghz"] == pytest.approx([15.915, 15.915], rel=1e-3)


def test_gm_id_rejects_dead_device():
    op = {"id": np.array([0.0]), "gm": np.array([1e-4]), "gds": np.array([1e-6]),
          "cgg": np.array([1e-15]), "cgso": np.array([0.0]), "cgdo": np.array([0.0]),
          "cgbo": np.array([0.0])}
    with pytest.raises(sweep.SizingError):
        sweep.gm_id_columns(op, width=1.0)


def test_gm_id_rows_need_the_full_gate_sweep():
    grid = sweep.vgs_grid()
    assert grid.size == 33 and grid[0] == pytest.approx(0.2) and grid[-1] == pytest.approx(1.8)
    sweep_data = {"scale": grid[:-1]}
    for parameter in sweep.OP_PARAMETERS:
        for index in range(len(sweep.GM_ID_VDS)):
            sweep_data[f"dev_{parameter}_{index}"] = np.ones(grid.size - 1)
    with pytest.raises(sweep.SizingError):
        sweep.gm_id_rows(sweep_data, "dev")


# edges

def test_edge_and_transition_known_answer():
    time = np.linspace(0.0, 1e-9, 1001)
    wave = ramp(time, 200e-12, 100e-12)
    assert sweep.edge_time(time, wave, "rise", 0.0) == pytest.approx(250e-12)
    assert sweep.transition_time(time, wave, "rise", 0.0) == pytest.approx(80e-12)
    with pytest.raises(sweep.SizingError):
        sweep.edge_time(time, wave, "fall", 0.0)


def test_inverter_figures_keep_edges_apart():
    time = np.linspace(0.0, 2e-9, 4001)
    input_wave = np.minimum(ramp(time, 200e-12, 60e-12), ramp(time, 1000e-12, 60e-12, False))
    # output falls 30 ps and rises 45 ps after the input; fall 100 ps, rise 160 ps full swing
    output_wave = np.maximum(ramp(time, 230e-12 - 50e-12 + 30e-12, 100e-12, False),
                             ramp(time, 1030e-12 - 80e-12 + 45e-12, 160e-12))
    tphl, tplh, slew = sweep.inverter_figures(time, input_wave, output_wave)
    assert tphl == pytest.approx(30e-12, abs=0.5e-12)
    assert tplh == pytest.approx(45e-12, abs=0.5e-12)
    assert slew == pytest.approx(0.8 * 160e-12, abs=0.5e-12)


def test_inverter_slew_is_the_slower_edge_either_way():
    time = np.linspace(0.0, 2e-9, 4001)
    input_wave = np.minimum(ramp(time, 200e-12, 60e-12), ramp(time, 1000e-12, 60e-12, False))
    output_wave = np.maximum(ramp(time, 230e-12 - 100e-12 + 110e-12, 200e-12, False),
                             ramp(time, 1030e-12 - 25e-12 + 45e-12, 50e-12))
    assert sweep.inverter_figures(time, input_wave, output_wave)[2] == pytest.approx(
        0.8 * 200e-12, abs=0.5e-12)


# latch

def test_latch_reference_known_answer():
    time = np.linspace(0.0, 4.6e-9, 9201)
    edges = sweep.REFERENCE_CLOCK_EDGES_S
    slope = 60e-12
    clock = VDD - ramp(time, edges[0] - slope / 2, slope)
    clock += ramp(time, edges[1] - slope / 2, slope) - ramp(time, edges[2] - slope / 2, slope)
    clock += ramp(time, edges[3] - slope / 2, slope)
    data_edges = sweep.REFERENCE_DATA_EDGES_S
    data = ramp(time, data_edges[0] - slope / 2, slope) - ramp(time, data_edges[1] - slope / 2, slope)
    data += ramp(time, data_edges[2] - slope / 2, slope) - ramp(time, data_edges[3] - slope / 2, slope)
    # q follows: clk-to-q rise 110 ps, d-to-q fall 80 ps, d-to-q rise 90 ps, clk-to-q fall 95 ps
    q = ramp(time, edges[1] + 110e-12 - slope / 2, slope)
    q -= ramp(time, data_edges[1] + 80e-12 - slope / 2, slope)
    q += ramp(time, data_edges[2] + 90e-12 - slope / 2, slope)
    q -= ramp(time, edges[3] + 95e-12 - slope / 2, slope)
    figures = sweep.latch_reference(time, clock, data, q)
    assert figures["clk_q_rise"] == pytest.approx(110e-12, abs=1e-12)
    assert figures["d_q_fall"] == pytest.approx(80e-12, abs=1e-12)
    assert figures["d_q_rise"] == pytest.approx(90e-12, abs=1e-12)
    assert figures["clk_q_fall"] == pytest.approx(95e-12, abs=1e-12)

    # a latch that lets the opaque-phase data through must fail
    leaky = ramp(time, data_edges[0] + 100e-12, slope) - ramp(time, data_edges[1] + 80e-12, slope)
    with pytest.raises(sweep.SizingError):
        sweep.latch_reference(time, clock, data, leaky)


def test_captured_checks_delay_and_final_level():
    time = np.linspace(0.0, sweep.SETUP_STOP_S, 3001)
    data = ramp(time, 300e-12, 60e-12)
    on_time = ramp(time, 380e-12, 60e-12)
    late = ramp(time, 450e-12, 60e-12)
    lost = on_time - ramp(time, 600e-12, 60e-12)
    nominal = 80e-12
    assert sweep.captured(time, data, on_time, "rise", nominal)
    assert not sweep.captured(time, data, late, "rise", nominal)
    assert not sweep.captured(time, data, lost, "rise", nominal)
    assert sweep.captured(time, VDD - data, VDD - on_time, "fall", nominal)
    with pytest.raises(sweep.SizingError):
        sweep.captured(time, VDD - data, VDD - on_time, "rise", nominal)


def test_bisect_setup_known_answer():
    thresholds = {"a": 37.3, "b": -12.0}
    calls = []

    def trial(offsets):
        calls.append(len(offsets))
        return [offset >= thresholds[key] for key, offset in offsets]

    found = sweep.bisect_setup(trial, ["a", "b"], 150.0, -50.0, 7)
    resolution = 200.0 / 2 ** 7
    for key, threshold in thresholds.items():
        assert threshold <= found[key] <= threshold + resolution
    assert calls == [4] + [2] * 7


def test_bisect_setup_needs_a_bracket():
    with pytest.raises(sweep.SizingError):
        sweep.bisect_setup(lambda offsets: [offset >= 200.0 for _, offset in offsets],
                           ["a"], 150.0, -50.0, 3)
    with pytest.raises(sweep.SizingError):
        sweep.bisect_setup(lambda offsets: [True for _ in offsets], ["a"], 150.0, -50.0, 3)
    with pytest.raises(sweep.SizingError):
        sweep.bisect_setup(lambda offsets: [True], ["a", "b"], 150.0, -50.0, 3)


def test_worst_setup_either_order():
    assert sweep.worst_setup(40.0, 55.0) == 55.0
    assert sweep.worst_setup(55.0, 40.0) == 55.0


# tables and netlists

def test_table_header_and_rows(tmp_path):
    path = tmp_path / "table.csv"
    sweep.write_table(path, ["size", "load_ff"], [["x1", 2.0]], ["a note"])
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by sizing/sweep.py; do not edit"
    assert lines[1] == "# corner tt, 25 C, vdd 1.8 V"
    assert lines[2:] == ["# a note", "size,load_ff", "x1,2"]
    with pytest.raises(sweep.SizingError):
        sweep.write_table(path, ["size", "load_ff"], [["x1"]])


def test_fet_line_carries_junction_areas():
    line = sweep.fet("XM1", "d", "g", "s", "b", sweep.NFET, 2.0)
    assert line == ("XM1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15 "
                    "ad=0.58 as=0.58 pd=4.58 ps=4.58")


def test_ramp_slew_is_ten_to_ninety():
    points = [float(field) for field in sweep.ramp_pwl([1e-9]).split()]
    times, levels = points[0::2], points[1::2]
    assert levels == [0.0, 0.0, VDD]
    assert (times[2] - times[1]) * 0.8 == pytest.approx(sweep.INPUT_SLEW_PS * 1e-12)
    assert 0.5 * (times[1] + times[2]) == pytest.approx(1e-9)
