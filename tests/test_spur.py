import os
import sys

import numpy as np
import pytest

from lockhalfstep import spur
from lockhalfstep.measure import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies", "spur"))

import results  # noqa: E402

VDD = 1.8
PERIOD = 1.29e-9
RAMP = 40e-12
STEP = 2e-12
RELEASE = 5e-9

# the plan's first-cut loop, as a model bench run prints it
PLAN = {"kvco_mhz_per_v": 510.0, "icp_ua": 35.0, "r_kohm": 8.1, "c1_pf": 73.5, "c2_pf": 2.6,
        "lock_voltage_v": 0.85}


def ramp_wave(time, edges, start_high=False):
    value = np.full(time.shape, VDD if start_high else 0.0)
    high = start_high
    for edge in edges:
        share = np.clip((time - edge) / RAMP + 0.5, 0.0, 1.0)
        value = np.where(time >= edge - RAMP / 2, VDD * (1 - share) if high else VDD * share, value)
        high = not high
    return value


def divider_waves(rise_delay, fall_delay, periods=4, ratio=15.5, pulse=2e-9):
    """Output pulses launched alternately by the clock's rising and falling edges."""
    first = (np.ceil(RELEASE / PERIOD) + 16) * PERIOD
    launches = first + np.arange(periods + 1) * ratio * PERIOD
    rising_kind = np.isclose(np.mod(launches / PERIOD, 1.0), 0.0, atol=0.01)
    edges = launches + np.where(rising_kind, rise_delay, fall_delay)
    stop = edges[-1] + 3 * PERIOD
    time = np.arange(0.0, stop, STEP)
    ticks = np.arange(0.0, stop / PERIOD) * PERIOD
    ckp = ramp_wave(time, np.ravel(np.column_stack([ticks, ticks + PERIOD / 2])))
    div = ramp_wave(time, np.ravel(np.column_stack([edges, edges + pulse])))
    rst = ramp_wave(time, [RELEASE], start_high=True)
    return time, {"ckp": ckp, "div": div, "rst": rst}


def write(path, time, waves):
    columns = []
    for name in spur.WAVE_NAMES:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_known_alternation_and_its_sign(tmp_path):
    # rising-launched edges 10 ps later: periods ending on a rising edge are 20 ps longer
    path = write(tmp_path / "spur.txt", *divider_waves(110e-12, 100e-12))
    figures = spur.alternation(path, VDD)
    assert figures["alternation_ps"] == pytest.approx(20, abs=0.3)
    assert figures["periods"] == 4
    assert figures["mean_ratio"] == pytest.approx(15.5, abs=0.01)
    swapped = write(tmp_path / "swapped.txt", *divider_waves(100e-12, 110e-12))
    assert spur.alternation(swapped, VDD)["alternation_ps"] == pytest.approx(-20, abs=0.3)


def test_wrong_ratio_and_short_runs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="not 15.5"):
        spur.alternation(write(tmp_path / "a.txt", *divider_waves(100e-12, 100e-12, ratio=14.5)), VDD)
    with pytest.raises(MeasurementError, match="output edges"):
        spur.alternation(write(tmp_path / "b.txt", *divider_waves(100e-12, 100e-12, periods=2)), VDD)


def test_missing_and_garbled_waves_fail(tmp_path):
    with pytest.raises(MeasurementError):
        spur.alternation(tmp_path / "none.txt", VDD)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0 0 0\n1e-9 x 1e-9 1.8 1e-9 0\n")
    with pytest.raises(MeasurementError):
        spur.alternation(garbled, VDD)


def test_spur_follows_the_model_relation():
    params = spur.loop_parameters(PLAN, VDD)
    assert params.kvco_hz_per_v == pytest.approx(510e6)
    assert params.icp_a == pytest.approx(35e-6)
    # 60 ps of alternation: about -58 dBc in the plan's loop, 6 dB less at half of it
    assert spur.spur_dbc(params, 60) == pytest.approx(-58, abs=1)
    assert spur.spur_dbc(params, 60) - spur.spur_dbc(params, 30) == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(params, -60) == pytest.approx(spur.spur_dbc(params, 60))


def test_loop_figures_must_be_complete_and_agree():
    partial = dict(PLAN)
    del partial["icp_ua"]
    with pytest.raises(MeasurementError, match="icp_ua"):
        spur.loop_parameters(partial, VDD)
    params = spur.loop_parameters(PLAN, VDD)
    good = dict(PLAN, divider_alternation_ps=0.4, spur_25mhz_dbc=spur.spur_dbc(params, 0.4))
    assert spur.check_model_spur(params, good) == pytest.approx(good["spur_25mhz_dbc"])
    with pytest.raises(MeasurementError):
        spur.check_model_spur(params, dict(good, spur_25mhz_dbc=good["spur_25mhz_dbc"] + 6))


def values_csv(path, rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"alternation,{where},{value},ps,{netlist}" for where, value, netlist in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_samples(tmp_path):
    path = values_csv(tmp_path / "values.csv", [("tt sample 1", "1.5", "schematic"),
                                                ("tt sample 2", "-2.5", "schematic")])
    assert spur.read_samples(path) == [("tt sample 1", 1.5, "schematic"), ("tt sample 2", -2.5, "schematic")]
    with pytest.raises(MeasurementError):
        spur.read_samples(tmp_path / "none.csv")
    with pytest.raises(MeasurementError):
        spur.read_samples(values_csv(tmp_path / "garbled.csv", [("tt sample 1", "x", "schematic")]))
    with pytest.raises(MeasurementError):
        spur.read_samples(path, row="edge_skew")


@pytest.mark.parametrize("values, worst", [((1.5, -4.0, 2.0), -4.0), ((4.0, -1.5, 2.0), 4.0)])
def test_table_worst_in_both_orders(values, worst):
    params = spur.loop_parameters(PLAN, VDD)
    figures = dict(PLAN, divider_alternation_ps=0.4, spur_25mhz_dbc=spur.spur_dbc(params, 0.4))
    samples = [(f"tt sample {index}", value) for index, value in enumerate(values, 1)]
    text = results.table("abc1234", params, figures, [("schematic", samples)])
    last = [line for line in text.splitlines() if line.startswith("| worst")][0]
    assert f"{worst:+.3f}" in last
    assert f"{spur.spur_dbc(params, worst):.1f}" in last
    assert "studies/spur/results.py" in text


def test_netlist_label_from_the_samples(tmp_path):
    for index, text in enumerate(["* halfstep, extracted by Magic\n.subckt halfstep a b\n.ends\n"
                                  "* strobe\n.subckt strobe a b\n.ends\n"] * 2, 1):
        folder = tmp_path / "run" / "spec" / "spur" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)
    assert results.netlist_label(tmp_path / "run") == "extracted 1/1.5 cell, other blocks schematic"
    (folder / "cells.spice").write_text("* halfstep\n.subckt halfstep a b\n.ends\n")
    with pytest.raises(MeasurementError):
        results.netlist_label(tmp_path / "run")
    with pytest.raises(MeasurementError):
        results.netlist_label(tmp_path / "none")


def test_blocks_label_names_what_was_extracted():
    assert results.blocks_label(set()) == "schematic"
    assert results.blocks_label({"halfstep"}) == "extracted 1/1.5 cell, other blocks schematic"
    assert results.blocks_label({"strobe", "halfstep"}) == \
        "extracted 1/1.5 cell and strobe, other blocks schematic"
