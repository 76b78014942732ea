import math
import re

import numpy as np
import pytest

from lockhalfstep import preset
from lockhalfstep.measure import MeasurementError
from model import rules

VDD = 1.8
PERIOD = 20e-9


def exponential(step, tau, vdd=VDD, points=4000):
    """vctrl held at the step's start, then settling onto its tap with one time constant."""
    stop = step.stop_s
    time = np.linspace(0.0, stop, points)
    start, tap = step.start_share * vdd, step.target_share * vdd
    after = np.clip(time - preset.STEP_S, 0.0, None)
    return time, tap + (start - tap) * np.exp(-after / tau)


def exact_gap(step, tau, vdd=VDD):
    begin, end = (t - preset.STEP_S for t in step.window_s)
    start, tap = step.start_share * vdd, step.target_share * vdd
    mean_error = (start - tap) * tau / (end - begin) * (math.exp(-begin / tau) - math.exp(-end / tau))
    return abs(mean_error) * 1e3


def write_run(folder, taus, vdd=VDD, skip=None, steps=preset.STEPS):
    lines = ["# step vdd"]
    for index, step in enumerate(steps, 1):
        if index == skip:
            continue
        time, vctrl = exponential(step, taus[index - 1], vdd)
        columns = np.column_stack([time, vctrl, time, vctrl])
        np.savetxt(folder / f"preset_step_{index}", columns)
        lines.append(f"{index} {vdd}")
    (folder / preset.TABLE).write_text("\n".join(lines) + "\n")


# steps and timing

def test_every_tap_is_reached_from_each_other_level():
    assert len(preset.STEPS) == 12
    for target in ("v_lo", "v_mid", "v_hi"):
        starts = {s.start for s in preset.STEPS if s.target == target}
        assert starts == set(preset.STARTS) - {target}
    assert preset.STARTS["lock_low"] == pytest.approx(0.38)
    assert preset.STARTS["lock_high"] == pytest.approx(0.56)


def test_count_windows_are_the_logics():
    # end counts: 25 cycles of settling; the search level: 2 cycles of load before them
    assert rules.count_window_s("v_hi") == pytest.approx((25 * PERIOD, 153 * PERIOD))
    assert rules.count_window_s("v_lo") == pytest.approx((25 * PERIOD, 153 * PERIOD))
    assert rules.count_window_s("v_mid") == pytest.approx((27 * PERIOD, 155 * PERIOD))
    with pytest.raises(rules.RuleError):
        rules.count_window_s("v_top")


def test_codes_match_the_filters_decode():
    # preset[1:0]: 01 v_lo, 10 v_mid, 11 v_hi, as (preset0, preset1)
    assert preset.CODES == {"v_lo": (1, 0), "v_mid": (0, 1), "v_hi": (1, 1)}
    from_lock = next(s for s in preset.STEPS if s.start == "lock_high")
    assert from_lock.codes_before == (0, 0)
    from_tap = next(s for s in preset.STEPS if s.target == "v_hi" and s.start == "v_mid")
    assert from_tap.codes_before == (0, 1) and from_tap.codes_after == (1, 1)


def test_deck_is_the_one_written_from_the_rules():
    assert preset.DECK.read_text() == preset.deck_text()


def test_deck_runs_each_step_past_its_count():
    text = preset.deck_text()
    stops = [float(m) * 1e-9 for m in re.findall(r"^tran \S+ ([0-9.]+)n$", text, re.MULTILINE)]
    starts = [float(m) for m in re.findall(r"^alterparam start = ([0-9.]+)$", text, re.MULTILINE)]
    assert len(stops) == len(starts) == len(preset.STEPS)
    for step, stop, start in zip(preset.STEPS, stops, starts):
        assert stop >= step.window_s[1]
        assert start == pytest.approx(step.start_share)


# figures

