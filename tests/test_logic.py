"""Result parsing of the logic bench, the loop stand-in and the synchroniser sampling of the cocotb bench."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path += [str(ROOT / "benches"), str(ROOT / "tests" / "cocotb")]

import bench  # noqa: E402
import logic  # noqa: E402
import loop_model  # noqa: E402


# cocotb results

def test_results_count_failures_errors_and_skips():
    names, failed = logic.parse_results(CASES / "logic_results_good.xml")
    assert len(names) == 5
    assert failed == ["unreachable_target/reason=above", "standby_mid_window", "registers"]


@pytest.mark.parametrize("name", ["logic_results_garbled.xml", "logic_results_empty.xml", "logic_results_missing.xml"])
def test_results_that_cannot_be_read_fail(name):
    with pytest.raises(logic.BenchError):
        logic.parse_results(CASES / name)


def test_results_case_without_name_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase classname="x"/></testsuite></testsuites>')
    with pytest.raises(logic.BenchError):
        logic.parse_results(path)


# reset test output

@pytest.mark.parametrize("text, passed", [
    ("reset test: pass\n", 1),
    ("reset test: unknown output at 20 ns: x\nreset test: fail, 1 unknown of 500 checks\n", 0),
    ("reset test: pass\nreset test: fail, 1 unknown of 500 checks\n", 0),
    ("", 0),
    ("reset test: passed\n", 0),
])
def test_reset_log(text, passed):
    assert logic.parse_reset_log(text) == passed


# loop stand-in

@pytest.mark.parametrize("n_code, n", [(0, 8.0), (1, 8.5), (5, 10.5), (6, 11.0), (14, 15.0), (15, 15.5)])
def test_ratio(n_code, n):
    assert loop_model.ratio(n_code) == n


@pytest.mark.parametrize("corner, vdd", [("tt", 1.8), ("ss", 1.71), ("ff", 1.89)])
def test_band_cases_carry_their_supply(corner, vdd):
    bands, found = loop_model.load_bands(corner)
    assert found == pytest.approx(vdd, abs=1e-3)
    assert bands[0][1][0] > bands[7][1][0]


def run(model, controls, cycles):
    edges = 0
    for cycle in range(cycles):
        edges += sum(rising for _, rising in model.step(controls, cycle * loop_model.PERIOD_PS))
    return edges


def test_open_loop_divider_rate():
    model = loop_model.LoopModel("tt")
    controls = loop_model.Controls(bias_en=1, ring_en=1, band=3, n_code=6, preset=1, iso=0, cp_en=0, div_run=1)
    run(model, controls, 1000)
    expected = model.settled_hz(3, 0.30 * model.vdd) / 11.0 * 500 / loop_model.REFERENCE_HZ
    assert run(model, controls, 500) == pytest.approx(expected, abs=1.5)


def test_first_edge_after_release_follows_the_next_reference_edge():
    model = loop_model.LoopModel("tt")
    held = loop_model.Controls(bias_en=1, ring_en=1, band=3, n_code=15, preset=2, iso=0, cp_en=0, div_run=0)
    run(model, held, 600)
    released = loop_model.Controls(bias_en=1, ring_en=1, band=3, n_code=15, preset=0, iso=0, cp_en=1, div_run=1)
    first = model.step(released, 600 * loop_model.PERIOD_PS)
    assert first == [] or all(not rising for _, rising in first)
    second = model.step(released, 601 * loop_model.PERIOD_PS)
    vco_ps = 1e12 / model.vco_hz(released)
    rising = [offset for offset, up in second if up]
    assert rising and 0 < rising[0] <= vco_ps


# missing tools

def test_bench_without_icarus_exits_non_zero(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([]) == 1
    assert "failures =" not in capsys.readouterr().out


# synchroniser sampling

@pytest.mark.parametrize("count, code", [(0, 0), (1, 1), (2, 3), (3, 2), (31, 16), (32, 0)])
def test_gray(count, code):
    assert bench.gray(count) == code


@pytest.mark.parametrize("edges, low", [([60_000, 80_000, 99_970], 2), ([40_000, 60_000, 80_000, 100_030], 3)])
def test_sample_in_the_aperture_is_old_or_new(edges, low):
    harness = bench.Bench(None, "tt")
    harness.model.divider_edges = edges
    samples = {harness.resolve_sample(100_000) for _ in range(40)}
    assert samples == {bench.gray(low), bench.gray(low + 1)}


def test_sample_outside_the_aperture_is_left_alone():
    harness = bench.Bench(None, "tt")
    harness.model.divider_edges = [60_000, 80_000, 99_900]
    assert harness.resolve_sample(100_000) is None
