import importlib.util
from pathlib import Path

import pytest

from lockhalfstep.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "short_run" / "good"
spec = importlib.util.spec_from_file_location("short_run_table", ROOT / "studies" / "short_run" / "table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


def test_output_error_against_n_times_the_reference():
    assert table.output_error_pct(775.5425, 15.5) == pytest.approx(0.07, abs=1e-9)
    assert table.output_error_pct(473.8125, 9.5) == pytest.approx(-0.25, abs=1e-9)
    with pytest.raises(MeasurementError):
        table.output_error_pct(775.0, 0)


def test_reads_a_run_folder():
    label, point, ratio, figures = table.run_point(f"ss_cold:15.5:{CASE}")
    assert (label, point, ratio) == ("ss_cold", "ss, -40 C, 1.71 V", 15.5)
    assert figures["error"] == pytest.approx(-0.02935, abs=1e-4)
    text = table.table([(label, point, ratio, figures)], "0123abc")
    assert "| ss, -40 C, 1.71 V | 15.5 | 0 | 1.0673 | -0.149 | 1.0695 | 774.7725 | -0.029 |" in text
    assert "studies/short_run/short_run.toml loop --corner ss_cold" in text


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasurementError):
        table.run_point(f"ss_cold:15.5:{tmp_path / 'absent'}")
    with pytest.raises(MeasurementError):
        table.run_point(f"nokit:15.5:{CASE}")
    with pytest.raises(MeasurementError):
        table.run_point(f"ss_cold:fifteen:{CASE}")
    (tmp_path / "header.spice").write_text((CASE / "header.spice").read_text())
    log = (CASE / "command.log").read_text()
    (tmp_path / "command.log").write_text(log.replace("short_output_mhz = 774.7725", "short_output_mhz = ?"))
    with pytest.raises(MeasurementError):
        table.run_point(f"ss_cold:15.5:{tmp_path}")
    (tmp_path / "command.log").write_text(log)
    (tmp_path / "header.spice").write_text("* no corner here\n")
    with pytest.raises(MeasurementError):
        table.run_point(f"ss_cold:15.5:{tmp_path}")
