import os
import sys

import numpy as np
import pytest

from lockhalfstep import halfstep
from lockhalfstep.measure import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import halfstep_post  # noqa: E402

VDD = 1.8
PERIOD = 1.29e-9
RAMP = 40e-12
STEP = 1e-12
RELEASE = 2.1e-9
BUFFER = 60e-12                # ring node crossing ahead of its tap's


def ramp_wave(time, edges, start_high=False):
    """0 to VDD wave whose crossings of VDD / 2 are the given times, alternately up and down."""
    value = np.full(time.shape, VDD if start_high else 0.0)
    high = start_high
    for edge in edges:
        share = np.clip((time - edge) / RAMP + 0.5, 0.0, 1.0)
        value = np.where(time >= edge - RAMP / 2, VDD * (1 - share) if high else VDD * share, value)
        high = not high
    return value


def cell_waves(delays, swallow_at=10, launches=16, first_late=0.0, buffer=BUFFER):
    """Taps, nodes, rst and an output launched at every tap rising edge after rst but one.

    delays maps (output direction, tap) to the clock-to-output delay; the first output
    edge comes first_late later still, as out of reset.
    """
    stop = RELEASE + (launches / 2 + 2) * PERIOD
    time = np.arange(0.0, stop, STEP)
    rises = np.arange(0.5, stop / PERIOD) * PERIOD
    ckp = ramp_wave(time, np.ravel(np.column_stack([rises, rises + PERIOD / 2])))
    ckn = ramp_wave(time, np.ravel(np.column_stack([rises, rises + PERIOD / 2])), start_high=True)
    n0p = ramp_wave(time, np.ravel(np.column_stack([rises, rises + PERIOD / 2])) - buffer) * 0.67
    n0n = ramp_wave(time, np.ravel(np.column_stack([rises, rises + PERIOD / 2])) - buffer,
                    start_high=True) * 0.67
    rst = ramp_wave(time, [RELEASE], start_high=True)

    events = sorted([(t, "ckp") for t in rises] + [(t + PERIOD / 2, "ckn") for t in rises])
    events = [event for event in events if event[0] > RELEASE][:launches]
    del events[swallow_at]
    out_edges, direction = [], "rise"
    for t, tap in events:
        out_edges.append(t + delays[direction, tap])
        direction = "fall" if direction == "rise" else "rise"
    out_edges[0] += first_late
    out = ramp_wave(time, out_edges)
    return time, {"ckp": ckp, "ckn": ckn, "out": out, "rst": rst, "n0p": n0p, "n0n": n0n}


def write(path, time, waves):
    columns = []
    for name in halfstep.WAVE_NAMES:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))
    return path


def delays(rise_ckp, rise_ckn, fall_ckp, fall_ckn):
    return {("rise", "ckp"): rise_ckp * 1e-12, ("rise", "ckn"): rise_ckn * 1e-12,
            ("fall", "ckp"): fall_ckp * 1e-12, ("fall", "ckn"): fall_ckn * 1e-12}


def test_known_skew_and_its_sign(tmp_path):
    path = write(tmp_path / "halfstep.txt", *cell_waves(delays(100, 130, 120, 112)))
    figures = halfstep.analyse(path, VDD)
    assert figures["delay_rise_ckp_ps"] == pytest.approx(100, abs=0.5)
    assert figures["delay_rise_ckn_ps"] == pytest.approx(130, abs=0.5)
    assert figures["delay_fall_ckp_ps"] == pytest.approx(120, abs=0.5)
    assert figures["delay_fall_ckn_ps"] == pytest.approx(112, abs=0.5)
    assert figures["skew_rise_ps"] == pytest.approx(30, abs=0.5)
    assert figures["skew_fall_ps"] == pytest.approx(-8, abs=0.5)
    assert figures["skew_ps"] == pytest.approx(30, abs=0.5)
    assert figures["node_skew_ps"] == pytest.approx(30, abs=0.5)
    assert figures["swallows"] == 1
    # 15 output edges, of which the four in the first two periods after rst are left out
    assert figures["transitions"] == 11
    assert figures["input_mhz"] == pytest.approx(1e-6 / PERIOD, rel=1e-3)


def test_node_delay_past_half_a_period(tmp_path):
    # 400 ps from node to tap and 330 to 360 ps from tap to output, more than half a period
    path = write(tmp_path / "halfstep.txt", *cell_waves(delays(330, 360, 340, 335), buffer=400e-12))
    figures = halfstep.analyse(path, VDD)
    assert figures["skew_ps"] == pytest.approx(30, abs=0.5)
    assert figures["node_skew_ps"] == pytest.approx(30, abs=0.5)
    assert figures["delay_rise_ckp_ps"] == pytest.approx(330, abs=0.5)


