import os
import sys

import numpy as np
import pytest

from lockhalfstep import divider
from lockhalfstep.measure import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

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


def sequence(codes, first=10.0, lengths=None):
    """Output edges, in input periods, for one period at each code."""
    lengths = [divider.ratio(code) for code in codes] if lengths is None else lengths
    edges = first + np.concatenate(([0.0], np.cumsum(lengths)))
    return edges, list(codes) + [codes[-1]]


def check(edges, codes, required=divider.ALL_CODES, stop=None):
    stop = edges[-1] + 0.5 if stop is None else stop
    return divider.check_periods(np.asarray(edges) * PERIOD, codes, PERIOD, 2 * PERIOD,
                                 stop * PERIOD, required)


def test_every_code_once_is_clean():
    edges, codes = sequence(divider.ALL_CODES)
    result = check(edges, codes)
    assert result["errors"] == 0
    assert result["first"] == pytest.approx(10 * PERIOD)
    assert [code for code, _ in result["periods"]] == list(divider.ALL_CODES)


def test_doubled_ratio_is_caught():
    lengths = [divider.ratio(code) for code in divider.ALL_CODES]
    lengths[3] *= 2
    edges, codes = sequence(divider.ALL_CODES, lengths=lengths)
    assert check(edges, codes)["errors"] == 1


def test_half_period_slip_is_caught():
    lengths = [divider.ratio(code) for code in divider.ALL_CODES]
    lengths[15] -= 0.5
    edges, codes = sequence(divider.ALL_CODES, lengths=lengths)
    assert check(edges, codes)["errors"] == 1


def test_missing_code_and_missing_tail_count():
    codes = [code for code in divider.ALL_CODES if code != 7]
    edges, at_edges = sequence(codes)
    assert check(edges, at_edges)["errors"] == divider.MIN_PERIODS
    edges, at_edges = sequence(divider.ALL_CODES)
    # two more N = 15.5 periods fit before this stop
    assert check(edges, at_edges, stop=edges[-1] + 31.5)["errors"] == 2


def test_late_or_absent_start_counts():
    edges, codes = sequence(divider.ALL_CODES, first=2 + divider.START_LIMIT + 1)
    assert check(edges, codes)["errors"] == 1
    empty = divider.check_periods([], [], PERIOD, 0.0, 100 * PERIOD, (0,))
    assert empty["errors"] > 0 and empty["first"] is None


def test_early_start_counts():
    # start at 2, first code N = 8: 7.2 periods is in time, 6.8 is a skipped stage
    edges, codes = sequence(divider.ALL_CODES, first=2 + 7.2)
    assert check(edges, codes)["errors"] == 0
    edges, codes = sequence(divider.ALL_CODES, first=2 + 6.8)
    assert check(edges, codes)["errors"] == 1
    # the limit follows the first code: N = 15.5 first, 14.8 periods is in time, 14.2 is not
    order = list(reversed(divider.ALL_CODES))
    edges, codes = sequence(order, first=2 + 14.8)
    assert check(edges, codes)["errors"] == 0
    edges, codes = sequence(order, first=2 + 14.2)
    assert check(edges, codes)["errors"] == 1


def test_code_between_levels_fails():
    time = np.linspace(0.0, 10e-9, 101)
    code = np.where(time < 5e-9, 3.0, 3.5)
    assert divider.codes_at([1e-9], time, code) == [3]
    with pytest.raises(MeasurementError):
        divider.codes_at([8e-9], time, code)


def test_release_must_be_single():
    time = np.linspace(0.0, 100e-9, 1001)
    assert divider.release(time, np.where(time > 10e-9, VDD, 0.0), VDD) == pytest.approx(
        10e-9, abs=0.2e-9)
    with pytest.raises(MeasurementError):
        divider.release(time, np.zeros_like(time), VDD)
    with pytest.raises(MeasurementError):
        divider.release(time, np.where((time > 10e-9) & (time < 40e-9), VDD, 0.0), VDD)


