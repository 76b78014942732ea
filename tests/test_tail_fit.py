import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("tail_fit", ROOT / "studies" / "lock" / "tail_fit.py")
tail_fit = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tail_fit)


def write_run(path, static_ps):
    # a 2 ns step that undershoots to -300 ps at 0.5 us, then a 0.5 us tail toward static_ps
    times = np.arange(0.1, 3.0, 0.02)
    errors = np.where(times < 0.5, 2000 - 4600 * times,
                      static_ps + (-300 - static_ps) * np.exp(-(times - 0.5) / 0.5))
    lines = ["# reference edge (ns), phase error (ps), divider minus reference"]
    lines += [f"{t * 1e3:.3f} {e:.3f}" for t, e in zip(times, errors)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("static_ps", [15.0, -12.0])
def test_static_error_known_answer_either_sign(tmp_path, capsys, static_ps):
    table = tmp_path / "phase_errors.txt"
    write_run(table, static_ps)
    tail_fit.main([str(table)])
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    for line in lines:
        value = float(line.split("static ")[1].split(" ps")[0])
        assert value == pytest.approx(static_ps, abs=0.1)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        tail_fit.main([str(tmp_path / "absent.txt")])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("118.2 not-a-number\n")
    with pytest.raises(SystemExit):
        tail_fit.main([str(garbled)])
    with pytest.raises(SystemExit):
        tail_fit.main([])
