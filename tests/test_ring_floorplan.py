import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("ring_floorplan", os.path.join(ROOT, "circuits", "ring_floorplan.py"))
floorplan = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(floorplan)

TECH = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "magic", "sky130A.tech")


def test_committed_lines_equal_the_script():
    values = floorplan.loads()
    pll = floorplan.committed(floorplan.PLL, floorplan.PATTERN_TAP)
    assert pll == {line.split()[0]: line for line in floorplan.tap_lines(values)}
    assert len(pll) == 8
    # the ring is drawn, so its netlist carries no estimated wire
    assert floorplan.committed(floorplan.RING, floorplan.PATTERN_RING) == {}


def test_rules_read_from_the_tech_file():
    high = floorplan.read_extract_rules(TECH, "hrhc")
    low = floorplan.read_extract_rules(TECH, "lrlc")
    # values as the extract section lists them for metal2
    assert high["m2"]["areacap"] == pytest.approx(23.5)
    assert high["m2"]["perimeter"] == pytest.approx(46.03)
    assert low["m2"]["areacap"] == pytest.approx(14.0)
    assert high["m3"]["sidewall"] == pytest.approx([60.6, 0.30])


def test_segment_known_answer():
    rules = {"m2": {"areacap": 20.0, "perimeter": 40.0, "sidewall": [50.0, 0.08]}}
    # 10 um at 0.14 um wide: 10 * (20 * 0.14 + 2 * 40) aF, and a shield at 0.42 um adds 10 * 50 / 0.5
    assert floorplan.segment_af(rules, "m2", 10.0) == pytest.approx(828.0)
    assert floorplan.segment_af(rules, "m2", 10.0, shielded=True) == pytest.approx(1828.0)


def test_plate_known_answer():
    rules = {"m3": {"areacap": 10.0, "perimeter": 50.0, "sidewall": [60.0, 0.3]}}
    assert floorplan.plate_af(rules, 2.0, 3.0) == pytest.approx(60.0 + 500.0)


def test_longer_route_loads_more():
    rules = floorplan.read_extract_rules(TECH, "hrhc")
    short = floorplan.total_ff(rules, [("a", "m3", 5.0, False), ("b", "m2", 10.0, True)])
    long = floorplan.total_ff(rules, [("b", "m2", 10.0, True), ("a", "m3", 10.0, False)])
    assert long > short


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        floorplan.read_extract_rules(str(tmp_path / "none.tech"), "hrhc")


def test_garbled_tech_file_fails(tmp_path):
    garbled = tmp_path / "garbled.tech"
    garbled.write_text("extract\n variants *\n defaultareacap allm1 metal1 25.78\nend\n")
    with pytest.raises(SystemExit):
        floorplan.read_extract_rules(str(garbled), "hrhc")


def test_stale_netlist_line_fails(tmp_path):
    netlist = tmp_path / "ring.spice"
    netlist.write_text("Cw_n0p n0p vss 2f\nCw_n9p n9p vss 2f\n")
    with pytest.raises(SystemExit):
        floorplan.rewrite(str(netlist), floorplan.PATTERN_RING, ["Cw_n0p n0p vss 3f"])
