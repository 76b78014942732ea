import re
from pathlib import Path

import pytest

from model import rules


def counter(table):
    """count(code, level) from {(code, level): count}, failing on a count not listed."""
    def count(code, level):
        return table[(code, level)]
    return count


def ring_counts(target_code, at_low=None, at_high=None):
    """Bands faster than target_code are too fast at v_mid, the rest are not."""
    table = {}
    for code in range(rules.CODES):
        table[(code, "v_mid")] = 150 if code < target_code else 130
        table[(code, "v_lo")] = 100
        table[(code, "v_hi")] = 160
    if at_low is not None:
        table.update(at_low)
    if at_high is not None:
        table.update(at_high)
    return counter(table)


def test_threshold():
    assert rules.too_fast_above(0.15) == 111
    assert rules.too_fast(112, 0.15) and not rules.too_fast(111, 0.15)
    assert rules.too_fast_above(0.18) == 108
    assert rules.too_fast_above() == 141
    assert not rules.too_fast(141)
    assert rules.too_fast(142)
    assert rules.SEARCH_LEVEL == "v_mid"
    assert rules.too_fast_above(0.28) == 100
    assert rules.too_fast_above(0.0) == 128


def test_end_counts():
    assert rules.too_slow(127)
    assert not rules.too_slow(128)
    assert rules.below_band(129)
    assert not rules.below_band(128)


def test_search_finds_every_code():
    for target in range(rules.CODES):
        result = rules.search_band(ring_counts(target))
        assert result.band == target
        assert not result.cal_fail


def test_search_order():
    result = rules.search_band(ring_counts(5))
    assert [(code, level) for code, level, _ in result.counts] == [
        (3, "v_mid"), (5, "v_mid"), (4, "v_mid")]


def test_fourth_count_at_slowest_band():
    result = rules.search_band(ring_counts(7))
    assert result.band == 7 and not result.cal_fail
    assert result.counts[-1][:2] == (7, "v_lo")
    assert len(result.counts) == 4

    below = rules.search_band(ring_counts(7, at_low={(7, "v_lo"): 129}))
    assert below.cal_fail and below.reason == "below" and below.band == 7

    # fast at v_mid but still reachable below it: band 7 is kept
    kept = rules.search_band(ring_counts(7, at_low={(7, "v_lo"): 128}))
    assert kept.band == 7 and not kept.cal_fail


def test_fourth_count_at_fastest_band():
    result = rules.search_band(ring_counts(0))
    assert result.band == 0 and not result.cal_fail
    assert result.counts[-1][:2] == (0, "v_hi")

    above = rules.search_band(ring_counts(0, at_high={(0, "v_hi"): 127}))
    assert above.cal_fail and above.reason == "above"


def test_search_rejects_a_garbled_count():
    with pytest.raises(rules.RuleError):
        rules.search_band(lambda code, level: 110.5)
    with pytest.raises(rules.RuleError):
        rules.search_band(lambda code, level: None)


def test_search_count_from_frequency():
    # 775 MHz / 15.5 = 50 MHz, one divider cycle each reference cycle
    assert rules.search_count(50e6) == 128
    assert rules.search_count(43.5e6) == 111
    assert rules.search_count(43.75e6) == 112


def good_windows(detector, errors):
    for error in errors:
        detector.window(rules.LOCK_CYCLES + error)


def test_locks_after_four_good_windows():
    detector = rules.LockDetector()
    good_windows(detector, [0, 1, -1])
    assert not detector.locked
    good_windows(detector, [0])
    assert detector.locked and not detector.lost_lock


def test_slow_slip_never_locks():
    detector = rules.LockDetector()
    good_windows(detector, [-1] * 12)
    assert not detector.locked
    assert not detector.lost_lock


def test_sum_of_two_off_does_not_lock():
    detector = rules.LockDetector()
    good_windows(detector, [1, 1, 0, 0])
    assert not detector.locked
    good_windows(detector, [-1])
    assert detector.locked


