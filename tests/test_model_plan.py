import importlib.util
from pathlib import Path

import pytest

from lockhalfstep.spice import BenchError
from lockhalfstep import modelbench as bench

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def plan_rows():
    rows = []
    for doubled in range(16, 32):
        ratio = doubled / 2
        rows.append({"ratio": ratio, "band": 7 - (doubled - 16) // 3, "cal_fail": False,
                     "lock_v": 0.6 + 0.01 * doubled, "margin_vdd": 0.1 + 0.001 * doubled,
                     "missed": False})
    return rows


@pytest.mark.parametrize("ratio, name", [(8.0, "plan_n08p0"), (9.5, "plan_n09p5"),
                                         (10.0, "plan_n10p0"), (15.5, "plan_n15p5")])
def test_plan_names(ratio, name):
    assert bench.plan_name(ratio) == name


@pytest.mark.parametrize("ratio", [7.5, 16.0, 9.25])
def test_no_code_no_name(ratio):
    with pytest.raises(BenchError, match="no code"):
        bench.plan_name(ratio)


def test_every_code_reached():
    figures = bench.plan_figures(plan_rows())
    assert len(figures) == 16 * 5
    assert figures["plan_n08p0_band"] == 7
    assert figures["plan_n15p5_band"] == 2
    assert figures["plan_n15p5_lock_v"] == pytest.approx(0.91)
    assert figures["plan_n08p0_lock_v"] == pytest.approx(0.76)
    assert figures["plan_n12p5_margin_vdd"] == pytest.approx(0.125)
    assert figures["plan_n12p5_reached"] == 1
    assert figures["plan_n12p5_cal_fail"] == 0


def test_code_without_lock_point():
    rows = plan_rows()
    rows[0].update(lock_v=None, margin_vdd=None, missed=True, cal_fail=True)
    figures = bench.plan_figures(rows)
    assert figures["plan_n08p0_reached"] == 0
    assert figures["plan_n08p0_cal_fail"] == 1
    assert figures["plan_n08p0_band"] == 7
    assert "plan_n08p0_lock_v" not in figures
    assert "plan_n08p0_margin_vdd" not in figures
    assert figures["plan_n08p5_reached"] == 1
    assert all(isinstance(value, (int, float)) for value in figures.values())


def test_missing_or_repeated_code_fails():
    rows = plan_rows()
    with pytest.raises(BenchError, match="16 codes"):
        bench.plan_figures(rows[1:])
    rows[3] = dict(rows[4])
    with pytest.raises(BenchError, match="16 codes"):
        bench.plan_figures(rows)


def test_datasheet_reads_the_names_the_bench_prints():
    assert [datasheet.plan_prefix(ratio) for ratio in datasheet.CODES] == [
        bench.plan_name(doubled / 2) for doubled in range(16, 32)]
