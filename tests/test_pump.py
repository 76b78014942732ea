import os

import numpy as np
import pytest

from lockhalfstep import pump
from lockhalfstep.measure import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")


START = 20e-9


def square_current(segments, step=0.05e-9, stop=START + 62e-9):
    """A current that is value over each (start, stop, value) and zero elsewhere."""
    time = np.arange(0.0, stop + step / 2, step)
    current = np.zeros_like(time)
    for start, end, value in segments:
        current[(time >= start) & (time < end)] = value
    return time, current


def pump_current(net_charge, i_up=36e-6, i_down=34e-6):
    """Zero-offset cycles with a net charge each, then up alone and down alone."""
    width = 1e-9
    segments = [(START + edge, START + edge + width, net_charge / width) for edge in (0.0, 20e-9)]
    fourth = START + pump.FOURTH_EDGE_S
    segments += [(START + 25e-9, START + 40e-9, i_up), (fourth, fourth + 15e-9, -i_down)]
    return square_current(segments)


def ramp_clock(time, rises, ramp=100e-12, high=2.5e-9, vdd=1.8):
    value = np.zeros_like(time)
    for rise in rises:
        value = np.maximum(value, vdd * (np.clip((time - rise) / ramp, 0, 1)
                                         - np.clip((time - rise - high) / ramp, 0, 1)))
    return value


def test_integral_of_a_constant():
    time = np.linspace(0, 40e-9, 9)
    assert pump.integral(time, np.full(9, 1e-6), 5e-9, 25e-9) == pytest.approx(20e-15)


def test_integral_outside_the_run_fails():
    time = np.linspace(0, 40e-9, 9)
    with pytest.raises(MeasurementError):
        pump.integral(time, np.zeros(9), 30e-9, 50e-9)


def test_net_up_charge_is_cancelled_by_down_current():
    figures = pump.point_figures(*pump_current(0.7e-15), [0.0], START, pump.BENCH)
    assert figures["i_up_a"] == pytest.approx(36e-6, rel=1e-3)
    assert figures["i_down_a"] == pytest.approx(34e-6, rel=1e-3)
    assert figures["error_s"] == pytest.approx(0.7e-15 / 34e-6, rel=1e-2)


def test_net_down_charge_is_cancelled_by_up_current():
    figures = pump.point_figures(*pump_current(-0.7e-15), [0.0], START, pump.BENCH)
    assert figures["error_s"] == pytest.approx(-0.7e-15 / 36e-6, rel=1e-2)


def held_current(net_charge, i_up=36e-6, i_down=34e-6):
    """The model bench's held deck: zero-offset cycles at 5, 25 and 45 ns, then each source alone."""
    width = 1e-9
    segments = [(edge, edge + width, net_charge / width) for edge in (5e-9, 25e-9, 45e-9)]
    segments += [(65e-9, 80e-9, i_up), (90e-9, 105e-9, -i_down)]
    return square_current(segments, stop=107e-9)


def test_held_schedule_reads_as_before():
    figures = pump.point_figures(*held_current(0.7e-15))
    assert figures["i_down_a"] == pytest.approx(34e-6, rel=1e-3)
    assert figures["error_s"] == pytest.approx(0.7e-15 / 34e-6, rel=1e-2)
    figures = pump.point_figures(*held_current(-0.7e-15))
    assert figures["error_s"] == pytest.approx(-0.7e-15 / 36e-6, rel=1e-2)


def test_a_late_divider_takes_its_charge_out():
    # 5 ps late at 35 uA adds 0.175 fC of up charge, which is not the pump's own
    late = pump.point_figures(*pump_current(0.7e-15), [5e-12], START, pump.BENCH)
    early = pump.point_figures(*pump_current(0.7e-15), [-5e-12], START, pump.BENCH)
    assert late["error_s"] == pytest.approx((0.7e-15 - 0.175e-15) / 34e-6, rel=1e-2)
    assert early["error_s"] == pytest.approx((0.7e-15 + 0.175e-15) / 34e-6, rel=1e-2)


def test_offsets_must_match_the_cycles():
    with pytest.raises(MeasurementError):
        pump.point_figures(*pump_current(0.7e-15), [0.0, 0.0], START, pump.BENCH)


def test_a_pump_with_no_down_current_fails():
    with pytest.raises(MeasurementError):
        pump.point_figures(*pump_current(0.0, i_down=0.0), [0.0], START, pump.BENCH)


def test_edge_offsets_read_the_divider_minus_the_reference():
    time = np.arange(0.0, START + 50e-9, 1e-12)
    edges = [START + 20e-9, START + 40e-9]
    reference = ramp_clock(time, edges)
    divider = ramp_clock(time, [edges[0] + 4e-12, edges[1] - 6e-12])
    offsets = pump.edge_offsets(time, reference, divider, edges, 1.8)
    assert offsets == pytest.approx([4e-12, -6e-12], abs=0.1e-12)


def test_a_missing_divider_edge_fails():
    time = np.arange(0.0, START + 50e-9, 1e-12)
    edges = [START + 20e-9, START + 40e-9]
    with pytest.raises(MeasurementError):
        pump.edge_offsets(time, ramp_clock(time, edges), ramp_clock(time, edges[:1]), edges, 1.8)


def test_a_misplaced_reference_fails():
    time = np.arange(0.0, START + 50e-9, 1e-12)
    edges = [START + 20e-9, START + 40e-9]
    divider = ramp_clock(time, [edge + 200e-12 for edge in edges])
    with pytest.raises(MeasurementError):
        pump.edge_offsets(time, ramp_clock(time, edges), divider, edges, 1.8)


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
    assert results[0]["offset_s"] == pytest.approx(3e-12, abs=0.1e-12)
    figures = pump.summary(results)
    expected = (0.7e-15 - 35e-6 * 3e-12) / 34e-6
    assert figures["static_phase_error_ps"] == pytest.approx(expected * 1e12, rel=2e-2)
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
        pump.overlap_s(time, low, low, 1.8, START, pump.BENCH)
