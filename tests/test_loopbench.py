import numpy as np
import pytest

from lockhalfstep import loopbench, loopcommon, spice


def test_n_code_known_ratios():
    assert loopcommon.n_code(8) == {"p2": 0, "p1": 0, "p0": 0, "half": 0}
    assert loopcommon.n_code(15.5) == {"p2": 1, "p1": 1, "p0": 1, "half": 1}
    # 12.5 = 8 + 4 + 0.5: p2 and half only
    assert loopcommon.n_code(12.5) == {"p2": 1, "p1": 0, "p0": 0, "half": 1}
    # 9 = 8 + 1: p0 alone, not half
    assert loopcommon.n_code(9) == {"p2": 0, "p1": 0, "p0": 1, "half": 0}
    for bad in (7.5, 16, 10.25):
        with pytest.raises(spice.BenchError):
            loopcommon.n_code(bad)


def test_band_bits():
    assert loopcommon.band_bits(6) == {"band0": 0, "band1": 1, "band2": 1}
    with pytest.raises(spice.BenchError):
        loopcommon.band_bits(8)


def looked_up(frequencies):
    return lambda code, level: frequencies.get((code, level))


def test_search_band_follows_the_rules():
    # code 0 fastest; N = 15.5, so a count of 142 (too fast) is 859.8 MHz at v_mid
    mid = [1000e6, 900e6, 800e6, 700e6, 600e6, 520e6, 450e6, 400e6]
    frequencies = {(code, "v_mid"): f for code, f in enumerate(mid)}
    frequencies[(7, "v_lo")] = 350e6
    frequencies[(0, "v_hi")] = 1100e6
    result = loopbench.search_band(looked_up(frequencies), 15.5)
    assert (result.band, result.cal_fail) == (2, False)
    swapped = dict(frequencies)
    swapped[(1, "v_mid")], swapped[(2, "v_mid")] = 800e6, 900e6
    assert loopbench.search_band(looked_up(swapped), 15.5).band != 2

    # above band 0 and below band 7
    assert loopbench.search_band(looked_up(frequencies), 25).cal_fail
    assert loopbench.search_band(looked_up(frequencies), 6).cal_fail

    missing = dict(frequencies)
    del missing[(3, "v_mid")]
    with pytest.raises(spice.BenchError):
        loopbench.search_band(looked_up(missing), 15.5)
    garbled = dict(frequencies)
    garbled[(3, "v_mid")] = float("nan")
    with pytest.raises(spice.BenchError):
        loopbench.search_band(looked_up(garbled), 15.5)


def test_search_band_asks_only_for_the_counts_it_takes():
    mid = [1000e6, 900e6, 800e6, 700e6, 600e6, 520e6, 450e6, 400e6]
    asked = []

    def frequency(code, level):
        asked.append((code, level))
        return {"v_mid": mid[code], "v_lo": 350e6, "v_hi": 1100e6}[level]

    # binary search for band 2: codes 3, 1 and 2 at v_mid, and no end count
    assert loopbench.search_band(frequency, 15.5).band == 2
    assert asked == [(3, "v_mid"), (1, "v_mid"), (2, "v_mid")]
    # a target above band 0 ends on 0 and takes the end count at v_hi
    asked.clear()
    assert loopbench.search_band(frequency, 25).cal_fail
    assert asked == [(3, "v_mid"), (1, "v_mid"), (0, "v_mid"), (0, "v_hi")]


def test_lock_voltage_interpolates_and_refuses_out_of_band():
    vctrl = [0.54, 0.74, 0.94, 1.14]
    frequency = [600e6, 700e6, 800e6, 900e6]
    assert loopbench.lock_voltage(vctrl, frequency, 775e6) == pytest.approx(0.89)
    # order of the points does not matter
    assert loopbench.lock_voltage(vctrl[::-1], frequency[::-1], 650e6) == pytest.approx(0.64)
    assert loopbench.lock_voltage(vctrl, frequency, 950e6) is None
    with pytest.raises(spice.BenchError):
        loopbench.lock_voltage(vctrl, [600e6, 500e6, 800e6, 900e6], 775e6)


