import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from model import rules

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies" / "search"))
spec = importlib.util.spec_from_file_location("cross_temperature",
                                              ROOT / "studies" / "search" / "cross_temperature.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

VDD = 1.8


def linear_curves(scale):
    """Eight bands, code 0 fastest, each linear in vctrl: 600 MHz at 0.3 vdd for code 0."""
    volts = np.linspace(0.25 * VDD, 0.70 * VDD, 10)
    curves = {}
    for code in range(8):
        base = 600e6 / (1 + 0.1 * code) * scale
        curves[code] = np.column_stack([volts, base * (1 + 1.2 * (volts - 0.3 * VDD))])
    return curves


def test_lock_at_known_answer():
    curves = linear_curves(1.0)
    # code 0 runs at 600 MHz x (1 + 1.2 (v - 0.54)); 12 x 50 MHz is at v = 0.54 V exactly
    assert study.lock_at(curves, VDD, 0, 12) == pytest.approx(0.3 * VDD, abs=1e-3)
    # the same band 5 % slower needs more voltage: (600 / 570 - 1) / 1.2 above 0.54 V
    slow = linear_curves(0.95)
    assert study.lock_at(slow, VDD, 0, 12) == pytest.approx(0.54 + (600 / 570 - 1) / 1.2, abs=1e-3)
    # out of the window above v_hi is missed
    assert study.lock_at(curves, VDD, 7, 15.5) is None


def test_crossed_keeps_the_searched_band_and_reads_the_other_curve():
    cold, hot = (VDD, linear_curves(1.0)), (VDD, linear_curves(0.95))
    same = study.crossed(cold, cold)
    moved = study.crossed(cold, hot)
    for (ratio, band, lock, _), (ratio2, band2, lock2, _) in zip(same, moved):
        assert (ratio, band) == (ratio2, band2)
        if lock is not None and lock2 is not None:
            # a slower ring at the other temperature locks higher, never lower
            assert lock2 > lock
    margins = [m for _, _, _, m in moved if m is not None]
    assert all(0 <= m <= (rules.V_HI - rules.V_LO) / 2 for m in margins)
