import json
import math
import os
import tomllib

import pytest

from lockhalfstep import crossings as study
from lockhalfstep.measure import MeasurementError

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "crossings")


def case(name):
    return os.path.join(CASES, name)


def load(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def make_run(base, bench, crossing, values, printed, revision="a24ce7b", exit_code=1):
    folder = os.path.join(base, f"{bench}.{crossing}.{revision}")
    logs = os.path.join(folder, "spec", bench, crossing)
    os.makedirs(logs)
    with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        handle.writelines(f"{row},{crossing},{value},MHz,configured\n" for row, value in values.items())
    with open(os.path.join(logs, "run.log"), "w") as handle:
        handle.writelines(f"{name} = {value}\n" for name, value in printed.items())
    record = {"bench": bench, "crossing": crossing, "command": f"signoff sim x {bench}", "commit": "0123456789ab",
              "ring_revision": revision, "changed": [], "source": "", "cpu_minutes": 1.5, "exit": exit_code}
    with open(os.path.join(folder, "study.json"), "w") as handle:
        json.dump(record, handle)
    return folder


# log and csv readers

def test_printed_figures_known_answer():
    figures = study.read_printed(case("run_good.log"))
    assert figures["m_ibp_end"] == pytest.approx(8.9234e-6, rel=1e-9)
    assert figures["ibp_ua"] == pytest.approx(8.9234)
    # a name printed twice keeps its last value, as signoff reads it
    assert figures["settle_us"] == pytest.approx(0.171187)
    assert "vdd" not in figures and "vring" not in figures


def test_printed_figures_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        study.read_printed(str(tmp_path / "run.log"))


def test_values_known_answer():
    values = study.read_values(case("values_good.csv"))
    assert values == {"range_low": pytest.approx(372.5), "range_high": pytest.approx(815.1)}


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_no_header.csv", "values_absent.csv"])
def test_values_bad_input_fails(name):
    with pytest.raises(MeasurementError):
        study.read_values(case(name))


def test_record_missing_key_fails(tmp_path):
    folder = make_run(str(tmp_path), "ring", "ss_cold", {"range_low": 372.5}, {"fmin_mhz": 372.5})
    path = os.path.join(folder, "study.json")
    with open(path) as handle:
        record = json.load(handle)
    del record["commit"]
    with open(path, "w") as handle:
        json.dump(record, handle)
    with pytest.raises(MeasurementError):
        study.read_record(folder)


# judging

def test_judge_both_sides():
    assert study.judge(399.0, maximum=400) == "met"
    assert study.judge(401.0, maximum=400) == "missed"
    assert study.judge(776.0, minimum=775) == "met"
    assert study.judge(774.0, minimum=775) == "missed"
    assert study.judge(0.0, maximum=0) == "met"
    assert study.judge(1.0, maximum=0) == "missed"
    assert study.judge(math.nan, maximum=400) == "missed"
    assert study.judge(None, minimum=775) == "missed"


# table

ROWS = [{"name": "range_low", "figure": "ring.fmin_mhz", "max": 400, "unit": "MHz"}]


def test_table_puts_each_run_in_its_own_column(tmp_path):
    make_run(str(tmp_path), "ring", "ss_cold", {"range_low": 372.5}, {"fmin_mhz": 372.5, "start_ns": 6.5})
    make_run(str(tmp_path), "ring", "ff_hot", {"range_low": 412.0}, {"fmin_mhz": 412.0, "start_ns": 3.25})
    folders = [os.path.join(tmp_path, name) for name in os.listdir(tmp_path)]
    groups = study.collect(folders)
    runs = groups[("ring", "a24ce7b", "")]
    for order in (["ss_cold", "ff_hot"], ["ff_hot", "ss_cold"]):
        lines = study.bench_table("ring", runs, order, ROWS)
        row = [cell.strip() for cell in lines[2].split("|")[1:-1]]
        start = [cell.strip() for cell in lines[3].split("|")[1:-1]]
        expected = {"ss_cold": ("372.5", "6.5"), "ff_hot": ("412 (missed)", "3.25")}
        assert row[0].startswith("range_low") and row[1] == "at most 400"
        assert row[2:] == [expected[name][0] for name in order]
        assert start[0] == "start_ns" and start[2:] == [expected[name][1] for name in order]


def test_table_marks_a_row_with_no_value(tmp_path):
    make_run(str(tmp_path), "ring", "ss_cold", {}, {"start_ns": 6.5})
    groups = study.collect([os.path.join(tmp_path, name) for name in os.listdir(tmp_path)])
    lines = study.bench_table("ring", groups[("ring", "a24ce7b", "")], ["ss_cold", "ff_hot"], ROWS)
    assert "no value (missed)" in lines[2] and "not run" in lines[2]


def test_collect_refuses_two_runs_of_one_point(tmp_path):
    make_run(str(tmp_path / "a"), "ring", "ss_cold", {"range_low": 372.5}, {})
    make_run(str(tmp_path / "b"), "ring", "ss_cold", {"range_low": 380.0}, {})
    folders = [os.path.join(tmp_path, part, name) for part in ("a", "b") for name in os.listdir(tmp_path / part)]
    with pytest.raises(MeasurementError):
        study.collect(folders)


def test_collect_refuses_no_runs():
    with pytest.raises(MeasurementError):
        study.collect([])


# the study configuration follows the sign-off configuration

def test_study_uses_the_signoff_cells_benches_and_rows():
    study_config = load("studies/crossings/crossings.toml")
    signoff = load("signoff/lockhalfstep.toml")
    locked = {row["name"]: row for row in load("signoff/lockhalfstep.limits.toml")["spec"]}
    assert study_config["cell"] == signoff["cell"]
    benches = {bench["name"]: bench for bench in signoff["bench"]}
    for bench in study_config["bench"]:
        for key in ("deck", "post", "command", "cell"):
            assert bench.get(key) == benches[bench["name"]].get(key), (bench["name"], key)
    for row in study_config["spec"]:
        for key in ("figure", "cell", "min", "max", "unit"):
            assert row.get(key) == locked[row["name"]].get(key), (row["name"], key)


def test_study_corners_are_the_range_ends():
    corners = {corner["name"]: corner for corner in load("studies/crossings/crossings.toml")["corner"]}
    expected = {
        "ss_cold": ("ss", 1.71, -40, "high"),
        "ff_hot": ("ff", 1.71, 125, "low"),
        "ss_passives_low": ("ss", 1.71, 125, "low"),
        "ff_passives_high": ("ff", 1.89, -40, "high"),
    }
    assert set(corners) == set(expected)
    for name, (process, vdd, temp, passives) in expected.items():
        corner = corners[name]
        assert (corner["process"], corner["vdd"], corner["temp"], corner["res"], corner["cap"]) == (
            process, vdd, temp, passives, passives)