def test_settling_time():
    times = np.arange(10) * 20e-9
    errors = np.array([2000, 900, -400, 150, -120, 80, -60, 40, -20, 10]) * 1e-12
    assert loopcommon.settling_time(times, errors, 100e-12) == pytest.approx(100e-9)
    assert loopcommon.settling_time(times, -errors, 100e-12) == pytest.approx(100e-9)
    assert loopcommon.settling_time(times, np.append(errors[:-1], 150e-12), 100e-12) is None
    with pytest.raises(spice.BenchError):
        loopcommon.settling_time([], [], 100e-12)


def test_read_waves_missing_and_garbled(tmp_path):
    with pytest.raises(spice.BenchError):
        spice.read_waves(tmp_path / "absent.txt", ["a"])
    rows = "\n".join(f"{k * 1e-9} {k * 0.1}" for k in range(20))
    good = tmp_path / "good.txt"
    good.write_text(rows)
    assert spice.read_waves(good, ["a"])["a"][3] == pytest.approx(0.3)
    with pytest.raises(spice.BenchError):
        spice.read_waves(good, ["a", "b"])
    bad = tmp_path / "bad.txt"
    bad.write_text(rows.replace("0.5", "nan"))
    with pytest.raises(spice.BenchError):
        spice.read_waves(bad, ["a"])


def test_transient_points():
    assert spice.transient_points("Transient timepoints = 155591\n") == 155591
    with pytest.raises(spice.BenchError):
        spice.transient_points("no count here")


def test_corner_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.BenchError):
        loopcommon.Corner.from_environment()


def synthetic_run(output_hz, divider_delay_s, supply_a=-2e-3, stop_s=1.2e-6, step_s=None):
    time = np.arange(0.0, stop_s, 20e-12)
    vdd = 1.8

    def square(frequency, delay):
        # clipped sine: straight edges, so interpolated crossings are exact
        phase = (time - delay) * frequency
        return vdd * (0.5 + 0.5 * np.clip(4 * np.sin(2 * np.pi * phase), -1, 1))

    divider = square(50e6, 0.5e-9 + divider_delay_s)
    if step_s is not None:
        # the first divider edge after the enable carries the step
        first = time < 10.4e-9
        divider[first] = square(50e6, 0.5e-9 + step_s)[first]
    return {
        "time": time,
        "ref": square(50e6, 0.5e-9),
        "div": divider,
        "ph0": square(output_hz, 0.1e-9),
        "vctrl": np.full(time.size, 0.8),
        "ivdd": np.full(time.size, supply_a),
    }


def outcome(waves, step_s):
    return {"waves": waves, "reference_s": 0.5e-9, "enable_s": 0.2e-9, "points": 120000,
            "cpu_s": 60.0, "stopped_early": True, "step_s": step_s}


def evaluate(tmp_path, waves, step_s, target_hz=775e6):
    corner = loopcommon.Corner("tt", 1.8, tmp_path / "h", tmp_path / "n", tmp_path)
    setup = loopcommon.LoopSetup(ratio=15.5, vctrl=0.79)
    return loopbench.evaluate(corner, waves, setup, target_hz, outcome(waves, step_s), {})


