import importlib.util
import shutil
from pathlib import Path

import pytest

from lockhalfstep.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_temperature" / "good"

spec = importlib.util.spec_from_file_location("model_temperature_table",
                                              ROOT / "studies" / "model_temperature" / "table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


def test_run_point_known_answer():
    point, figures = table.run_point(CASE)
    assert point == "ff, 125 C, 1.71 V, res low, cap low"
    assert figures["bandwidth_mhz"] == pytest.approx(2.29245)
    assert figures["relock_us"] == pytest.approx(1.16)
    text = table.table([(point, figures)], "0123abc")
    row = [line for line in text.splitlines() if line.startswith("| ff")][0].split(" | ")
    # band, lock, Kvco, Icp, R, bandwidth, peaking in their columns
    assert row[1:8] == ["1", "0.776", "544", "40.9", "7.39", "2.29", "1.21"]


def test_run_point_missing_figure_fails(tmp_path):
    shutil.copy(CASE / "header.spice", tmp_path / "header.spice")
    lines = (CASE / "command.log").read_text().splitlines()
    (tmp_path / "command.log").write_text("\n".join(l for l in lines if not l.startswith("peaking_db")))
    with pytest.raises(MeasurementError):
        table.run_point(tmp_path)


def test_run_point_garbled_header_fails(tmp_path):
    shutil.copy(CASE / "command.log", tmp_path / "command.log")
    text = (CASE / "header.spice").read_text().replace(".temp", "* temp")
    (tmp_path / "header.spice").write_text(text)
    with pytest.raises(MeasurementError):
        table.run_point(tmp_path)


def test_run_point_missing_folder_fails(tmp_path):
    with pytest.raises(MeasurementError):
        table.run_point(tmp_path / "absent")


def test_drawn_cells_named_from_the_runs(tmp_path):
    assert table.drawn_words({"ring", "halfstep"}) == "the extracted 1/1.5 cell and ring and the other blocks schematic"
    assert table.drawn_words(set()) == "every block schematic"
    out = tmp_path / "table.md"
    with pytest.raises(MeasurementError):
        # a run folder without the netlist that names the drawn cells
        table.main(["table.py", str(out), "0123abc", str(tmp_path)])
