import numpy as np
import pytest

from lockhalfstep.measure import MeasurementError
from lockhalfstep.startorder import shares_pct, window_frequencies


def edge_train(en_s, early_hz, late_hz, switch_s, stop_s):
    """Edges from en_s at early_hz until switch_s after en, then at late_hz."""
    edges, t = [], en_s + 1e-9
    while t < en_s + stop_s:
        edges.append(t)
        t += 1 / (early_hz if t < en_s + switch_s else late_hz)
    return np.array(edges)


def test_window_frequencies_known_answer():
    edges = edge_train(6.41e-6, 790e6, 800e6, 100e-9, 820e-9)
    frequencies = window_frequencies(edges, 6.41e-6)
    assert frequencies[:2] == pytest.approx([790e6, 790e6], rel=1e-6)
    assert frequencies[2:] == pytest.approx([800e6] * 3, rel=1e-6)


def test_window_frequencies_are_taken_after_en_not_from_zero():
    edges = edge_train(6.41e-6, 790e6, 800e6, 100e-9, 820e-9)
    with pytest.raises(MeasurementError):
        window_frequencies(edges, 10e-9)


def test_shares_sign_and_size():
    # a ring 0.5 % slow early reads -0.5, one 0.5 % fast +0.5
    assert shares_pct([796e6, 804e6], 800e6) == pytest.approx([-0.5, 0.5])
    with pytest.raises(MeasurementError):
        shares_pct([796e6], 0.0)


def test_too_few_edges_fail():
    with pytest.raises(MeasurementError):
        window_frequencies(np.array([1e-9, 2e-9]), 0.0)
