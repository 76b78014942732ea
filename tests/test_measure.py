import numpy as np
import pytest

from lockhalfstep import measure


def square(frequency, duration, delay=0.0, points_per_period=200, high=1.8):
    time = np.arange(0.0, duration, 1.0 / (frequency * points_per_period))
    phase = (time - delay) * frequency
    value = np.where((phase % 1.0) < 0.5, high, 0.0)
    value[time < delay] = 0.0
    return time, value


def test_crossings_rise_and_fall_are_distinct():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([2.5])
    assert measure.crossings(time, value, 0.5, "both") == pytest.approx([0.5, 2.5])


def test_crossings_rejects_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0], [1.0], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 1.0], [1.0, 0.0], 0.5, "sideways")


def test_frequency_known_answer():
    time, value = square(775e6, 100e-9)
    edges = measure.crossings(time, value, 0.9, "rise")
    assert measure.frequency(edges) == pytest.approx(775e6, rel=1e-4)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(edges[:1])


def uneven_pulse(dense_first):
    """1 mA for the first 10 ns, 3 mA for the next 30 ns, sampled every 0.1 ns in one part and
    every 5 ns in the other: the time average is 2.5 mA whichever part is dense."""
    low_step, high_step = (0.1e-9, 5e-9) if dense_first else (5e-9, 0.1e-9)
    low = np.append(np.arange(0.0, 10e-9 - low_step / 2, low_step), 10e-9 - 1e-15)
    high = np.linspace(10e-9, 40e-9, int(round(30e-9 / high_step)) + 1)
    time = np.concatenate((low, high))
    value = np.concatenate((np.full(low.size, 1e-3), np.full(high.size, 3e-3)))
    return time, value


def test_time_average_weighs_time_not_samples_in_both_orders():
    for dense_first in (True, False):
        time, value = uneven_pulse(dense_first)
        assert measure.time_average(time, value, 0.0, 40e-9) == pytest.approx(2.5e-3, rel=1e-3)
        # the plain sample mean leans to whichever part is dense, far from 2.5 mA
        assert abs(float(np.mean(value)) - 2.5e-3) > 0.4e-3
    # only the last 20 ns: all of it at 3 mA; a window that starts between samples
    time, value = uneven_pulse(True)
    assert measure.time_average(time, value, 20e-9, 40e-9) == pytest.approx(3e-3, rel=1e-6)
    assert measure.time_average(time, value, 5e-9, 15e-9) == pytest.approx(2e-3, rel=1e-3)


def test_time_average_rejects_bad_input():
    time, value = uneven_pulse(True)
    with pytest.raises(measure.MeasurementError):
        measure.time_average(time, value, 0.0, 50e-9)
    with pytest.raises(measure.MeasurementError):
        measure.time_average(time, value, 30e-9, 20e-9)
    with pytest.raises(measure.MeasurementError):
        measure.time_average(time[::-1], value, 0.0, 40e-9)
    with pytest.raises(measure.MeasurementError):
        measure.time_average(time, value[:-1], 0.0, 40e-9)
    broken = value.copy()
    broken[3] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.time_average(time, broken, 0.0, 40e-9)


def test_phase_error_sign_late_divider_is_positive():
    reference = np.arange(10) * 20e-9 + 1e-9
    late = reference + 150e-12
    early = reference - 300e-12
    _, errors = measure.phase_errors(reference, late)
    assert errors == pytest.approx(np.full(10, 150e-12))
    _, errors = measure.phase_errors(reference, early)
    assert errors == pytest.approx(np.full(10, -300e-12))


def test_lock_decision_known_cases():
    reference = np.arange(200) * 20e-9
    output_time, output = square(775e6, 4e-6)
    output_edges = measure.crossings(output_time, output, 0.9, "rise")

    locked, details = measure.lock_decision(reference, reference + 40e-12, output_edges, 775e6)
    assert locked
    assert details["worst_error_s"] == pytest.approx(40e-12)

    # a phase error of 150 ps in the last span is not lock
    divider = reference + 40e-12
    divider[-3] += 110e-12
    locked, details = measure.lock_decision(reference, divider, output_edges, 775e6)
    assert not locked
    assert details["worst_error_s"] == pytest.approx(150e-12)

    # a slipped divider edge is not lock
    locked, details = measure.lock_decision(reference, np.delete(reference, 190), output_edges, 775e6)
    assert not locked

    # output at half the target is not lock
    locked, details = measure.lock_decision(reference, reference, output_edges, 1550e6)
    assert not locked
    assert details["frequency_error"] == pytest.approx(0.5, rel=1e-3)


def test_band_overlap_worst_in_either_order():
    # bands listed code 0 (fastest) first
    fmin = np.array([600.0, 480.0, 400.0])
    fmax = np.array([840.0, 660.0, 500.0])
    # pair 0-1: overlap 60 over span 180 = 33.3 %; pair 1-2: 20 over 100 = 20 %
    assert measure.band_overlap_pct(fmin, fmax) == pytest.approx(20.0)
    fmin2 = np.array([600.0, 480.0, 400.0])
    fmax2 = np.array([840.0, 620.0, 560.0])
    # pair 0-1: 20 over 140 = 14.3 %; pair 1-2: 80 over 140 = 57 %
    assert measure.band_overlap_pct(fmin2, fmax2) == pytest.approx(100 * 20 / 140)


def test_band_overlap_gap_is_negative_and_bad_band_fails():
    assert measure.band_overlap_pct([600.0, 400.0], [800.0, 550.0]) == pytest.approx(-100 * 50 / 150)
    with pytest.raises(measure.MeasurementError):
        measure.band_overlap_pct([600.0, 400.0], [500.0, 550.0])


def test_overlap_widths_known_answer():
    time = np.linspace(0.0, 10e-9, 10001)
    first = np.where((time > 1e-9) & (time < 3e-9), 1.8, 0.0)
    second = np.where((time > 2e-9) & (time < 4e-9), 1.8, 0.0)
    widths = measure.overlap_widths(time, first, second, 0.9)
    assert widths == pytest.approx([1e-9], abs=5e-12)


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0\n1e-9 nan 1e-9\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(garbled, ["a"])
    good = tmp_path / "good.txt"
    good.write_text("0 0.1 0 0.2\n1e-9 0.3 1e-9 0.4\n")
    waves = measure.read_wrdata(good, ["a", "b"])
    assert waves["b"] == pytest.approx([0.2, 0.4])


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "absent.txt", ["a", "b"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2\n3 x\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(garbled, ["a", "b"])
    short = tmp_path / "short.txt"
    short.write_text("1 2\n3\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(short, ["a", "b"])
