import os

import numpy as np
import pytest

from lockhalfstep.spice import BenchError
from lockhalfstep import blocks, modelbench as bench

CASES = os.path.join(os.path.dirname(__file__), "cases")


def filter_text():
    with open(os.path.join(CASES, "model_loopfilter.spice")) as handle:
        return handle.read()


def ring_and_divider(skew_s, edges=9, wander=True):
    """Ring edges whose period wanders by 0.2 % over the run, and divider edges at N = 15.5
    launched alternately from the rising and falling half of the ring cycle."""
    period = np.full(2000, 1.29e-9)
    if wander:
        period *= 1 + 0.002 * np.sin(np.arange(2000) / 300)
    ring = 5e-9 + np.concatenate(([0.0], np.cumsum(period)))
    divider = []
    for k in range(edges):
        cycle = 31 * k // 2
        late = 0.5 if k % 2 else 0.0
        start = ring[cycle]
        divider.append(start + late * (ring[cycle + 1] - start) + 0.3e-9 + (skew_s if k % 2 else 0.0))
    return np.array(divider), ring


def test_alternation_known_answer():
    divider, ring = ring_and_divider(0.5e-12)
    shift, sigma = blocks.alternation(divider, ring)
    assert shift == pytest.approx(1e-12, abs=0.05e-12)
    assert sigma < 0.3e-12
    # starting on the other kind of edge gives the other sign
    shift, _ = blocks.alternation(divider[1:], ring)
    assert shift == pytest.approx(-1e-12, abs=0.05e-12)
    # the wander alone gives nothing
    shift, _ = blocks.alternation(*ring_and_divider(0.0))
    assert abs(shift) < 0.05e-12


def test_alternation_needs_six_edges():
    divider, ring = ring_and_divider(0.0, edges=5)
    with pytest.raises(BenchError):
        blocks.alternation(divider, ring)


def test_filter_passives_by_their_nodes():
    parts = blocks.filter_passives(filter_text())
    assert [p.kind for p in parts] == ["r", "c1", "c1", "c2"]
    assert "l=34" in parts[0].line


def test_filter_passives_missing():
    with pytest.raises(BenchError):
        blocks.filter_passives(".subckt other a b\n.ends other\n")
    without_r = filter_text().replace("XRZ vctrl zc", "XRZ vctrl zd")
    with pytest.raises(BenchError):
        blocks.filter_passives(without_r)


class FakeCorner:
    header = "header.spice"


def test_passives_deck_and_reader():
    parts = blocks.filter_passives(filter_text())
    deck = blocks.passives_deck(FakeCorner(), parts)
    assert "xr_0 r_0 0 0 sky130_fd_pr__res_high_po w=1.41 l=34" in deck
    assert "xc2_3 c2_3 0 sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9" in deck
    log = "\n".join([
        "i(vr_0) = -1.23457e-04",
        "mag(i(vc1_1)) = 2.29336e-04",
        "mag(i(vc1_2)) = 2.29336e-04",
        "mag(i(vc2_3)) = 1.63363e-05",
    ])
    values = blocks.read_passives(log, parts)
    assert values["r"] == pytest.approx(8100, rel=1e-4)
    assert values["c1"] == pytest.approx(73e-12, rel=1e-3)
    assert values["c2"] == pytest.approx(2.6e-12, rel=1e-3)
    with pytest.raises(BenchError):
        blocks.read_passives(log.replace("mag(i(vc2_3))", "i(vc2_3)"), parts)


def write_waves(path, time, *columns):
    np.savetxt(path, np.column_stack([time, *columns]))


def test_read_standby(tmp_path):
    entry, wake = 20e-9, 20e-9 + blocks.STANDBY_S
    time = np.unique(np.concatenate([np.linspace(0, wake + 400e-9, 2001),
                                     np.linspace(0, 400e-9, 401), wake + np.linspace(-1e-6, 400e-9, 1401)]))
    vctrl = 0.9 + np.where(time > entry, 1e-3, 0) - 2e-3 * np.clip((time - entry) / blocks.STANDBY_S, 0, 1) \
        + np.where(time > wake, -0.5e-3, 0)
    write_waves(tmp_path / "standby.txt", time, vctrl, vctrl)
    result = blocks.read_standby(tmp_path, entry, wake)
    assert result["entry_kick_v"] == pytest.approx(1e-3, abs=1e-5)
    assert result["droop_v"] == pytest.approx(-2e-3, abs=1e-5)
    assert result["wake_kick_v"] == pytest.approx(-0.5e-3, abs=1e-5)
    assert result["total_v"] == pytest.approx(-1.5e-3, abs=1e-5)
    with pytest.raises(BenchError):
        blocks.read_standby(tmp_path, entry, wake + 1e-6)


