import importlib.util
from pathlib import Path

import pytest

from lockhalfstep.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location(
    "start_from_zero", ROOT / "studies" / "operating_point" / "start_from_zero.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def test_start_before_the_first_analysis_and_after_every_reset():
    deck = "\n".join([".tran 10p 32n", ".control", "tran 10p 22n", "alterparam x=1", "reset",
                      "tran 10p 22n", ".endc", ".end"])
    lines = study.started_from_zero(deck).splitlines()
    assert lines[0] == ".tran 10p 32n"  # the dot card before .control is left alone
    assert lines[2:5] == study.START + ["tran 10p 22n"]
    reset = lines.index("reset")
    assert lines[reset + 1:reset + 4] == study.START + ["tran 10p 22n"]
    assert lines.count("optran 0 0 0 50n 20u 0") == 2


def test_a_loop_of_resets_gets_one_start_each():
    deck = "\n".join([".control", "foreach c 0 1", "reset", "run", "end", ".endc"])
    lines = study.started_from_zero(deck).splitlines()
    assert lines == [".control", "foreach c 0 1", "reset"] + study.START + ["run", "end", ".endc"]


def test_deck_without_control_fails():
    with pytest.raises(MeasurementError):
        study.started_from_zero(".tran 10p 32n\n.end\n")


def test_deck_without_analysis_fails():
    with pytest.raises(MeasurementError):
        study.started_from_zero(".control\nprint v(a)\n.endc\n")
