import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies" / "ring_drift"))

import drift  # noqa: E402
from lockhalfstep.measure import MeasurementError  # noqa: E402


def square_waves(frequencies_hz, stop_s, step_s=5e-12):
    """Differential pair whose frequency steps through the given values at equal spans."""
    time = np.arange(0, stop_s, step_s)
    span = stop_s / len(frequencies_hz)
    rate = np.array(frequencies_hz)[np.minimum((time // span).astype(int), len(frequencies_hz) - 1)]
    phase = np.cumsum(rate) * step_s
    positive = np.sin(2 * np.pi * phase)
    return {"time": time, "n0p": positive, "n0n": -positive}


def test_frequencies_known_answer():
    waves = square_waves([770e6, 772e6], 200e-9)
    rows = drift.frequencies(waves, [10e-9, 150e-9], 20e-9)
    assert rows[0][1] == pytest.approx(770e6, rel=2e-3)
    assert rows[1][1] == pytest.approx(772e6, rel=2e-3)
    assert rows[1][1] > rows[0][1]


def test_frequencies_fail_without_edges():
    waves = square_waves([770e6], 60e-9)
    with pytest.raises(MeasurementError):
        drift.frequencies(waves, [100e-9], 20e-9)


def test_record_keeps_text_after_the_table(tmp_path):
    path = tmp_path / "results.md"
    drift.record(path, ("ss", "0", "1", "2980"), ["770.000", "772.000", "0.260", "2.00", "abc"])
    path.write_text(path.read_text() + "\n## Attempts\n\nFirst attempt.\n")
    drift.record(path, ("tt", "0", "0.8", "2980"), ["750.000", "750.100", "0.020", "2.00", "def"])
    text = path.read_text()
    assert text.index("| ss | 0 | 1 |") < text.index("| tt | 0 | 0.8 |") < text.index("## Attempts")
    assert text.endswith("First attempt.\n")
    drift.record(path, ("ss", "0", "1", "2980"), ["771.000", "771.100", "0.013", "2.00", "ghi"])
    text = path.read_text()
    assert "0.260" not in text and "0.013" in text and text.count("## Attempts") == 1


def test_record_refuses_a_garbled_row(tmp_path):
    path = tmp_path / "results.md"
    path.write_text("# Ring frequency after en\n\n| corner | band |\n|---|---|\n| ss | 0 |\n")
    with pytest.raises(ValueError):
        drift.record(path, ("tt", "0", "0.8", "2980"), ["1", "2", "3", "4", "5"])
