import os

import numpy as np
import pytest

from lockhalfstep import ring
from lockhalfstep.measure import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# band curves of the good case: f = 1000 / (1 + 0.2 code) * (0.7 + 0.5 (vctrl - 0.54)) MHz
def scale(code):
    return 1.0 / (1.0 + 0.2 * code)


def test_coverage_known_answer():
    curves = ring.read_curves(case("ring_curves_good.txt"))
    figures = ring.coverage(curves)
    assert figures["fmax_mhz"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["fmin_mhz"] == pytest.approx(700.0 * scale(7), rel=1e-6)
    first_overlap = 1000.0 * scale(1) - 700.0
    assert figures["overlap_pct"] == pytest.approx(100.0 * first_overlap / (300.0 * scale(1)), rel=1e-6)
    assert figures["span_ratio_min"] == pytest.approx(1000.0 / 700.0, rel=1e-6)


def test_gain_at_picks_the_searched_band():
    curves = ring.read_curves(case("ring_curves_good.txt"))
    code, vctrl, kvco = ring.gain_at(curves, 775.0)
    assert code == 0
    assert vctrl == pytest.approx(0.69, abs=1e-6)
    assert kvco == pytest.approx(500.0, rel=1e-6)
    # below code 0's bottom the search moves to code 1, whose slope is 500 / 1.2
    code, vctrl, kvco = ring.gain_at(curves, 650.0)
    assert code == 1
    assert kvco == pytest.approx(500.0 * scale(1), rel=1e-6)
    assert vctrl == pytest.approx(0.54 + (650.0 - 700.0 * scale(1)) / (500.0 * scale(1)), abs=1e-6)


def test_gain_at_rejects_a_target_outside_every_band():
    curves = ring.read_curves(case("ring_curves_good.txt"))
    with pytest.raises(MeasurementError):
        ring.gain_at(curves, 100.0)


def test_power_at_interpolates():
    assert ring.power_at(case("ring_power_good.txt"), 0, 0.69) == pytest.approx(1.3, rel=1e-6)
    with pytest.raises(MeasurementError):
        ring.power_at(case("ring_power_good.txt"), 0, 1.5)


def test_span_ratio_takes_the_least_in_either_order():
    base = ring.read_curves(case("ring_curves_good.txt"))
    for narrow in (2, 5):
        curves = dict(base)
        vctrl, f_mhz = curves[narrow]
        curves[narrow] = (vctrl, f_mhz[0] + 0.5 * (f_mhz - f_mhz[0]))
        expected = (f_mhz[0] + 0.5 * (f_mhz[-1] - f_mhz[0])) / f_mhz[0]
        assert ring.coverage(curves)["span_ratio_min"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name", ["ring_curves_zero.txt", "ring_curves_missing_code.txt",
                                  "ring_curves_garbled.txt", "ring_curves_absent.txt"])
def test_bad_curve_tables_fail(name):
    with pytest.raises(MeasurementError):
        ring.read_curves(case(name))


def test_falling_curve_fails():
    curves = ring.read_curves(case("ring_curves_good.txt"))
    vctrl, f_mhz = curves[3]
    curves[3] = (vctrl, f_mhz[::-1].copy())
    with pytest.raises(MeasurementError):
        ring.coverage(curves)


def start_waves(release, period=2e-9, stop=30e-9, small_cycles=0, step=5e-12):
    """en rises at 2 ns; n0p is low until release, then makes a square wave.

    The first small_cycles cycles swing only a quarter of the rail.
    """
    time = np.arange(0.0, stop, step)
    enable = np.where(time >= 2e-9, 1.8, 0.0)
    phase = (time - release) / period
    high = np.where((phase % 1.0) < 0.5, 1.0, 0.0)
    amplitude = np.where(phase < small_cycles, 0.3, 1.2)
    node = np.where(time >= release, high * amplitude, 0.0)
    return {"time": time, "en": enable, "n0p": node, "n0n": 1.2 - node, "vring": np.full_like(time, 1.2)}


def test_start_time_known_answer():
    assert ring.start_time(start_waves(5e-9)) == pytest.approx(3e-9, abs=10e-12)


def test_start_time_skips_small_swings():
    assert ring.start_time(start_waves(5e-9, small_cycles=2)) == pytest.approx(7e-9, abs=10e-12)


def test_start_time_fails_when_the_ring_stops():
    waves = start_waves(5e-9)
    waves["n0p"][waves["time"] > 20e-9] = 1.2
    with pytest.raises(MeasurementError):
        ring.start_time(waves)


def test_start_time_fails_with_no_oscillation():
    waves = start_waves(5e-9)
    waves["n0p"][:] = 0.6
    with pytest.raises(MeasurementError):
        ring.start_time(waves)


def write_waves(path, waves):
    columns = []
    for name in ring.START_NAMES:
        columns += [waves["time"], waves[name]]
    np.savetxt(path, np.column_stack(columns))


def test_worst_start_in_either_order(tmp_path):
    early = tmp_path / "early.txt"
    late = tmp_path / "late.txt"
    write_waves(early, start_waves(4e-9))
    write_waves(late, start_waves(9e-9))
    assert ring.worst_start([early, late]) == pytest.approx(7e-9, abs=10e-12)
    assert ring.worst_start([late, early]) == pytest.approx(7e-9, abs=10e-12)


def test_start_file_missing_or_garbled_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0\n1e-12 nan\n")
    with pytest.raises(MeasurementError):
        ring.read_start(garbled)
    with pytest.raises(MeasurementError):
        ring.read_start(tmp_path / "absent.txt")
