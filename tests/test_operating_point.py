import importlib.util
from pathlib import Path

import pytest

from lockhalfstep.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location(
    "start_from_zero", ROOT / "studies" / "operating_point" / "start_from_zero.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

# the study puts its own folder on the path
import command_benches  # noqa: E402
import operating_points as points  # noqa: E402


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



def test_start_before_an_operating_point_alone():
    deck = "\n".join([".control", "op", "print i(vr)", ".endc"])
    assert study.started_from_zero(deck).splitlines()[1:4] == study.START + ["op"]


# .ic nodes held by sources

def test_ic_nodes_become_hold_sources():
    deck = "* t\nv1 a 0 1\n.ic v(vctrl)=0.83 v(xpll.cp)=8.3e-1\n.end\n"
    lines = points.held(deck).splitlines()
    assert lines == ["* t", "v1 a 0 1", "vzeroic0 vctrl 0 0.83", "vzeroic1 xpll.cp 0 8.3e-1", ".end"]


def test_deck_without_ic_is_left_as_it_is():
    deck = "* t\nv1 a 0 1\n.end\n"
    assert points.held(deck) == deck


@pytest.mark.parametrize("line", [".ic v(a)=x", ".ic v(a) = 1", ".ic i(a)=1"])
def test_unreadable_ic_entry_fails(line):
    with pytest.raises(MeasurementError):
        points.held(f"* t\n{line}\n.end\n")


def test_ic_with_continuation_fails():
    with pytest.raises(MeasurementError):
        points.held("* t\n.ic v(a)=1\n+ v(b)=2\n.end\n")


# operating point decks

SESSION_DECK = "* loop\nv1 a 0 1\n.ic v(vctrl)=0.8\n.option method=trap\n.end\n"


def test_plain_operating_point_deck_keeps_ic_and_gets_one_short_transient():
    lines = points.operating_point_deck(SESSION_DECK).splitlines()
    assert lines == ["* loop", "v1 a 0 1", ".ic v(vctrl)=0.8", ".option method=trap",
                     ".control", "tran 1p 2p", ".endc", ".end"]


def test_operating_point_deck_from_zero_holds_ic_and_replaces_the_control_block():
    deck = SESSION_DECK.replace(".end\n", ".control\ntran 20n 100u\nwrdata x v(a)\n.endc\n.end\n")
    lines = points.operating_point_deck(deck, from_zero=True).splitlines()
    assert lines == ["* loop", "v1 a 0 1", "vzeroic0 vctrl 0 0.8", ".option method=trap",
                     ".control"] + points.START + ["tran 1p 2p", ".endc", ".end"]


BATCH_DECK = "\n".join(["* ring", "v1 a 0 1", ".control", "set wr_singlescale", "alterparam code=1",
                        "reset", "tran 20p 85n 0 20p", "wrdata x_0.txt v(ph0)", "destroy all",
                        "alterparam code=2", "reset", "tran 20p 85n 0 20p", "rusage all", ".endc",
                        ".end", ""])


def test_each_analysis_keeps_the_setup_before_it():
    first = points.operating_point_deck(BATCH_DECK, 0).splitlines()
    assert first == ["* ring", "v1 a 0 1", ".control", "alterparam code=1", "reset", "tran 1p 2p",
                     ".endc", ".end"]
    second = points.operating_point_deck(BATCH_DECK, 1, options=points.SOURCE_STEPPING).splitlines()
    assert second == ["* ring", "v1 a 0 1", ".control", "alterparam code=1", "reset",
                      "alterparam code=2", "reset"] + points.SOURCE_STEPPING + ["tran 1p 2p",
                                                                               ".endc", ".end"]
    with pytest.raises(MeasurementError):
        points.operating_point_deck(BATCH_DECK, 2)


def test_nodeset_of_every_node_but_branches():
    solution = {"vctrl": 0.83, "xpll.cp": -0.0125, "vdd#branch": -1e-4, "vzeroic0#branch": 1e-6}
    lines = points.operating_point_deck(SESSION_DECK, nodeset=points.nodes_of(solution)).splitlines()
    assert lines[4:6] == [".nodeset v(vctrl)=0.83", ".nodeset v(xpll.cp)=-0.0125"]
    assert lines[6:] == [".control", "tran 1p 2p", ".endc", ".end"]
    with pytest.raises(MeasurementError):
        points.operating_point_deck(SESSION_DECK, nodeset={})


@pytest.mark.parametrize("deck", ["* t\nv1 a 0 1\n", "* t\n.control\ntran 1n 2n\n.end\n"])
def test_operating_point_deck_without_end_or_with_open_control_fails(deck):
    with pytest.raises(MeasurementError):
        points.operating_point_deck(deck)


# initial transient solutions

def table(rows):
    lines = ["", "Initial Transient Solution", "--------------------------", "",
             "Node                                   Voltage",
             "----                                   -------"]
    return "\n".join(lines + [f"{name:<38} {value}" for name, value in rows] + ["", ""])


def test_every_table_is_read_in_order():
    text = ("Circuit: * t\n" + table([("vdd", "1.89"), ("xbias.enb", "5.92588e-09"),
                                      ("vdd#branch", "-0.000123")])
            + "No. of Data Rows : 40\n" + table([("vdd", "1.89"), ("xbias.enb", "1.2")]))
    first, second = points.initial_solutions(text)
    assert first == {"vdd": 1.89, "xbias.enb": 5.92588e-09, "vdd#branch": -0.000123}
    assert second == {"vdd": 1.89, "xbias.enb": 1.2}


@pytest.mark.parametrize("text", [
    "Circuit: * t\nNo. of Data Rows : 40\n",
    table([("vdd", "1.8e")]),
    table([("vdd", "1.8"), ("vdd", "1.8")]),
    table([("vdd", "1.8 V")]),
    table([("vdd", "nan")]),
    table([]),
    table([("vdd", "1.8")]).replace("Node ", "Name "),
])
def test_missing_or_garbled_table_fails(text):
    with pytest.raises(MeasurementError):
        points.initial_solutions(text)


def test_printed_values_and_the_path_to_each_operating_point():
    text = ("i(vr_0) = -1.47561e-04\nmag(i(vc1_1)) = 5.08895e-05\nNo. of Data Rows : 1\n"
            "Note: Starting dynamic gmin stepping\nNote: Starting dynamic gmin stepping\n")
    assert points.printed_values(text) == {"i(vr_0)": -1.47561e-04, "mag(i(vc1_1))": 5.08895e-05}
    assert points.gmin_steps(text) == 2
    assert not points.started_cleanly(text)
    stepped = "Note: Starting source stepping\nNote: Source stepping completed\n"
    assert points.source_stepped(stepped)
    assert not points.source_stepped(stepped + "Note: Starting dynamic gmin stepping\n")
    assert not points.source_stepped("Note: Starting source stepping\n")
    assert points.started_cleanly("Note: Transient op started\nNote: Transient op finished successfully\n")
    assert not points.started_cleanly("Note: Transient op started\n")


# node by node

PLAIN = {"vdd": 1.89, "ibn": 0.701, "n0p": 0.002, "vdd#branch": -1.0e-4, "vdd_bias#branch": -2.0e-5}


def test_comparison_gives_the_largest_difference_with_its_sign():
    zero = dict(PLAIN, ibn=0.703, n0p=0.0015, **{"vdd#branch": -1.5e-4, "vzeroic0#branch": 3.0})
    result = points.compare_solutions(PLAIN, zero)
    assert result["nodes"] == 3
    assert result["over_limit"] == 1
    assert result["node"] == "ibn"
    assert result["difference_v"] == pytest.approx(2e-3)
    assert (result["plain_v"], result["zero_v"]) == (0.701, 0.703)
    assert result["branch"] == "vdd#branch"
    assert result["difference_a"] == pytest.approx(-5e-5)


@pytest.mark.parametrize("first, second, worst", [(2e-3, 5e-3, "n0p"), (5e-3, 2e-3, "ibn")])
def test_comparison_picks_the_worst_node_in_either_order(first, second, worst):
    zero = dict(PLAIN, ibn=PLAIN["ibn"] - first, n0p=PLAIN["n0p"] + second)
    result = points.compare_solutions(PLAIN, zero)
    assert result["node"] == worst
    assert result["over_limit"] == 2
    assert abs(result["difference_v"]) == pytest.approx(max(first, second))


def test_comparison_of_different_nodes_fails():
    zero = dict(PLAIN)
    del zero["n0p"]
    with pytest.raises(MeasurementError):
        points.compare_solutions(PLAIN, zero)
    with pytest.raises(MeasurementError):
        points.compare_solutions({"vdd#branch": 1.0}, {"vdd#branch": 1.0})


# the command benches' runs

def test_decks_of_a_run_must_be_the_benches_own(tmp_path):
    for name in command_benches.DECKS["model"]:
        (tmp_path / f"{name}.sp").write_text(f"* {name}\n")
    assert list(command_benches.bench_decks("model", tmp_path)) == list(command_benches.DECKS["model"])
    (tmp_path / "extra.sp").write_text("* extra\n")
    with pytest.raises(MeasurementError):
        command_benches.bench_decks("model", tmp_path)
    (tmp_path / "extra.sp").unlink()
    (tmp_path / "wake.sp").unlink()
    with pytest.raises(MeasurementError):
        command_benches.bench_decks("model", tmp_path)


def test_figures_pair_without_cpu_counts(tmp_path):
    (tmp_path / "command.log").write_text("passives: 0.01 CPU minutes\nbandwidth_mhz = 2.6479\n"
                                          "cpu_minutes = 4.5\nband = 2\n")
    rows = command_benches.figure_rows(tmp_path, {"bandwidth_mhz": 2.65, "band": 3, "cpu_minutes": 6})
    assert rows == [("bandwidth_mhz", 2.6479, 2.65), ("band", 2.0, 3.0)]
    with pytest.raises(MeasurementError):
        command_benches.figure_rows(tmp_path, {"bandwidth_mhz": 2.65})
    (tmp_path / "command.log").write_text("cpu_minutes = 4.5\n")
    with pytest.raises(MeasurementError):
        command_benches.figure_rows(tmp_path, {})


def test_corner_supply_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.temp -40\n.param vdd=1.89\n")
    assert command_benches.corner_vdd(header) == 1.89
    header.write_text("* ff\n.temp -40\n")
    with pytest.raises(MeasurementError):
        command_benches.corner_vdd(header)


def test_whole_deck_gets_its_nodeset_before_the_control_block():
    deck = "* ring\nv1 a 0 1\n.control\ntran 1n 2n\n.endc\n.end\n"
    lines = points.with_nodeset(deck, {"xring.vring": 0.35, "n0p": -0.1}).splitlines()
    assert lines == ["* ring", "v1 a 0 1", ".nodeset v(xring.vring)=0.35", ".nodeset v(n0p)=-0.1",
                     ".control", "tran 1n 2n", ".endc", ".end"]
    lines = points.with_nodeset(SESSION_DECK, {"vctrl": 0.8}).splitlines()
    assert lines[-2:] == [".nodeset v(vctrl)=0.8", ".end"]
    with pytest.raises(MeasurementError):
        points.with_nodeset("* t\nv1 a 0 1\n", {"a": 1.0})


def test_deck_kinds_and_analyses():
    assert command_benches.analyses(BATCH_DECK) == 2
    assert command_benches.analyses(SESSION_DECK) == 0
    assert command_benches.has_ic(SESSION_DECK) and not command_benches.has_ic(BATCH_DECK)
    assert command_benches.has_control(BATCH_DECK) and not command_benches.has_control(SESSION_DECK)


def test_rerun_puts_the_product_calls_back(tmp_path):
    from lockhalfstep import loopbench, tworun
    from lockhalfstep import modelbench as model_bench

    run, session = loopbench.run_ngspice, loopbench.Session
    with command_benches.Rerun() as rerun:
        assert loopbench.run_ngspice == rerun.run and model_bench.run_ngspice == rerun.run
        assert issubclass(tworun.Session, session) and loopbench.Session is tworun.Session
    assert loopbench.run_ngspice is run and model_bench.run_ngspice is run
    assert loopbench.Session is session and tworun.Session is session


def test_decks_that_fell_back_on_gmin_stepping(tmp_path):
    (tmp_path / "short.log").write_text("Note: Starting dynamic gmin stepping\n")
    (tmp_path / "preset.log").write_text("Note: Transient op finished successfully\n")
    (tmp_path / "bands.sp").write_text("Note: Starting dynamic gmin stepping\n")
    assert command_benches.gmin_decks(tmp_path) == ["short"]