def test_alternation_sign_follows_the_edges():
    rising = np.arange(0, 100) * PERIOD
    falling = rising + 0.5 * PERIOD
    skew = 3e-12
    for sign in (1, -1):
        # 15.5 periods from a rising edge end on a falling one, and back
        edges = [2 * PERIOD, 17.5 * PERIOD + sign * skew, 33 * PERIOD, 48.5 * PERIOD + sign * skew]
        edges = np.asarray(edges) + 50e-12
        value = divider.alternation(edges, [15] * 4, rising, falling)
        # periods ending on a falling edge are longer by skew, ending on a rising one shorter
        assert value == pytest.approx(-2 * sign * skew, abs=1e-15)
    assert divider.alternation(edges, [14] * 4, rising, falling) is None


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


def synthetic_run(path, codes=divider.ALL_CODES, period=PERIOD, slip_code=None):
    """A wrdata file of ideal waveforms: one release, then one output period at each code."""
    step = period / 40
    run_at = 2.25 * period
    first = run_at + 10.25 * period
    lengths = [divider.ratio(code) - (0.5 if code == slip_code else 0.0) for code in codes]
    edges = first + np.concatenate(([0.0], np.cumsum(lengths))) * period
    stop = edges[-1] + 0.5 * period
    time = np.arange(0.0, stop, step)
    ckp = np.where((time / period) % 1.0 >= 0.5, VDD, 0.0)
    run = np.where(time >= run_at, VDD, 0.0)
    code = np.full_like(time, float(codes[0]))
    div = np.zeros_like(time)
    mod0 = np.zeros_like(time)
    for index, edge in enumerate(edges):
        if index + 1 < len(codes):
            code[time >= edge + 5 * period] = codes[index + 1]
        div[(time >= edge) & (time < edge + period)] = VDD
        mod0[(time >= edge - 0.4 * period) & (time < edge + 0.6 * period)] = VDD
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
    assert result["start_periods"] == pytest.approx(10.25, abs=0.05)
    assert result["power"] == pytest.approx(180e-6, rel=1e-6)
    assert result["setup"] == pytest.approx(0.4 * PERIOD, abs=0.03 * PERIOD)
    assert result["hold"] == pytest.approx(0.1 * PERIOD, abs=0.03 * PERIOD)
    slipped = str(tmp_path / "slipped.dat")
    synthetic_run(slipped, slip_code=9)
    result = divider.analyse_run(slipped)
    assert result["errors"] > 0
    assert [code for code, length in result["periods"] if abs(length - divider.ratio(code)) > 0.25] == [9]


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        divider.analyse_run(str(tmp_path / "absent.dat"))
    with pytest.raises(MeasurementError):
        divider.analyse_run(os.path.join(CASES, "divider_garbled.dat"))
    with pytest.raises(MeasurementError):
        divider.analyse_run(os.path.join(CASES, "divider_empty.dat"))


def bench_folder(folder, fast_period=0.9 * PERIOD, ring_period=0.9 * PERIOD, seq_775=None):
    synthetic_run(str(folder / "divider_ring.dat"), codes=(0, 0), period=ring_period)
    synthetic_run(str(folder / "divider_400.dat"), period=2.5 * PERIOD)
    codes = list(divider.ALL_CODES) + [15] if seq_775 is None else seq_775
    synthetic_run(str(folder / "divider_775.dat"), codes=codes, period=PERIOD / 0.775)
    synthetic_run(str(folder / "divider_fast.dat"), period=fast_period)


def test_bench_figures(tmp_path):
    bench_folder(tmp_path)
    figures = divider.bench_figures(str(tmp_path))
    assert figures["ratio_errors"] == 0
    assert figures["ring_fast_mhz"] == pytest.approx(1111.1, rel=1e-3)
    assert figures["start_min_periods"] == pytest.approx(10.25, abs=0.05)


def test_bench_fails_on_a_wrong_fast_frequency_or_a_missing_run(tmp_path):
    bench_folder(tmp_path, fast_period=0.8 * PERIOD)
    with pytest.raises(MeasurementError):
        divider.bench_figures(str(tmp_path))
    bench_folder(tmp_path, seq_775=list(divider.ALL_CODES))
    with pytest.raises(MeasurementError):
        divider.bench_figures(str(tmp_path))
    os.remove(tmp_path / "divider_400.dat")
    with pytest.raises(MeasurementError):
        divider.bench_figures(str(tmp_path))