def test_known_exponential_gives_its_gap_and_time_constant(tmp_path):
    taus = [80e-9 + 40e-9 * k for k in range(len(preset.STEPS))]
    write_run(tmp_path, taus)
    results = preset.analyse(tmp_path)
    for step, tau, result in zip(preset.STEPS, taus, results):
        assert result["name"] == step.name
        assert result["gap_mv"] == pytest.approx(exact_gap(step, tau), rel=0.01, abs=1e-4)
        assert result["settle_s"] == pytest.approx(tau, rel=0.02)
    slowest = max(range(len(taus)), key=lambda k: exact_gap(preset.STEPS[k], taus[k]))
    figures = preset.summary(results)
    assert figures["shortfall_mv"] == pytest.approx(exact_gap(preset.STEPS[slowest], taus[slowest]), rel=0.01)
    assert figures["settle_ns"] == pytest.approx(taus[-1] * 1e9, rel=0.02)


def test_a_slow_step_gives_a_large_gap():
    step = next(s for s in preset.STEPS if s.target == "v_hi" and s.start == "v_mid")
    time, vctrl = exponential(step, 0.5e-6)
    figures = preset.step_figures(step, time, vctrl, VDD)
    # 0.306 V step, 0.5 us: about 18 mV over the count
    assert figures["gap_mv"] == pytest.approx(exact_gap(step, 0.5e-6), rel=0.01)
    assert 15 < figures["gap_mv"] < 22


def test_overshoot_counts_as_a_gap():
    step = next(s for s in preset.STEPS if s.target == "v_lo" and s.start == "v_mid")
    time, vctrl = exponential(step, 50e-9)
    figures = preset.step_figures(step, time, vctrl - 0.012, VDD)
    assert figures["gap_mv"] == pytest.approx(12.0, abs=0.1)


def test_summary_takes_the_worst_step_in_either_order():
    small = {"name": "v_lo_from_v_mid", "gap_mv": 4.0, "settle_s": 90e-9}
    large = {"name": "v_hi_from_v_lo", "gap_mv": 21.0, "settle_s": 60e-9}
    for results in ([small, large], [large, small]):
        figures = preset.summary(results)
        assert figures["shortfall_mv"] == 21.0
        assert figures["settle_ns"] == pytest.approx(90.0)
        assert figures["gap_v_lo_from_v_mid_mv"] == 4.0


def test_settling_not_reached_gives_no_time_constant():
    step = preset.STEPS[0]
    time, vctrl = exponential(step, 20e-6)
    assert preset.settle_s(time, vctrl, preset.STEP_S, step.target_share * VDD) is None
    result = {"name": step.name, "gap_mv": 50.0, "settle_s": None}
    assert "settle_ns" not in preset.summary([result])


def test_no_steps_fail():
    with pytest.raises(MeasurementError):
        preset.summary([])


# broken runs

def test_a_missing_step_fails(tmp_path):
    write_run(tmp_path, [100e-9] * len(preset.STEPS), skip=5)
    with pytest.raises(MeasurementError):
        preset.analyse(tmp_path)


def test_a_missing_wave_file_fails(tmp_path):
    write_run(tmp_path, [100e-9] * len(preset.STEPS))
    (tmp_path / "preset_step_3").unlink()
    with pytest.raises(MeasurementError):
        preset.analyse(tmp_path)


def test_a_garbled_table_fails(tmp_path):
    write_run(tmp_path, [100e-9] * len(preset.STEPS))
    (tmp_path / preset.TABLE).write_text("# step vdd\n1 one.eight\n")
    with pytest.raises(MeasurementError):
        preset.analyse(tmp_path)


def test_a_run_that_stops_before_the_count_ends_fails():
    step = preset.STEPS[0]
    time, vctrl = exponential(step, 100e-9)
    keep = time < step.window_s[1] - 100e-9
    with pytest.raises(MeasurementError):
        preset.step_figures(step, time[keep], vctrl[keep], VDD)


def test_a_run_from_the_wrong_level_fails():
    step = preset.STEPS[0]
    time, vctrl = exponential(step, 100e-9)
    with pytest.raises(MeasurementError):
        preset.step_figures(step, time, vctrl + 0.1, VDD)