def test_a_node_crossing_too_far_back_fails():
    taps = {"ckp": np.array([1.0, 3.0]), "ckn": np.array([2.0, 4.0])}
    nodes = {"ckp": np.array([0.9, 2.9]), "ckn": np.array([-1.0])}
    outs = {"rise": np.array([1.2, 2.2, 3.2]), "fall": np.array([1.5, 2.5, 3.5])}
    with pytest.raises(MeasurementError):
        halfstep.node_paths(outs, taps, nodes, period=2.0)


def test_edges_out_of_reset_are_left_out(tmp_path):
    path = write(tmp_path / "halfstep.txt", *cell_waves(delays(95, 95, 116, 116), first_late=200e-12))
    figures = halfstep.analyse(path, VDD)
    assert figures["skew_ps"] == pytest.approx(0, abs=0.5)
    assert figures["spread_ps"] == pytest.approx(0, abs=0.5)


def test_equal_paths_give_no_skew(tmp_path):
    path = write(tmp_path / "halfstep.txt", *cell_waves(delays(95, 95, 116, 116)))
    assert halfstep.analyse(path, VDD)["skew_ps"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("values, worst", [((100, 110, 120, 95), 25), ((100, 75, 120, 130), 25)])
def test_worst_direction_in_both_orders(tmp_path, values, worst):
    path = write(tmp_path / "halfstep.txt", *cell_waves(delays(*values)))
    assert halfstep.analyse(path, VDD)["skew_ps"] == pytest.approx(worst, abs=0.5)


def test_skew_takes_the_larger_magnitude():
    groups = {("rise", "ckp"): np.array([1.0]), ("rise", "ckn"): np.array([4.0]),
              ("fall", "ckp"): np.array([9.0]), ("fall", "ckn"): np.array([2.0])}
    by_direction, worst = halfstep.skew(groups)
    assert by_direction == {"rise": 3.0, "fall": -7.0}
    assert worst == 7.0
    groups[("rise", "ckn")] = np.array([11.0])
    assert halfstep.skew(groups)[1] == 10.0


def test_launching_tap_is_the_latest_before_the_edge():
    taps = {"ckp": np.array([0.0, 10.0]), "ckn": np.array([5.0, 15.0])}
    assert halfstep.launches([1.0, 7.0, 12.0], taps) == [("ckp", 1.0), ("ckn", 2.0), ("ckp", 2.0)]
    with pytest.raises(MeasurementError):
        halfstep.launches([6.0, 7.0], taps)
    with pytest.raises(MeasurementError):
        halfstep.launches([-1.0], taps)


def test_swallow_count():
    assert halfstep.swallows(np.array([0, 1, 2, 3.5, 4.5]) * PERIOD, PERIOD) == 1
    assert halfstep.swallows(np.array([0, 1, 2, 3]) * PERIOD, PERIOD) == 0
    with pytest.raises(MeasurementError):
        halfstep.swallows(np.array([0, 1, 3, 4]) * PERIOD, PERIOD)


def test_a_cell_that_never_swallows_fails(tmp_path):
    path = write(tmp_path / "halfstep.txt", *cell_waves(delays(95, 95, 116, 116), swallow_at=15))
    with pytest.raises(MeasurementError, match="swallow"):
        halfstep.analyse(path, VDD)


def test_rst_that_never_falls_fails(tmp_path):
    time, waves = cell_waves(delays(95, 95, 116, 116))
    waves["rst"] = np.full(time.shape, VDD)
    with pytest.raises(MeasurementError):
        halfstep.analyse(write(tmp_path / "halfstep.txt", time, waves), VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        halfstep.analyse(tmp_path / "none.txt", VDD)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0\n1e-9 x 1e-9 1.8\n")
    with pytest.raises(MeasurementError):
        halfstep.analyse(garbled, VDD)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasurementError):
        halfstep.analyse(empty, VDD)


def test_post_prints_skew_and_fails_without_its_file(tmp_path, monkeypatch, capsys):
    write(tmp_path / "halfstep.txt", *cell_waves(delays(100, 130, 120, 112)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    halfstep_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["skew_ps"]) == pytest.approx(30, abs=0.5)
    (tmp_path / "halfstep.txt").unlink()
    with pytest.raises(SystemExit) as stop:
        halfstep_post.main()
    assert stop.value.code != 0