def test_lost_lock_is_sticky():
    detector = rules.LockDetector()
    good_windows(detector, [0] * 4)
    detector.window(rules.LOCK_CYCLES - 2)
    assert detector.lost_lock and not detector.locked
    good_windows(detector, [0] * 4)
    assert detector.locked and detector.lost_lock
    detector.clear_lost_lock()
    assert not detector.lost_lock

    other = rules.LockDetector()
    other.window(rules.LOCK_CYCLES + 2)
    assert other.lost_lock


def test_open_loop_window_sets_no_lost_lock():
    detector = rules.LockDetector()
    detector.window(rules.LOCK_CYCLES + 40, closed_loop=False)
    assert not detector.lost_lock and not detector.locked


def test_wake_window():
    detector = rules.LockDetector()
    good_windows(detector, [0] * 4)
    detector.wake()
    assert detector.next_length == rules.WAKE_CYCLES
    detector.window(rules.WAKE_CYCLES + 1)
    assert detector.locked and not detector.lost_lock
    assert detector.next_length == rules.LOCK_CYCLES

    detector.wake()
    detector.window(rules.WAKE_CYCLES - 2)
    assert detector.lost_lock and not detector.locked


def test_wake_window_does_not_count_towards_lock():
    detector = rules.LockDetector()
    good_windows(detector, [0] * 3)
    detector.wake()
    detector.window(rules.WAKE_CYCLES)
    assert not detector.locked
    good_windows(detector, [0])
    assert detector.locked


def test_start_clears_history():
    detector = rules.LockDetector()
    good_windows(detector, [0] * 4)
    detector.start()
    assert not detector.locked
    good_windows(detector, [0] * 3)
    assert not detector.locked


def test_window_rejects_a_garbled_count():
    with pytest.raises(rules.RuleError):
        rules.LockDetector().window(-3)


def test_times():
    assert rules.lock_time_s() == pytest.approx(20.48e-6)
    assert rules.search_time_s() == pytest.approx(4 * (0.5e-6 + 2.56e-6))
    # 320 cycles of bias wait and 2 of load at 50 MHz
    assert rules.start_wait_s() == pytest.approx(6.44e-6)


def rtl_parameter(path, name):
    text = (Path(__file__).resolve().parents[1] / "rtl" / path).read_text()
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    assert len(found) == 1, (path, name)
    return int(found[0])


def test_rules_hold_the_logics_timing():
    assert rtl_parameter("startup_seq.sv", "BIAS_CYCLES") == rules.BIAS_WAIT_CYCLES
    assert rtl_parameter("band_search.sv", "COUNT_CYCLES") == rules.SEARCH_CYCLES
    assert rtl_parameter("band_search.sv", "SETTLE_CYCLES") * 20e-9 == pytest.approx(rules.SEARCH_SETTLE_S)


def test_slow_slip_after_lock_is_lost():
    detector = rules.LockDetector()
    good_windows(detector, [0, 0, 0, 0])
    assert detector.locked
    good_windows(detector, [-1, 0])
    assert detector.locked and not detector.lost_lock
    good_windows(detector, [-1])
    assert detector.lost_lock and not detector.locked


def test_gray_crossing_jitter_stays_locked():
    detector = rules.LockDetector()
    good_windows(detector, [1, -1] * 10)
    assert detector.locked and not detector.lost_lock


def test_calibrate_clears_locked():
    detector = rules.LockDetector()
    good_windows(detector, [0] * 4)
    detector.calibrate()
    assert not detector.locked and not detector.lost_lock


def test_search_at_another_level():
    levels = []

    def count(code, level):
        levels.append(level)
        return 150 if code < 2 else 130

    result = rules.search_band(count, margin=-0.09, level="v_mid")
    assert result.band == 2 and not result.cal_fail
    assert set(levels[:3]) == {"v_mid"}
    with pytest.raises(rules.RuleError):
        rules.too_fast_above(-0.6)
