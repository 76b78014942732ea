import numpy as np
import pytest

from lockhalfstep import loopbench


def test_n_code_known_ratios():
    assert loopbench.n_code(8) == {"p2": 0, "p1": 0, "p0": 0, "half": 0}
    assert loopbench.n_code(15.5) == {"p2": 1, "p1": 1, "p0": 1, "half": 1}
    # 12.5 = 8 + 4 + 0.5: p2 and half only
    assert loopbench.n_code(12.5) == {"p2": 1, "p1": 0, "p0": 0, "half": 1}
    # 9 = 8 + 1: p0 alone, not half
    assert loopbench.n_code(9) == {"p2": 0, "p1": 0, "p0": 1, "half": 0}
    for bad in (7.5, 16, 10.25):
        with pytest.raises(loopbench.BenchError):
            loopbench.n_code(bad)


def test_band_bits():
    assert loopbench.band_bits(6) == {"band0": 0, "band1": 1, "band2": 1}
    with pytest.raises(loopbench.BenchError):
        loopbench.band_bits(8)


def test_search_band_fastest_not_too_fast():
    # code 0 fastest; target 775 MHz at v_lo
    low = [900e6, 800e6, 700e6, 600e6, 520e6, 450e6, 400e6, 350e6]
    assert loopbench.search_band(low, 775e6) == 2
    assert loopbench.search_band(low, 900e6) == 0
    assert loopbench.search_band(low, 300e6) is None
    with pytest.raises(loopbench.BenchError):
        loopbench.search_band(low[:7], 775e6)
    with pytest.raises(loopbench.BenchError):
        loopbench.search_band([900e6, float("nan")] + low[2:], 775e6)


def test_lock_voltage_interpolates_and_refuses_out_of_band():
    vctrl = [0.54, 0.74, 0.94, 1.14]
    frequency = [600e6, 700e6, 800e6, 900e6]
    assert loopbench.lock_voltage(vctrl, frequency, 775e6) == pytest.approx(0.89)
    # order of the points does not matter
    assert loopbench.lock_voltage(vctrl[::-1], frequency[::-1], 650e6) == pytest.approx(0.64)
    assert loopbench.lock_voltage(vctrl, frequency, 950e6) is None
    with pytest.raises(loopbench.BenchError):
        loopbench.lock_voltage(vctrl, [600e6, 500e6, 800e6, 900e6], 775e6)


def test_settling_time():
    times = np.arange(10) * 20e-9
    errors = np.array([2000, 900, -400, 150, -120, 80, -60, 40, -20, 10]) * 1e-12
    assert loopbench.settling_time(times, errors, 100e-12) == pytest.approx(100e-9)
    assert loopbench.settling_time(times, -errors, 100e-12) == pytest.approx(100e-9)
    assert loopbench.settling_time(times, np.append(errors[:-1], 150e-12), 100e-12) is None
    with pytest.raises(loopbench.BenchError):
        loopbench.settling_time([], [], 100e-12)


def test_read_waves_missing_and_garbled(tmp_path):
    with pytest.raises(loopbench.BenchError):
        loopbench.read_waves(tmp_path / "absent.txt", ["a"])
    rows = "\n".join(f"{k * 1e-9} {k * 0.1}" for k in range(20))
    good = tmp_path / "good.txt"
    good.write_text(rows)
    assert loopbench.read_waves(good, ["a"])["a"][3] == pytest.approx(0.3)
    with pytest.raises(loopbench.BenchError):
        loopbench.read_waves(good, ["a", "b"])
    bad = tmp_path / "bad.txt"
    bad.write_text(rows.replace("0.5", "nan"))
    with pytest.raises(loopbench.BenchError):
        loopbench.read_waves(bad, ["a"])


def test_transient_points():
    assert loopbench.transient_points("Transient timepoints = 155591\n") == 155591
    with pytest.raises(loopbench.BenchError):
        loopbench.transient_points("no count here")


def test_corner_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(loopbench.BenchError):
        loopbench.Corner.from_environment()


def synthetic_run(output_hz, divider_delay_s, supply_a=-2e-3, stop_s=1.2e-6):
    time = np.arange(0.0, stop_s, 20e-12)
    vdd = 1.8

    def square(frequency, delay):
        # clipped sine: straight edges, so interpolated crossings are exact
        phase = (time - delay) * frequency
        return vdd * (0.5 + 0.5 * np.clip(4 * np.sin(2 * np.pi * phase), -1, 1))

    return {
        "time": time,
        "ref": square(50e6, 0.5e-9),
        "div": square(50e6, 0.5e-9 + divider_delay_s),
        "ph0": square(output_hz, 0.1e-9),
        "vctrl": np.full(time.size, 0.8),
        "ivdd": np.full(time.size, supply_a),
    }


def test_evaluate_locked_run_and_power(tmp_path):
    corner = loopbench.Corner("tt", 1.8, tmp_path / "h", tmp_path / "n", tmp_path)
    setup = loopbench.LoopSetup(ratio=15.5)
    figures = loopbench.evaluate(corner, synthetic_run(775e6, 40e-12), setup, 775e6, 1.2e-6,
                                 120000, 60.0, 120.0, {})
    assert figures["locked"] == 1
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert figures["worst_error_ps"] == pytest.approx(40, abs=2)
    assert figures["steps_per_cycle"] == pytest.approx(120000 / (1.2e-6 * 775e6), rel=1e-3)
    assert (tmp_path / "phase_errors.txt").is_file()


def test_evaluate_wrong_frequency_or_phase_is_not_lock(tmp_path):
    corner = loopbench.Corner("tt", 1.8, tmp_path / "h", tmp_path / "n", tmp_path)
    setup = loopbench.LoopSetup(ratio=15.5)
    off = loopbench.evaluate(corner, synthetic_run(750e6, 30e-12), setup, 775e6, 1.2e-6,
                             120000, 60.0, 120.0, {})
    assert off["locked"] == 0
    late = loopbench.evaluate(corner, synthetic_run(775e6, -150e-12), setup, 775e6, 1.2e-6,
                              120000, 60.0, 120.0, {})
    assert late["locked"] == 0
    assert late["worst_error_ps"] == pytest.approx(150, abs=2)
