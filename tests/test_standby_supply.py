from pathlib import Path

import numpy as np
import pytest

from lockhalfstep import blocks, modelbench as bench
from lockhalfstep.loopcommon import ROOT, Corner
from lockhalfstep.spice import BenchError

PLL = """* a small pll level
.subckt pll vdd vss ref bias_en
+ cp_en div
xbias vdd vss bias_en ibp ibn bias
xcp vdd vss up upb dn dnb cp_en ibp cp chargepump
XMD1P vdd tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.84 l=0.15 ad=1.4 as=1.4 pd=10.3 ps=10.3
XMD1N vss tap1 vss vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7 as=0.7 pd=5.42 ps=5.42
xbuf4 vdd vss n0n ph4 tap4 ring_en phasebuf_held
xbuf0 vdd vss n0p ph0 tap0 phasebuf
xload vdd vss div divload
Cw_div div vss 2f $ est. wire
.ends pll
"""


# the pll level split by supply

def test_split_known_answer():
    text, groups = blocks.split_supplies(PLL)
    assert groups == ["bias", "pump", "loads", "buffers", "divload"]
    lines = text.splitlines()
    assert lines[0] == "* a small pll level"
    assert lines[1] == ".subckt pll vdd vss ref bias_en cp_en div"
    assert "xbias vdd_bias vss bias_en ibp ibn bias" in lines
    assert ("XMD1P vdd_loads tap1 vdd_loads vdd_loads sky130_fd_pr__pfet_01v8 w=4.84 l=0.15 ad=1.4 as=1.4 "
            "pd=10.3 ps=10.3") in lines
    assert "XMD1N vss tap1 vss vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7 as=0.7 pd=5.42 ps=5.42" in lines
    assert "xbuf4 vdd_buffers vss n0n ph4 tap4 ring_en phasebuf_held" in lines
    assert "Cw_div div vss 2f $ est. wire" in lines
    assert lines[-3:-1] == ["vsupply_buffers vdd vdd_buffers 0", "vsupply_divload vdd vdd_divload 0"]
    assert lines[-1] == ".ends pll"
    # vdd is left only on the sources
    assert all(" vdd " not in f"{line} " for line in lines[2:] if not line.startswith("vsupply_"))


def test_split_keeps_the_rest_of_the_netlist():
    extra = "* load\n.subckt divload vdd vss in\nXM1 vss in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends divload\n"
    text, _ = blocks.split_supplies(extra + PLL + "* end\n")
    assert text.startswith(extra)
    assert text.splitlines()[-1] == "* end"


def test_split_of_the_pll_netlist():
    text, groups = blocks.split_supplies((ROOT / "circuits" / "pll.spice").read_text())
    assert {"bias", "pfd", "pump", "filter", "ring", "buffers", "divider"} <= set(groups)
    assert len(text.splitlines()) > 10


def test_other_elements_on_vdd_have_a_group():
    text, groups = blocks.split_supplies(PLL.replace("Cw_div div vss", "Cw_div div vdd"))
    assert groups[-1] == "other"
    assert "Cw_div div vdd_other 2f" in text.splitlines()


@pytest.mark.parametrize("broken", [
    "* no pll here\n.subckt ring vdd vss\n.ends ring\n",
    PLL + PLL,
    PLL.replace(".ends pll", ""),
    PLL.replace(".subckt pll vdd vss", ".subckt pll vcc vss"),
    ".subckt pll vdd vss\nCw a vss 1f\n.ends pll\n",
], ids=["no subcircuit", "twice", "no ends", "no vdd port", "nothing on vdd"])
def test_split_refuses(broken):
    with pytest.raises(BenchError):
        blocks.split_supplies(broken)


# deck

def test_standby_controls():
    lines = blocks.standby_controls(1.8, 5, 15.5)
    levels = {line.split()[0][1:]: float(line.split()[-1]) for line in lines}
    assert levels == {"band0": 1.8, "band1": 0.0, "band2": 1.8, "p2": 1.8, "p1": 1.8, "p0": 1.8,
                      "half": 1.8, "bias_en": 1.8, "ring_en": 0.0, "div_run": 0.0, "cp_en": 0.0,
                      "iso": 1.8, "preset0": 0.0, "preset1": 0.0}


def test_supply_decks(tmp_path):
    corner = Corner("tt", 1.8, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    whole, groups = blocks.standby_supply_deck(corner, 1, 0.9, 15.5)
    assert groups == []
    assert f".include {ROOT / 'circuits' / 'pll.spice'}" in whole.splitlines()
    assert ".ic v(vctrl)=0.9 v(xpll.cp)=0.9 v(xpll.xfilter.zc)=0.9 v(xpll.xfilter.mid)=0.9" in whole
    assert "wrdata standby_supply.txt i(vdd) v(ph0) v(div)" in whole
    split, groups = blocks.standby_supply_deck(corner, 1, 0.9, 15.5, split=True)
    assert "pll.spice" not in split
    assert "vsupply_ring vdd vdd_ring 0" in split.splitlines()
    written = next(line for line in split.splitlines() if line.startswith("wrdata"))
    assert written.endswith(" ".join(f"i(v.xpll.vsupply_{group})" for group in groups))
    assert blocks.supply_window() == pytest.approx((80e-9, 280e-9))


# reading the runs

def supply_run(path, total_ua=200.0, pulse_ua=100.0, groups=None, step_ua=0.0, ring=False):
    """vdd delivering total_ua with a 1 ns pulse of pulse_ua each reference cycle, sampled
    thickly inside the pulses as ngspice does at edges, so a plain mean of the samples is far off."""
    period = 20e-9
    grid = [np.linspace(0, 14 * period, 2801)]
    for k in range(14):
        grid.append(k * period + 1e-9 + np.linspace(0, 1e-9, 201))
    time = np.unique(np.concatenate(grid))
    inside = ((time - 1e-9) % period) <= 1e-9
    current = total_ua + np.where(inside, pulse_ua, 0.0) + np.where(time > 190e-9, step_ua, 0.0)
    ph0 = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * time / 1.3e-9)) if ring else np.zeros_like(time)
    columns = [-current * 1e-6, ph0, np.full_like(time, 1.8)]
    for share in (groups or {}).values():
        columns.append(share * current * 1e-6)
    np.savetxt(path, np.column_stack([time, *columns]))
    return current


