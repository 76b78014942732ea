import numpy as np
import pytest

from lockhalfstep import loopbench, loopcommon, spice, tworun


def clipped(time, phase, vdd=1.8):
    # clipped sine: straight edges, so interpolated crossings are exact
    return vdd * (0.5 + 0.5 * np.clip(4 * np.sin(2 * np.pi * phase), -1, 1))


def test_drift_table_follows_a_known_decay():
    step = 10e-12
    time = np.arange(0, 1.1e-6, step)
    # a straight fall, so each window's mean is the frequency at its centre
    frequency = 775e6 * (1 + 1e-3 * (1 - time / 1e-6))
    wave = clipped(time, np.cumsum(frequency) * step)
    centres, found = tworun.drift_table(time, wave, 0.9, 50e-9, 1.0e-6, 100e-9)
    assert centres.size == 9
    assert centres[0] == pytest.approx(100e-9, abs=1e-9)
    expected = 1e-3 * (1 - centres / 1e-6)
    assert found / 775e6 - 1 == pytest.approx(expected, abs=2e-6)


def test_drift_table_fails_without_edges():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(spice.BenchError):
        tworun.drift_table(time, np.zeros(time.size) + 0.1 * (time > 0.5e-6), 0.9, 50e-9,
                           1e-6, 100e-9)


def test_drift_gain_holds_its_ends():
    times, gains = tworun.drift_gain([100e-9, 200e-9], [776e6, 775.5e6], 775e6, 1e-6)
    assert list(times) == pytest.approx([0, 100e-9, 200e-9, 1e-6, 1.0])
    assert list(gains) == pytest.approx([776 / 775, 776 / 775, 775.5 / 775, 1.0, 1.0])
    with pytest.raises(spice.BenchError):
        tworun.drift_gain([200e-9, 100e-9], [776e6, 775.5e6], 775e6, 1e-6)


def test_behavioural_curve_joins_the_fine_line():
    curve_v = np.linspace(0.54, 1.15, 7)
    curve_hz = 500e6 + 600e6 * (curve_v - 0.54)
    fine_v = np.array([0.78, 0.786, 0.792, 0.798])
    # measured later, so 1 % slower than the early curve
    fine_hz = 0.99 * (500e6 + 600e6 * (fine_v - 0.54))
    volts, hertz = tworun.behavioural_curve(curve_v, curve_hz, fine_v, fine_hz)
    assert np.all(np.diff(volts) > 0) and np.all(np.diff(hertz) > 0)
    assert np.interp(0.789, volts, hertz) == pytest.approx(0.99 * (500e6 + 600e6 * 0.249))
    assert hertz[0] == pytest.approx(0.99 * 500e6, rel=1e-9)
    assert hertz[-1] == pytest.approx(0.99 * (500e6 + 600e6 * 0.61), rel=1e-9)


def test_behavioural_curve_refuses_a_falling_curve():
    curve_v = np.linspace(0.54, 1.15, 7)
    fine_v = np.array([0.78, 0.786, 0.792, 0.798])
    with pytest.raises(spice.BenchError):
        tworun.behavioural_curve(curve_v, 1e9 - 600e6 * curve_v, fine_v, 700e6 + 0 * fine_v)


def test_output_edges_from_the_phase():
    time = np.linspace(0, 100e-9, 1001)
    phase = 50e6 * time
    edges = tworun.output_edges(time, phase, 15.5)
    assert np.diff(edges) == pytest.approx(1 / 775e6, rel=1e-9)
    with pytest.raises(spice.BenchError):
        tworun.output_edges(time, -phase, 15.5)


