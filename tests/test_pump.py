import os

import numpy as np
import pytest

from lockhalfstep import pump
from lockhalfstep.measure import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square_current(segments, step=0.05e-9, stop=107e-9):
    """A current that is value over each (start, stop, value) and zero elsewhere."""
    time = np.arange(0.0, stop + step / 2, step)
    current = np.zeros_like(time)
    for start, end, value in segments:
        current[(time >= start) & (time < end)] = value
    return time, current


def pump_current(net_charge, i_up=36e-6, i_down=34e-6):
    """Zero-offset cycles with a net charge each, then up alone and down alone."""
    width = 1e-9
    segments = [(edge, edge + width, net_charge / width) for edge in (5e-9, 25e-9, 45e-9)]
    segments += [(65e-9, 80e-9, i_up), (90e-9, 105e-9, -i_down)]
    return square_current(segments)


def test_integral_of_a_constant():
    time = np.linspace(0, 40e-9, 9)
    assert pump.integral(time, np.full(9, 1e-6), 5e-9, 25e-9) == pytest.approx(20e-15)


def test_integral_outside_the_run_fails():
    time = np.linspace(0, 40e-9, 9)
    with pytest.raises(MeasurementError):
        pump.integral(time, np.zeros(9), 30e-9, 50e-9)


def test_net_up_charge_is_cancelled_by_down_current():
    figures = pump.point_figures(*pump_current(0.7e-15))
    assert figures["i_up_a"] == pytest.approx(36e-6, rel=1e-3)
    assert figures["i_down_a"] == pytest.approx(34e-6, rel=1e-3)
    assert figures["error_s"] == pytest.approx(0.7e-15 / 34e-6, rel=1e-2)


def test_net_down_charge_is_cancelled_by_up_current():
    figures = pump.point_figures(*pump_current(-0.7e-15))
    assert figures["error_s"] == pytest.approx(-0.7e-15 / 36e-6, rel=1e-2)


def test_a_pump_with_no_down_current_fails():
    with pytest.raises(MeasurementError):
        pump.point_figures(*pump_current(0.0, i_down=0.0))


def test_summary_takes_the_worst_point_in_either_order():
    small = {"error_s": 10e-12, "i_up_a": 35e-6, "i_down_a": 35e-6, "overlap_s": 300e-12, "power_w": 1e-4}
    large = {"error_s": -40e-12, "i_up_a": 36e-6, "i_down_a": 34e-6, "overlap_s": 350e-12, "power_w": 2e-4}
    for results in ([small, large], [large, small]):
        figures = pump.summary(results)
        assert figures["static_phase_error_ps"] == pytest.approx(40.0)
        assert figures["mismatch_pct"] == pytest.approx(100 * 2 / 35)
        assert figures["overlap_ps"] == pytest.approx(350.0)


def test_summary_of_nothing_fails():
    with pytest.raises(MeasurementError):
        pump.summary([])


def test_known_run_folder():
    results = pump.analyse(os.path.join(CASES, "pump_good"))
    assert len(results) == 1
    figures = pump.summary(results)
    assert figures["static_phase_error_ps"] == pytest.approx(0.7e-15 / 34e-6 * 1e12, rel=2e-2)
    assert figures["icp_ua"] == pytest.approx(35.0, rel=1e-3)
    assert figures["mismatch_pct"] == pytest.approx(100 * 2 / 35, rel=1e-2)
    assert figures["overlap_ps"] == pytest.approx(400.0, rel=1e-2)
    assert figures["power_uw"] == pytest.approx(180.0, rel=1e-3)


def test_garbled_waveform_fails():
    with pytest.raises(MeasurementError):
        pump.analyse(os.path.join(CASES, "pump_garbled"))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasurementError):
        pump.analyse(str(tmp_path))


def test_missing_overlap_fails():
    time, current = pump_current(0.0)
    low = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        pump.overlap_s(time, low, low, 1.8)
