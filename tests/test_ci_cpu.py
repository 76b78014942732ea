import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ci_cpu_table", ROOT / "studies" / "ci_cpu" / "table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

LOOP_TT = "/tmp/ci/main/build/release/lockhalfstep/spec/loop/tt"
LOOP_FF = "/tmp/ci/main/build/release/lockhalfstep/spec/loop/ff"
FAULT = "/tmp/ci/main/build/release/lockhalfstep/faults/model_short_resistor/tt"


def test_minutes_summed_by_run_and_bench():
    record = {"1:10": ["ngspice", LOOP_TT, 600.0], "2:11": ["ngspice", LOOP_TT, 60.0],
              "3:12": ["ngspice", LOOP_FF, 1200.0], "4:13": ["ngspice", FAULT, 30.0]}
    benches = table.by_bench(record)
    assert sorted(benches[("lockhalfstep", "loop")]) == [("ff", 20.0), ("tt", 11.0)]
    assert benches[("lockhalfstep", "model_short_resistor (fault)")] == [("tt", 0.5)]


@pytest.mark.parametrize("order", [(LOOP_TT, LOOP_FF), (LOOP_FF, LOOP_TT)])
def test_largest_run_either_order(order):
    record = {"1:1": ["ngspice", order[0], 300.0 if order[0] == LOOP_TT else 900.0],
              "2:2": ["ngspice", order[1], 300.0 if order[1] == LOOP_TT else 900.0]}
    text = table.table(table.by_bench(record))
    assert "| lockhalfstep | loop | 2 | 15.0 (ff) | 20.0 |" in text
    assert text.splitlines()[-1] == "| all | | | | 20.0 |"


@pytest.mark.parametrize("entry", [["ngspice", LOOP_TT], ["ngspice", LOOP_TT, "ten"], "ngspice"])
def test_garbled_record_fails(entry):
    with pytest.raises(table.TableError):
        table.by_bench({"1:1": entry})


def test_flow_work_folder_counts_as_the_flow_bench():
    record = {"1:1": ["openroad.bin", "/tmp/ci/main/build/flow", 120.0],
              "2:2": ["yosys.bin", "/tmp/ci/main/build/flow/objects", 60.0]}
    assert table.by_bench(record)[("lockhalfstep", "flow")] == [("flow", 3.0)]