def short_waves(up_offset_s, down_offset_s, vctrl_sign=(1, -1), output_hz=775e6, slip=False):
    """A short run: in lock, then the divider late, then early, each decaying by half a cycle."""
    step = 20e-12
    period = 20e-9
    time = np.arange(0, 420e-9, step)
    start = 10e-9
    reference = clipped(time, (time - start) / period)
    up_at = start + 4 * period - 5e-9
    down_at = start + 14 * period - 5e-9

    offset = np.zeros(time.size)
    up = (time > up_at) & (time <= down_at)
    cycles_up = np.floor((time - up_at) / period)
    offset[up] = up_offset_s * 0.5 ** cycles_up[up]
    down = time > down_at
    cycles_down = np.floor((time - down_at) / period)
    offset[down] = down_offset_s * 0.5 ** cycles_down[down]
    divider = clipped(time, (time - start - offset) / period)
    if slip:
        divider[time > 300e-9] = 0.0

    # vctrl moves from the first reference edge after each shift
    vctrl = np.full(time.size, 0.8)
    vctrl[(time > up_at + 5e-9) & (time <= down_at)] += vctrl_sign[0] * 5e-3
    vctrl[time > down_at + 5e-9] += vctrl_sign[1] * 5e-3
    waves = {"time": time, "ref": reference, "div": divider, "ph0": clipped(time, output_hz * time),
             "vctrl": vctrl, "ivdd": np.full(time.size, -2.5e-3)}
    shifts = {"start_s": start, "enable_s": 1e-9, "up_at_s": up_at, "down_at_s": down_at}
    return waves, shifts


def judge(tmp_path, waves, shifts):
    corner = loopcommon.Corner("tt", 1.8, tmp_path / "h", tmp_path / "n", tmp_path)
    setup = loopcommon.LoopSetup(ratio=15.5, vctrl=0.8)
    return tworun.judge_short(corner, waves, setup, shifts)


