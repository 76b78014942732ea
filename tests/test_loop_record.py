import importlib.util
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_script", ROOT / "benches" / "loop.py")
loop_script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_script)


def rows(path):
    return [line for line in path.read_text().splitlines() if line.startswith("| ") and "---" not in line][1:]


def test_record_keeps_one_row_a_corner_ratio_length_and_circuits(tmp_path):
    table = tmp_path / "runs.md"
    options = SimpleNamespace(full_us=3.0, ratio=15.5)
    tt = SimpleNamespace(name="tt")
    loop_script.record(table, tt, options, {"locked": 1, "worst_error_ps": 40.0}, "abc", "c1")
    loop_script.record(table, SimpleNamespace(name="ss"), options, {"locked": 0}, "abc", "c1")
    loop_script.record(table, tt, options, {"locked": 1, "worst_error_ps": 35.5}, "def", "c1")
    found = rows(table)
    assert len(found) == 2
    tt_row = [row for row in found if row.startswith("| tt ")][0]
    assert "35.5" in tt_row and tt_row.endswith("| def | those of the latest run |")
    # a shorter run at the same corner is a row of its own
    loop_script.record(table, tt, SimpleNamespace(full_us=None, ratio=15.5), {"locked": 1}, "ghi", "c1")
    assert len(rows(table)) == 3


def test_rows_of_earlier_circuits_stay_marked(tmp_path):
    table = tmp_path / "runs.md"
    options = SimpleNamespace(full_us=3.0, ratio=15.5)
    tt = SimpleNamespace(name="tt")
    loop_script.record(table, tt, options, {"locked": 1, "worst_error_ps": 37.5}, "old", "c1")
    loop_script.record(table, tt, options, {"locked": 0, "worst_error_ps": 120.0}, "new", "c2")
    found = rows(table)
    assert len(found) == 2
    # the latest circuits come first, the earlier ones stay below them
    assert found[0].startswith("| tt | 15.5 | 3.0 us | c2 |")
    assert found[0].endswith("| new | those of the latest run |")
    assert found[1].startswith("| tt | 15.5 | 3.0 us | c1 |")
    assert found[1].endswith("| old | earlier circuits |")
    # a later run of the older circuits makes those the latest again
    loop_script.record(table, tt, options, {"locked": 1}, "again", "c1")
    found = rows(table)
    assert found[0].endswith("| again | those of the latest run |")
    assert found[1].endswith("| new | earlier circuits |")


def test_record_refuses_a_garbled_row(tmp_path):
    table = tmp_path / "runs.md"
    table.write_text("| tt | 15.5 | 3.0 us | c1 | 1 | 40 |\n")
    with pytest.raises(loop_script.BenchError):
        loop_script.record(table, SimpleNamespace(name="tt"), SimpleNamespace(full_us=3.0, ratio=15.5),
                           {"locked": 1}, "abc", "c1")


def git(folder, *arguments):
    subprocess.run(["git", *arguments], cwd=folder, check=True, capture_output=True,
                   env={"GIT_AUTHOR_NAME": "bench", "GIT_AUTHOR_EMAIL": "bench@localhost",
                        "GIT_COMMITTER_NAME": "bench", "GIT_COMMITTER_EMAIL": "bench@localhost",
                        "HOME": str(folder), "PATH": "/usr/bin:/bin"})
    if arguments[0] != "commit":
        return None
    return subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=folder, check=True,
                          capture_output=True, text=True).stdout.strip()


def test_circuits_commit_is_the_last_change_to_the_circuits(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "ring.spice").write_text("* ring\n")
    git(tmp_path, "add", "-A")
    first = git(tmp_path, "commit", "-qm", "ring")
    (tmp_path / "README.md").write_text("words\n")
    git(tmp_path, "add", "-A")
    docs = git(tmp_path, "commit", "-qm", "docs")
    assert loop_script.circuits_commit(tmp_path, docs) == first
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "cell.py").write_text("pass\n")
    git(tmp_path, "add", "-A")
    drawn = git(tmp_path, "commit", "-qm", "layout")
    assert loop_script.circuits_commit(tmp_path, drawn) == drawn
    assert loop_script.circuits_commit(tmp_path, docs) == first
    # a change outside the circuits leaves them those of the commit
    (tmp_path / "README.md").write_text("more words\n")
    assert loop_script.circuits_commit(tmp_path, drawn + "-dirty") == drawn
    (tmp_path / "layout" / "cell.py").write_text("pass  # moved\n")
    assert loop_script.circuits_commit(tmp_path, drawn + "-dirty") == "uncommitted"
    (tmp_path / "layout" / "cell.py").write_text("pass\n")
    (tmp_path / "circuits" / "pump.spice").write_text("* new\n")
    assert loop_script.circuits_commit(tmp_path, drawn + "-dirty") == "uncommitted"
    assert loop_script.circuits_commit(tmp_path, "0123456789ab") == "unknown"
    assert loop_script.circuits_commit(tmp_path / "missing", drawn) == "unknown"
