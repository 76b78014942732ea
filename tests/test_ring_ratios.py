import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("ratios", ROOT / "studies" / "ring_layout" / "ratios.py")
ratios = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ratios)

LINES = ("ring tt: t_first=2.05e-08..2.69e-08, fmax_mhz=1301.4, fmin_mhz=294.84\n"
         "ring ss_cold: t_first=2.07e-08..2.98e-08, fmax_mhz=854.24, fmin_mhz=174.12\n")


def test_parse_known_answer():
    assert ratios.parse(LINES, "ss_cold") == {"fmax_mhz": 854.24, "fmin_mhz": 174.12}
    # ss is not ss_cold
    with pytest.raises(ValueError):
        ratios.parse(LINES, "ss")


def test_parse_missing_figure_fails():
    with pytest.raises(ValueError):
        ratios.parse("ring tt: fmax_mhz=1301.4\n", "tt")


def test_parse_garbled_figure_fails():
    with pytest.raises(ValueError):
        ratios.parse("ring tt: fmax_mhz=nan, fmin_mhz=294.84\n", "tt")
    with pytest.raises(ValueError):
        ratios.parse("ring tt: fmax_mhz=-5, fmin_mhz=294.84\n", "tt")


def test_table_ratios_face_the_right_way():
    figures = {"extracted": {"fmax_mhz": 800.0, "fmin_mhz": 180.0},
               "estimated": {"fmax_mhz": 1000.0, "fmin_mhz": 200.0},
               "bare": {"fmax_mhz": 1600.0, "fmin_mhz": 360.0}}
    results = {form: {corner: figures[form] for corner in ratios.CORNERS} for form in figures}
    row = [line for line in ratios.table(results).splitlines() if line.startswith("| tt | 0")][0]
    assert row.endswith("| 0.800 | 0.500 |")
