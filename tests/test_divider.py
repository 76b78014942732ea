import os

import numpy as np
import pytest

from lockhalfstep import divider
from lockhalfstep.measure import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 1e-9
VDD = 1.8


def test_ratio_bit_weights():
    assert divider.ratio(0) == 8
    assert divider.ratio(1) == 8.5
    assert divider.ratio(2) == 9
    assert divider.ratio(4) == 10
    assert divider.ratio(8) == 12
    assert divider.ratio(15) == 15.5
    with pytest.raises(MeasurementError):
        divider.ratio(16)


def test_clean_span_has_no_error():
    edges = 5e-9 + np.arange(5) * 11.5 * PERIOD
    result = divider.check_span(edges, 0.0, edges[-1] + 5 * PERIOD, 11.5, PERIOD)
    assert result["errors"] == 0
    assert result["first"] == pytest.approx(5e-9)
    assert len(result["periods"]) == 4


def test_double_ratio_is_caught():
    edges = 5e-9 + np.arange(5) * 16 * PERIOD
    result = divider.check_span(edges, 0.0, edges[-1] + 5 * PERIOD, 8, PERIOD)
    assert result["errors"] >= 4


def test_half_period_slip_is_caught():
    periods = [11.5, 11.0, 12.0, 11.5]
    edges = 5e-9 + np.concatenate(([0.0], np.cumsum(periods))) * PERIOD
    result = divider.check_span(edges, 0.0, edges[-1] + 5 * PERIOD, 11.5, PERIOD)
    assert result["errors"] == 2


def test_missing_and_extra_edges_count():
    edges = 5e-9 + np.arange(6) * 9 * PERIOD
    stop = edges[-1] + 4 * PERIOD
    missing = divider.check_span(np.delete(edges, 5), 0.0, stop, 9, PERIOD)
    assert missing["errors"] == 1
    extra = divider.check_span(np.sort(np.append(edges, edges[2] + 3 * PERIOD)), 0.0, stop, 9,
                               PERIOD)
    assert extra["errors"] == 3


def test_short_or_empty_span_fails():
    edges = 5e-9 + np.arange(2) * 8 * PERIOD
    short = divider.check_span(edges, 0.0, edges[-1] + 2 * PERIOD, 8, PERIOD)
    assert short["errors"] == 2
    empty = divider.check_span([], 0.0, 100e-9, 8, PERIOD)
    assert empty["errors"] == divider.MIN_PERIODS + 1


def test_skew_sign_follows_the_order():
    skew = 20e-12
    for sign in (1, -1):
        periods = 15.5 * PERIOD + sign * skew * np.array([1, -1, 1, -1])
        edges = 5e-9 + np.concatenate(([0.0], np.cumsum(periods)))
        result = divider.check_span(edges, 0.0, edges[-1] + 5 * PERIOD, 15.5, PERIOD)
        assert result["errors"] == 0
        assert result["skew"] == pytest.approx(2 * sign * skew, rel=1e-6)


def test_margins_pick_the_worst_in_either_order():
    clock = np.arange(10) * 0.5 * PERIOD
    early = np.array([0.1, 2.3]) * PERIOD
    late = np.array([1.4, 3.2]) * PERIOD
    for data in (np.concatenate((early, late)), np.concatenate((late, early))):
        setup, hold = divider.margins(data, clock)
        assert setup == pytest.approx(0.1 * PERIOD)
        assert hold == pytest.approx(0.1 * PERIOD)
    with pytest.raises(MeasurementError):
        divider.margins([], clock)


def test_run_spans_reads_code_at_the_rise():
    time = np.linspace(0.0, 100e-9, 1001)
    run = np.where(((time > 10e-9) & (time < 40e-9)) | (time > 60e-9), VDD, 0.0)
    code = np.where(time < 50e-9, 3.0, 12.0)
    spans = divider.run_spans(time, run, code, VDD)
    assert [s[2] for s in spans] == [3, 12]
    assert spans[0][0] == pytest.approx(10e-9, abs=0.2e-9)
    with pytest.raises(MeasurementError):
        divider.run_spans(time, run, code + 0.4, VDD)


def synthetic_run(path, slip_code=None):
    """A wrdata file of ideal waveforms: every code with its own run span."""
    step = PERIOD / 40
    spans, start = [], 0.0
    for code in range(16):
        length = (13 + np.ceil(3.5 * divider.ratio(code))) * PERIOD
        spans.append((start + 3.25 * PERIOD, start + length, code))
        start += length
    time = np.arange(0.0, start, step)
    ckp = np.where((time / PERIOD) % 1.0 >= 0.5, VDD, 0.0)
    run = np.zeros_like(time)
    code = np.zeros_like(time)
    div = np.zeros_like(time)
    mod0 = np.zeros_like(time)
    for rise, stop, value in spans:
        run[(time >= rise) & (time < stop)] = VDD
        code[(time >= rise - 2 * PERIOD) & (time < stop)] = value
        n_ratio = divider.ratio(value)
        first = rise + 9.35 * PERIOD
        edge = first
        while edge < stop - PERIOD:
            width = n_ratio * PERIOD
            if value == slip_code and edge > first:
                width -= 0.5 * PERIOD
            div[(time >= edge) & (time < edge + PERIOD)] = VDD
            mod0[(time >= edge - 0.4 * PERIOD) & (time < edge + 0.6 * PERIOD)] = VDD
            edge += width
    idd = np.full_like(time, -100e-6)
    supply = np.full_like(time, VDD)
    columns = [ckp, VDD - ckp, div, run, code, mod0, idd, supply, ckp, VDD - ckp]
    data = np.column_stack([c for wave in columns for c in (time, wave)])
    np.savetxt(path, data)


def test_analyse_run_clean_and_slipped(tmp_path):
    path = str(tmp_path / "clean.dat")
    synthetic_run(path)
    result = divider.analyse_run(path)
    assert result["errors"] == 0
    assert result["period"] == pytest.approx(PERIOD, rel=1e-3)
    assert result["power"] == pytest.approx(180e-6, rel=1e-6)
    assert result["setup"] == pytest.approx(0.3 * PERIOD, abs=0.03 * PERIOD)
    assert result["hold"] == pytest.approx(0.2 * PERIOD, abs=0.03 * PERIOD)
    slipped = str(tmp_path / "slipped.dat")
    synthetic_run(slipped, slip_code=9)
    result = divider.analyse_run(slipped)
    assert result["errors"] > 0
    assert [s["code"] for s in result["spans"] if s["errors"]] == [9]


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        divider.analyse_run(str(tmp_path / "absent.dat"))
    with pytest.raises(MeasurementError):
        divider.analyse_run(os.path.join(CASES, "divider_garbled.dat"))
    with pytest.raises(MeasurementError):
        divider.analyse_run(os.path.join(CASES, "divider_empty.dat"))