def square(time, hz):
    phase = np.cumsum(np.concatenate(([0.0], np.diff(time) * hz[1:])))
    return 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * phase + 0.3))


def test_read_drift(tmp_path):
    time = np.arange(0, 1.001e-6, 2e-12)
    hz = 800e6 * (1 + 0.004 * np.exp(-time / 0.3e-6))
    write_waves(tmp_path / "drift.txt", time, square(time, hz))
    drift = blocks.read_drift(tmp_path, 1.8)
    assert drift[-1, 1] == 0.0
    middle = drift[:, 0]
    expected = (1 + 0.004 * np.exp(-middle / 0.3e-6)) / (1 + 0.004 * np.exp(-middle[-1] / 0.3e-6)) - 1
    assert drift[:, 1] == pytest.approx(expected, abs=2e-4)
    assert drift[0, 1] > drift[1, 1] > drift[2, 1] > 0


def test_read_drift_garbled(tmp_path):
    (tmp_path / "drift.txt").write_text("0 0.1\n1e-9 nonsense\n")
    with pytest.raises(BenchError):
        blocks.read_drift(tmp_path, 1.8)


def test_settled_curves_take_the_drift_out():
    early = {0: np.array([[0.54, 600e6], [0.74, 700e6], [0.94, 800e6], [1.15, 900e6]])}
    drift = np.array([[0.0, 0.01], [100e-9, 0.0]])
    settled = bench.settled_curves(early, drift)[0]
    shares = 0.01 * (1 - np.array(bench.point_times()) / 100e-9)
    assert settled[:, 1] == pytest.approx(early[0][:, 1] / (1 + shares))
    assert np.all(settled[:, 1] < early[0][:, 1])


def test_level_source_steps():
    spans = blocks.segment_times()
    source = blocks.level_source(1.8, blocks.LEVELS, spans)
    assert source.startswith("vvctrl vctrl 0 pwl(0 0.54 ")
    assert source.endswith(f"{0.64 * 1.8})")
    assert len(spans) == len(blocks.LEVELS)


def test_segment_frequency_reaches_back_for_a_slow_band():
    fast = np.arange(0, 40e-9, 1e-9)
    assert blocks.segment_frequency(fast, 22e-9, 35e-9) == pytest.approx(1e9)
    slow = np.arange(1e-9, 40e-9, 4.7e-9)
    assert blocks.segment_frequency(slow, 22e-9, 35e-9) == pytest.approx(1 / 4.7e-9)
    with pytest.raises(Exception):
        blocks.segment_frequency(np.array([30e-9]), 22e-9, 35e-9)


def test_read_wake(tmp_path):
    run_s = blocks.WAKE_S + 40e-9
    time = np.arange(0, run_s + 190e-9, 5e-12)
    ring = square(time, np.full(time.size, 775e6)) * (time > blocks.WAKE_S + 4e-9)
    # divider edges from 12 ns after run, periods alternating by 2 ps
    edges = [run_s + 12e-9]
    for k in range(9):
        edges.append(edges[-1] + 20e-9 + (1e-12 if k % 2 else -1e-12))
    divider = np.zeros(time.size)
    for edge in edges:
        # 50 ps ramps, so the edges fall between samples
        divider += 1.8 * (np.clip((time - edge) / 50e-12, 0, 1) - np.clip((time - edge - 10e-9) / 50e-12, 0, 1))
    write_waves(tmp_path / "wake.txt", time, divider, ring)
    result = blocks.read_wake(tmp_path, 1.8, run_s)
    # crossings at half swing, 25 ps up the ramps
    assert result["start_error_s"] == pytest.approx(-8e-9 + 25e-12, abs=2e-12)
    assert abs(result["alternation_s"]) == pytest.approx(2e-12, abs=0.3e-12)
    assert 3e-9 < result["restart_s"] < 6e-9
    write_waves(tmp_path / "wake.txt", time[time < run_s + 60e-9], divider[time < run_s + 60e-9],
                ring[time < run_s + 60e-9])
    with pytest.raises(BenchError):
        blocks.read_wake(tmp_path, 1.8, run_s)


def test_search_for_fails_on_a_missed_ratio():
    v = np.array([0.30, 0.4133, 0.5267, 0.64]) * 1.8
    curves = {code: np.column_stack([v, (500e6 + 300e6 * (v - v[0])) / 1.2 ** code]) for code in range(8)}
    with pytest.raises(BenchError):
        bench.search_for(curves, 1.8, 15.5)
    row, rows = bench.search_for(curves, 1.8, 13.0)
    assert row["band"] == 0 and not row["missed"] and len(rows) == 16