def test_evaluate_locked_run_and_power(tmp_path):
    figures = evaluate(tmp_path, synthetic_run(775e6, 40e-12, step_s=2e-9), 2e-9)
    assert figures["locked"] == 1
    assert figures["first_error_ns"] == pytest.approx(2.0, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert figures["worst_error_ps"] == pytest.approx(40, abs=2)
    assert figures["margin_ps"] == pytest.approx(60, abs=2)
    assert figures["preset_error_mv"] == pytest.approx(10, abs=1e-6)
    assert figures["steps_per_cycle"] == pytest.approx(120000 / (1.2e-6 * 775e6), rel=1e-2)
    errors = figures["step_errors_s"]
    assert len(errors) == loopcommon.MODEL_CYCLES
    assert errors[0] == pytest.approx(2e-9, abs=1e-12)
    assert errors[1] == pytest.approx(40e-12, abs=1e-12)
    assert (tmp_path / "phase_errors.txt").is_file()


def test_evaluate_wrong_frequency_or_phase_is_not_lock(tmp_path):
    off = evaluate(tmp_path, synthetic_run(750e6, 30e-12, step_s=2e-9), 2e-9)
    assert off["locked"] == 0
    late = evaluate(tmp_path, synthetic_run(775e6, -150e-12, step_s=2e-9), 2e-9)
    assert late["locked"] == 0
    assert late["worst_error_ps"] == pytest.approx(150, abs=2)
    assert late["margin_ps"] == pytest.approx(-50, abs=2)


def test_evaluate_fails_on_a_misplaced_step(tmp_path):
    # the first compared pair carries 40 ps, not the 2 ns asked for
    with pytest.raises(spice.BenchError):
        evaluate(tmp_path, synthetic_run(775e6, 40e-12), 2e-9)


def test_place_step_first_pair_carries_the_step():
    # divider every 20 ns from 31 ns, enable allowed from 90 ns
    edges = 31e-9 + 20e-9 * np.arange(4)
    reference, enable, divider = loopcommon.place_step(edges, 2e-9, 90e-9)
    assert divider == pytest.approx(111e-9)
    assert reference == pytest.approx(109e-9)
    assert enable == pytest.approx(100e-9)
    # divider early: the divider edge comes first and the enable precedes it
    reference, enable, divider = loopcommon.place_step(edges, -2e-9, 90e-9)
    assert divider == pytest.approx(111e-9)
    assert reference == pytest.approx(113e-9)
    assert enable == pytest.approx(101e-9)


def test_place_step_skips_an_edge_too_close_to_the_enable():
    # at N = 8 the divider runs at 20 ns too; an edge 3.5 ns after the earliest
    # enable leaves no room, so the next one is taken
    edges = 26.5e-9 + 20e-9 * np.arange(4)
    reference, enable, divider = loopcommon.place_step(edges, 2e-9, 90e-9)
    assert divider == pytest.approx(106.5e-9)
    assert enable > 90e-9
    with pytest.raises(spice.BenchError):
        loopcommon.place_step(edges[:1], 2e-9, 90e-9)
    with pytest.raises(spice.BenchError):
        loopcommon.place_step(edges, 9e-9, 90e-9)


def test_first_compared_error_and_its_check():
    reference = 109e-9 + 20e-9 * np.arange(5)
    # a stray divider edge 3.5 ns after the enable reaches the PFD first
    stray = np.concatenate(([103.5e-9], 111e-9 + 20e-9 * np.arange(5)))
    clean = 111e-9 + 20e-9 * np.arange(5)
    first = loopcommon.first_compared_error(reference, clean, 100e-9)
    assert first == pytest.approx(2e-9)
    loopcommon.check_first_error(first, 2e-9)
    loopcommon.check_first_error(1.85e-9, 2e-9)
    wrong = loopcommon.first_compared_error(reference, stray, 100e-9)
    assert wrong == pytest.approx(-5.5e-9)
    with pytest.raises(spice.BenchError):
        loopcommon.check_first_error(wrong, 2e-9)
    with pytest.raises(spice.BenchError):
        loopcommon.check_first_error(2.25e-9, 2e-9)
    with pytest.raises(spice.BenchError):
        loopcommon.check_first_error(-2e-9, 2e-9)
    with pytest.raises(spice.BenchError):
        loopcommon.first_compared_error(reference, clean, 300e-9)


def test_steady_time():
    times = 20e-9 * np.arange(60)
    errors = np.full(60, 30e-12)
    errors[:10] = np.linspace(2e-9, 200e-12, 10)
    errors[10:20] = -60e-12
    # within a 40 ps band from edge 20 (0.4 us)
    assert loopcommon.steady_time(times, errors) == pytest.approx(0.4e-6)
    assert loopcommon.steady_time(times, -errors) == pytest.approx(0.4e-6)
    # a static error over the limit never counts as steady
    assert loopcommon.steady_time(times, errors + 80e-12) is None
    moving = errors.copy()
    moving[-1] = 80e-12
    assert loopcommon.steady_time(times, moving) == pytest.approx(times[-1])


def test_stop_rule_holds_under_the_limit_for_half_a_microsecond():
    times = 20e-9 * np.arange(60)
    errors = np.full(60, -40e-12)
    errors[:10] = np.linspace(2e-9, 200e-12, 10)
    errors[10:15] = -150e-12
    # under 100 ps from edge 15 (0.3 us), so 0.5 us later at edge 40
    assert not loopcommon.should_stop(times[:39], errors[:39])
    assert loopcommon.should_stop(times[:41], errors[:41])
    assert loopcommon.should_stop(times[:41], -errors[:41])
    # an error back over the limit starts the hold again
    late = errors.copy()
    late[38] = 120e-12
    assert not loopcommon.should_stop(times[:41], late[:41])
    assert not loopcommon.should_stop([], [])


def test_fitted_lock_voltage():
    vctrl = np.array([0.771, 0.777, 0.783, 0.789])
    frequency = 775e6 + 640e6 * (vctrl - 0.7805)
    where, slope = loopbench.fitted_lock_voltage(vctrl, frequency, 775e6)
    assert where == pytest.approx(0.7805)
    assert slope == pytest.approx(640e6)
    with pytest.raises(spice.BenchError):
        loopbench.fitted_lock_voltage(vctrl, frequency[::-1], 775e6)


def test_window_frequencies():
    time = np.arange(0.0, 200e-9, 10e-12)
    frequency = np.where(time < 110e-9, 700e6, 800e6)
    phase = np.cumsum(frequency) * 10e-12
    value = 0.9 + 0.9 * np.clip(4 * np.sin(2 * np.pi * phase), -1, 1)
    found = loopbench.window_frequencies(time, value, 0.9, [0.7, 0.8], 50e-9, 60e-9)
    assert found[0] == pytest.approx(700e6, rel=2e-3)
    assert found[1] == pytest.approx(800e6, rel=2e-3)
    with pytest.raises(spice.BenchError):
        loopbench.window_frequencies(time, value, 0.9, [0.7, 0.8, 0.9, 1.0], 50e-9, 60e-9)


def test_transient_points_takes_the_last_count():
    assert spice.transient_points("Transient timepoints = 10\nTransient timepoints = 155591\n") == 155591


def test_cycle_limit_by_corner():
    assert loopbench.max_cycles("ss") > loopbench.max_cycles("tt") > loopbench.max_cycles("ff")
    with pytest.raises(spice.BenchError):
        loopbench.max_cycles("nokit")


# a whole run asked for longer than the cycle limit must have a transient that long

def test_transient_stop_covers_a_full_length():
    # 95 cycles end at 2.03 us; a 3 us run needs its transient past 3 us
    assert loopbench.transient_stop(None, 95) == pytest.approx(90e-9 + 97 * 20e-9)
    assert loopbench.transient_stop(3e-6, 95) == pytest.approx(3.02e-6)
    # a full length shorter than the cycle limit keeps the limit's transient
    assert loopbench.transient_stop(1e-6, 95) == pytest.approx(90e-9 + 97 * 20e-9)


def test_a_transient_that_ended_early_fails():
    with pytest.raises(spice.BenchError):
        spice.reached_until(2.03e-6, 2.2169e-6, "loop")
    spice.reached_until(2.2170e-6, 2.2169e-6, "loop")
    spice.reached_until(2.2169e-6, 2.2169e-6, "loop")


def test_commit_outside_a_git_tree_is_unknown(tmp_path):
    from lockhalfstep.loopcommon import commit
    assert commit(tmp_path) == "unknown"
    assert commit(tmp_path / "missing") == "unknown"