def wake_waves(first_div_s, run_at_s=170.3e-9, runs=1, vco_hz=775e6):
    """Ideal wake waveforms: reference, ring on 10 to 50 ns and from 130 ns, one divider edge."""
    time = np.arange(0.0, 200e-9, 5e-12)
    ref = np.where(((time - 10e-9) % 20e-9 < 10e-9) & (time >= 10e-9), VDD, 0.0)
    running = ((time > 10e-9) & (time < 50e-9)) | (time > 130e-9)
    ph0 = np.where(running & ((time * vco_hz) % 1.0 < 0.5), VDD, 0.0)
    run = np.where(time >= run_at_s, VDD, 0.0)
    if runs == 2:
        run[(time > 175e-9) & (time < 176e-9)] = 0.0
    div = np.where((time >= first_div_s) & (time < first_div_s + 2e-9), VDD, 0.0)
    vctrl = np.where(time < 170e-9, 0.8, 0.803)
    return {"time": time, "ref": ref, "div": div, "ph0": ph0, "vctrl": vctrl, "zc": vctrl.copy(),
            "run": run}


def test_wake_figures_known_answer_and_sign():
    sys.path.insert(0, os.path.join(ROOT, "studies", "wake"))
    import wake

    late = wake.wake_figures("tt", 15.5, None, wake_waves(190.5e-9))
    assert late["error_ns"] == pytest.approx(0.5, abs=0.02)
    assert late["wake_mhz"] == pytest.approx(775, rel=0.01)
    assert late["divider_error_periods"] == pytest.approx(0.5 * 0.775, abs=0.03)
    assert late["wake_kick_mv"] == pytest.approx(3.0, abs=0.01)
    assert late["wake_kick_peak_mv"] == pytest.approx(3.0, abs=0.01)
    early = wake.wake_figures("tt", 15.5, None, wake_waves(189.0e-9))
    assert early["error_ns"] == pytest.approx(-1.0, abs=0.02)
    with pytest.raises(SystemExit):
        wake.wake_figures("tt", 15.5, None, wake_waves(190.5e-9, runs=2))
    with pytest.raises(SystemExit):
        wake.wake_figures("tt", 15.5, None, wake_waves(300e-9))


def test_wake_kick_shares_charge_with_c1():
    sys.path.insert(0, os.path.join(ROOT, "studies", "wake"))
    import wake

    time = np.arange(0.0, 200e-9, 5e-12)
    after = time > 170e-9
    # a -12 mV spike on vctrl that decays into C1, which keeps -2 mV
    spike = np.where(after, -0.010 * np.exp(-(time - 170e-9) / 21e-9), 0.0)
    vctrl = 0.8 + spike - np.where(after, 0.002, 0.0)
    zc = 0.8 - np.where(after, 0.002, 0.0)
    figures = wake.kick("wake", time, {"vctrl": vctrl, "zc": zc}, 169e-9, 180e-9, 180e-9)
    assert figures["wake_kick_peak_mv"] == pytest.approx(-12.0, abs=0.05)
    lasting = (-2.0 + wake.C2_OVER_C1 * (-2.0 - 10.0 * np.exp(-10 / 21))) / (1 + wake.C2_OVER_C1)
    assert figures["wake_kick_mv"] == pytest.approx(lasting, abs=0.01)
    assert -2.3 < figures["wake_kick_mv"] < -2.0
    with pytest.raises(KeyError):
        wake.kick("wake", time, {"vctrl": vctrl}, 169e-9, 180e-9, 180e-9)
    with pytest.raises(SystemExit):
        wake.kick("wake", time[:100], {"vctrl": vctrl[:100], "zc": zc[:100]}, 169e-9, 180e-9,
                  180e-9)


def divider_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("divider_bench", os.path.join(ROOT, "benches", "divider.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_ring_frequency_from_the_ring_run_log():
    from lockhalfstep.spice import BenchError
    bench = divider_bench()
    log = "Note: Simulation executed\nm_ring_hz = 1.208800e+09\nNo. of Data Rows : 2915\n"
    assert bench.ring_hz(log) == pytest.approx(1.2088e9, rel=1e-9)
    for bad in ("no print at all\n", "m_ring_hz = 1.2e9\nm_ring_hz = 1.3e9\n", "m_ring_hz = nan-ish\n",
                "m_ring_hz = 1.2e3\n"):
        with pytest.raises(BenchError):
            bench.ring_hz(bad)