def test_read_supply_known_answer(tmp_path):
    path = tmp_path / "standby_supply.txt"
    current = supply_run(path)
    result = blocks.read_standby_supply(path, 1.8)
    # 200 uA and 100 uA for 1 ns of every 20
    assert result["current_a"] == pytest.approx(205e-6, rel=2e-3)
    assert result["power_w"] == pytest.approx(1.8 * 205e-6, rel=2e-3)
    assert np.mean(current) > 230
    assert result["blocks_a"] == {}


def test_read_split_known_answer(tmp_path):
    path = tmp_path / "standby_split.txt"
    supply_run(path, groups={"bias": 0.2, "pump": 0.5, "ring": 0.3})
    result = blocks.read_standby_supply(path, 1.8, ["bias", "pump", "ring"])
    assert result["blocks_a"]["bias"] == pytest.approx(41e-6, rel=2e-3)
    assert result["blocks_a"]["pump"] == pytest.approx(102.5e-6, rel=2e-3)
    assert result["blocks_a"]["ring"] == pytest.approx(61.5e-6, rel=2e-3)


@pytest.mark.parametrize("case", [
    {"step_ua": 10.0},
    {"ring": True},
    {"total_ua": -300.0},
], ids=["not settled", "ring runs", "vdd takes current"])
def test_read_supply_refuses(tmp_path, case):
    path = tmp_path / "standby_supply.txt"
    supply_run(path, **case)
    with pytest.raises(BenchError):
        blocks.read_standby_supply(path, 1.8)


def test_read_split_refuses_a_short_sum(tmp_path):
    path = tmp_path / "standby_split.txt"
    supply_run(path, groups={"bias": 0.2, "pump": 0.5, "ring": 0.25})
    with pytest.raises(BenchError, match="blocks draw"):
        blocks.read_standby_supply(path, 1.8, ["bias", "pump", "ring"])


def test_read_supply_missing_or_garbled(tmp_path):
    path = tmp_path / "standby_supply.txt"
    with pytest.raises(BenchError):
        blocks.read_standby_supply(path, 1.8)
    supply_run(path)
    with pytest.raises(BenchError):
        blocks.read_standby_supply(path, 1.8, ["bias"])
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[1], "garbled")
    path.write_text("\n".join(lines))
    with pytest.raises(BenchError):
        blocks.read_standby_supply(path, 1.8)


def test_read_supply_short_run(tmp_path):
    path = tmp_path / "standby_supply.txt"
    supply_run(path)
    data = np.loadtxt(path)
    np.savetxt(path, data[data[:, 0] < 200e-9])
    with pytest.raises(ValueError):
        blocks.read_standby_supply(path, 1.8)


def test_split_must_match_the_whole_run():
    whole = {"current_a": 285e-6}
    blocks.check_split(whole, {"current_a": 286e-6})
    for other in (290e-6, 280e-6):
        with pytest.raises(BenchError):
            blocks.check_split(whole, {"current_a": other})


# figures and source

def test_standby_figures():
    supply = {"current_a": 285e-6, "power_w": 513e-6, "blocks_a": {"bias": 56e-6, "pump": 118e-6}}
    assert bench.standby_figures(supply) == pytest.approx({"standby_bias_ua": 56, "standby_pump_ua": 118})


def test_standby_source():
    schematic = "* ring\n.subckt ring vdd vss\n.ends ring\n* bias\n.subckt bias vdd vss\n.ends bias\n"
    extracted = "* halfstep, extracted by Magic\n.subckt halfstep vdd vss\n.ends halfstep\n"
    words = bench.standby_source(schematic + extracted)
    assert words.startswith("the whole PLL (circuits/pll.spice) at transistor level")
    assert words.endswith("N = 15.5: the schematic ring and bias and the extracted halfstep")
    assert bench.standby_source(schematic).endswith(": the schematic ring and bias")
    with pytest.raises(BenchError):
        bench.standby_source("")


def test_corner_paths_are_not_read_by_the_deck(tmp_path):
    corner = Corner("tt", 1.8, Path("/no/header.spice"), Path("/no/cells.spice"), tmp_path)
    deck, _ = blocks.standby_supply_deck(corner, 0, 0.6, 9.5)
    assert ".include /no/header.spice" in deck
