import re
from pathlib import Path

import numpy as np
import pytest

from lockhalfstep import phases
from lockhalfstep.measure import MeasurementError
from model import rules

PERIOD = 1.0 / 775e6


def eight_phases(offsets=None, cycles=12, step=1e-12, swing=None):
    """Phase k rises at k T/8 plus offsets[k], with 20 ps linear edges."""
    offsets = np.zeros(8) if offsets is None else np.asarray(offsets, dtype=float)
    swing = np.full(8, 1.8) if swing is None else np.asarray(swing, dtype=float)
    time = np.arange(0.0, cycles * PERIOD, step)
    waves = {"time": time}
    edge = 20e-12
    for k in range(8):
        position = ((time - k * PERIOD / 8 - offsets[k]) % PERIOD)
        rising = np.clip(position / edge, 0.0, 1.0)
        falling = np.clip((position - PERIOD / 2) / edge, 0.0, 1.0)
        waves[f"ph{k}"] = swing[k] * (rising - falling)
    return waves


def errors_of(waves, start=2 * PERIOD):
    return phases.spacing(phases.phase_edges(waves, start))


def test_even_phases_have_no_error():
    errors, period = errors_of(eight_phases())
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert np.max(np.abs(errors)) < 0.5e-12


def test_one_late_phase_known_answer():
    offsets = np.zeros(8)
    offsets[3] = 10e-12
    errors, period = errors_of(eight_phases(offsets))
    # interval 2 to 3 grows by 10 ps, interval 3 to 4 shrinks by 10 ps
    assert errors[2] == pytest.approx(10e-12, abs=0.5e-12)
    assert errors[3] == pytest.approx(-10e-12, abs=0.5e-12)
    assert 100 * np.max(np.abs(errors)) / period == pytest.approx(100 * 10e-12 / PERIOD, rel=0.05)


def test_largest_error_in_either_order():
    early = np.zeros(8)
    early[2] = -20e-12
    early[6] = 8e-12
    late = np.zeros(8)
    late[2] = 8e-12
    late[6] = -20e-12
    for offsets in (early, late):
        errors, period = errors_of(eight_phases(offsets))
        assert np.max(np.abs(errors)) == pytest.approx(20e-12, abs=0.5e-12)


def test_swapped_phases_fail():
    offsets = np.zeros(8)
    offsets[1] = 2 * PERIOD / 8 + 5e-12
    with pytest.raises(MeasurementError):
        errors_of(eight_phases(offsets))


def test_small_swing_fails():
    swing = np.full(8, 1.8)
    swing[5] = 1.2
    with pytest.raises(MeasurementError):
        errors_of(eight_phases(swing=swing))


def test_too_few_cycles_fail():
    with pytest.raises(MeasurementError):
        errors_of(eight_phases(cycles=4))


def test_file_known_answer_and_bad_files(tmp_path):
    offsets = np.zeros(8)
    offsets[7] = -13e-12
    waves = eight_phases(offsets)
    columns = []
    for name in phases.NAMES:
        columns += [waves["time"], waves[name]]
    good = tmp_path / "phases_wave.txt"
    np.savetxt(good, np.column_stack(columns))
    error_pct, frequency = phases.spacing_error_pct(good, 2 * PERIOD)
    assert error_pct == pytest.approx(100 * 13e-12 / PERIOD, rel=0.05)
    assert frequency == pytest.approx(775e6, rel=1e-4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0 0 0\nx y\n")
    with pytest.raises(MeasurementError):
        phases.spacing_error_pct(garbled, 0.0)
    with pytest.raises(MeasurementError):
        phases.spacing_error_pct(tmp_path / "absent.txt", 0.0)


def test_window_start_known_answer_and_bad_files(tmp_path):
    good = tmp_path / "phases_window.txt"
    good.write_text("2.43692E-08\n")
    assert phases.window_start(good) == pytest.approx(24.3692e-9, rel=1e-9)
    for text in ("", "window\n", "2.4e-08 2.5e-08\n", "2.4e-08\n2.5e-08\n", "0\n", "-3e-09\n",
                 "nan\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(MeasurementError):
            phases.window_start(bad)
    with pytest.raises(MeasurementError):
        phases.window_start(tmp_path / "absent.txt")


def test_frequency_check_either_side():
    phases.check_frequency(775e6 * 1.004, 775e6, 0.005)
    phases.check_frequency(775e6 * 0.996, 775e6, 0.005)
    for frequency in (775e6 * 1.006, 775e6 * 0.994, 2 * 775e6, 775e6 / 2, float("nan")):
        with pytest.raises(MeasurementError):
            phases.check_frequency(frequency, 775e6, 0.005)


# the deck's own band search

DECK = Path(__file__).resolve().parents[1] / "benches" / "phases.sp"


def deck_value(name):
    """Right-hand side of the deck's `let name = ...` line, evaluated with supply = 1."""
    found = re.findall(rf"^let {name} = (.+)$", DECK.read_text(), re.MULTILINE)
    assert len(found) == 1, f"{name} is set {len(found)} times in the deck"
    return float(eval(found[0], {"supply": 1.0}))


def test_deck_search_follows_the_rules():
    assert deck_value("cycles") == rules.SEARCH_CYCLES
    assert deck_value("fast_above") == rules.too_fast_above()
    assert rules.SEARCH_LEVEL == "v_mid"
    assert deck_value("v_lo") == pytest.approx(rules.V_LO)
    assert deck_value("v_mid") == pytest.approx(rules.V_MID)
    assert deck_value("v_hi") == pytest.approx(rules.V_HI)
    assert deck_value("ratio") == 15.5
    assert deck_value("reference") == 50e6
    assert deck_value("target") == deck_value("ratio") * deck_value("reference")


def test_deck_threshold_matches_the_rules_count():
    # the deck's threshold in Hz against the rules' count, just either side of it
    ratio, reference = deck_value("ratio"), deck_value("reference")
    threshold = (deck_value("fast_above") + 1) * ratio * reference / deck_value("cycles")
    for frequency, fast in ((threshold * 1.0001, True), (threshold * 0.9999, False)):
        count = rules.search_count(frequency / ratio, reference)
        assert rules.too_fast(count) is fast


def test_deck_loads_the_ring_through_the_pll_level():
    text = DECK.read_text()
    assert ".include circuits/pll.spice" in text
    instances = [line for line in text.splitlines() if line[:1].upper() == "X"]
    assert len(instances) == 1 and instances[0].split()[0].lower() == "xpll"
    assert "sky130_fd_pr" not in text
