import importlib.util
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_script", ROOT / "benches" / "loop.py")
loop_script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_script)


def rows(path):
    return [line for line in path.read_text().splitlines() if line.startswith("| ") and "---" not in line][1:]


def test_record_keeps_one_row_a_corner_ratio_and_length(tmp_path):
    table = tmp_path / "runs.md"
    options = SimpleNamespace(full_us=3.0, ratio=15.5)
    tt = SimpleNamespace(name="tt")
    loop_script.record(table, tt, options, {"locked": 1, "worst_error_ps": 40.0}, "abc")
    loop_script.record(table, SimpleNamespace(name="ss"), options, {"locked": 0}, "abc")
    loop_script.record(table, tt, options, {"locked": 1, "worst_error_ps": 35.5}, "def")
    found = rows(table)
    assert len(found) == 2
    tt_row = [row for row in found if row.startswith("| tt ")][0]
    assert "35.5" in tt_row and tt_row.endswith("| def |")
    # a shorter run at the same corner is a row of its own
    loop_script.record(table, tt, SimpleNamespace(full_us=None, ratio=15.5), {"locked": 1}, "ghi")
    assert len(rows(table)) == 3