def test_short_run_corrects_both_offsets(tmp_path):
    figures = judge(tmp_path, *short_waves(2e-9, -2e-9))
    assert figures["short_count_ok"] == 1
    assert figures["short_up_ok"] == 1
    assert figures["short_down_ok"] == 1
    assert figures["short_first_up_ns"] == pytest.approx(2.0, abs=1e-3)
    assert figures["short_first_down_ns"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(4.5, rel=1e-3)
    assert len(figures["step_errors_s"]) == loopcommon.MODEL_CYCLES
    assert figures["step_errors_s"][1] == pytest.approx(1e-9, abs=1e-12)


def test_short_run_wrong_sign_of_correction(tmp_path):
    # vctrl moving the wrong way after the negative offset
    figures = judge(tmp_path, *short_waves(2e-9, -2e-9, vctrl_sign=(1, 1)))
    assert figures["short_up_ok"] == 1
    assert figures["short_down_ok"] == 0
    figures = judge(tmp_path, *short_waves(2e-9, -2e-9, vctrl_sign=(-1, -1)))
    assert figures["short_up_ok"] == 0
    assert figures["short_down_ok"] == 1


def test_short_run_wrong_count(tmp_path):
    figures = judge(tmp_path, *short_waves(2e-9, -2e-9, output_hz=760e6))
    assert figures["short_count_ok"] == 0
    figures = judge(tmp_path, *short_waves(2e-9, -2e-9, slip=True))
    assert figures["short_count_ok"] == 0


def test_short_run_fails_on_a_misplaced_offset(tmp_path):
    with pytest.raises(spice.BenchError):
        judge(tmp_path, *short_waves(1e-9, -2e-9))


def test_corner_form():
    assert loopbench.corner_form("ss") == loopbench.TWO_RUN
    with pytest.raises(spice.BenchError):
        loopbench.corner_form("nokit")


def test_drift_preset_moves_against_the_drift():
    drift = (np.array([0, 100e-9, 600e-9, 1.0]), np.array([0.999, 0.999, 1.0, 1.0]))
    early = tworun.drift_preset(0.8, 500e6, 775e6, drift, 100e-9)
    assert early - 0.8 == pytest.approx(775e6 * (1 / 0.999 - 1) / 500e6, rel=1e-9)
    assert early > 0.8
    assert tworun.drift_preset(0.8, 500e6, 775e6, drift, 700e-9) == pytest.approx(0.8)
    with pytest.raises(spice.BenchError):
        tworun.drift_preset(0.8, -500e6, 775e6, drift, 100e-9)


def test_steady_stop_waits_for_the_tail():
    times = np.arange(60) * 20e-9
    # a tail falling from 140 ps to a static 60 ps, within 20 ps of it from 416 ns
    errors = (60 + 80 * np.exp(-times / 0.3e-6)) * 1e-12
    assert not tworun.steady_stop(times[:43], errors[:43])
    assert tworun.steady_stop(times[:44], errors[:44])
    # with a 40 ps band it would have stopped 0.2 us sooner
    assert tworun.steady_stop(times[:37], errors[:37], band_s=40e-12)
    assert tworun.steady_stop(times, errors)
    # under the limit throughout, but still moving by more than the band
    assert not tworun.steady_stop(times, (99 - 198 * times / times[-1]) * 1e-12)
    assert not tworun.steady_stop([], [])


def test_preset_lock_voltage_from_one_point():
    # 600 MHz/V, the PLL 1.2 MHz slow at 0.8123 V: 2 mV up
    voltage = tworun.preset_lock_voltage(0.8123, 773.8e6, 600e6, 775e6)
    assert voltage == pytest.approx(0.8143, abs=1e-7)
    # 1.2 MHz fast: 2 mV down, so a swapped sign would show
    assert tworun.preset_lock_voltage(0.8123, 776.2e6, 600e6, 775e6) == pytest.approx(0.8103, abs=1e-7)
    # a slope twice as steep halves the correction
    assert tworun.preset_lock_voltage(0.8123, 773.8e6, 1200e6, 775e6) == pytest.approx(0.8133, abs=1e-7)


def test_preset_lock_voltage_refuses_bad_points():
    with pytest.raises(spice.BenchError):
        tworun.preset_lock_voltage(0.81, float("nan"), 600e6, 775e6)
    with pytest.raises(spice.BenchError):
        tworun.preset_lock_voltage(0.81, 0.0, 600e6, 775e6)
    with pytest.raises(spice.BenchError):
        tworun.preset_lock_voltage(0.81, 775e6, -600e6, 775e6)
    # 0.9 % slow is 11.6 mV at 600 MHz/V, further than the preset may reach
    with pytest.raises(spice.BenchError):
        tworun.preset_lock_voltage(0.81, 775e6 * 0.991, 600e6, 775e6)


def test_drift_ratio_carries_the_reading_to_the_span_in_lock():
    # the ring 0.2 % slow at 100 ns and on time from 300 ns: at 200 ns it is 0.1 % slow
    drift = (np.array([0.0, 100e-9, 300e-9, 1.0]), np.array([0.998, 0.998, 1.0, 1.0]))
    assert tworun.drift_ratio(drift, 70e-9, 200e-9) == pytest.approx(0.999 / 0.998, rel=1e-9)
    # the other way round is the inverse, so a swapped pair would show
    assert tworun.drift_ratio(drift, 200e-9, 70e-9) == pytest.approx(0.998 / 0.999, rel=1e-9)
    assert tworun.drift_ratio(drift, 400e-9, 500e-9) == pytest.approx(1.0)


def test_drift_ratio_refuses_a_garbled_table():
    with pytest.raises(spice.BenchError):
        tworun.drift_ratio((np.array([0.0, 1.0]), np.array([float("nan"), 1.0])), 0.1, 0.2)
    with pytest.raises(spice.BenchError):
        tworun.drift_ratio((np.array([0.0, 1.0]), np.array([0.0, 0.0])), 0.1, 0.2)


def test_preset_reads_before_the_short_run_places_its_reference():
    begin, end = tworun.PRESET_READ_S
    assert tworun.DIV_RUN_S < begin < end <= tworun.PROBE_S


def test_span_frequency_reads_the_open_loop_output():
    step = 10e-12
    time = np.arange(0, 200e-9, step)
    wave = clipped(time, 474.2e6 * time + 0.1)
    found = tworun.span_frequency(time, wave, 0.9, 100e-9, 185e-9)
    assert found == pytest.approx(474.2e6, rel=1e-5)
    with pytest.raises(spice.BenchError):
        tworun.span_frequency(time, wave, 0.9, 180e-9, 185e-9)
    with pytest.raises(spice.BenchError):
        tworun.span_frequency(time, np.zeros(time.size), 0.9, 100e-9, 185e-9)


def test_in_lock_span_ends_at_the_first_offset():
    begin, end = tworun.in_lock_span(110e-9)
    assert begin == pytest.approx(100e-9)
    assert end == pytest.approx(110e-9 + tworun.IN_LOCK_CYCLES * 20e-9 - tworun.SHIFT_LEAD_S)
