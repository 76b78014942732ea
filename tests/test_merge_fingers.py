import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "studies" / "ci_cpu" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

FET = "sky130_fd_pr__nfet_01v8"


def lines(*devices):
    return [".subckt ring a b vss", *devices, "C1 a vss 1f", ".ends", "X9 a b vss vss " + FET + " ad=1 as=1 pd=1 ps=1 w=1 l=0.15"]


def test_two_fingers_either_way_round_keep_each_node_area():
    out = merge_fingers.merge(lines(
        f"X1 a g b vss {FET} ad=0.4 pd=2 as=0.2 ps=1 w=2 l=0.15",
        f"X2 b g a vss {FET} ad=0.6 pd=3 as=0.8 ps=4 w=2 l=0.15"), "ring")
    merged = [line for line in out if line.startswith("XMERGED")]
    assert merged == [f"XMERGED0 a g b vss {FET} ad=0.6 pd=3 as=0.4 ps=2 w=2 l=0.15 m=2"]
    # node a: 0.4 + 0.8 = 1.2 over two fingers; node b: 0.2 + 0.6 = 0.8
    assert "C1 a vss 1f" in out
    # a device outside the subcircuit is copied as it is
    assert out[-1].startswith("X9 a b vss vss")


def test_other_width_gate_or_node_stays_apart():
    out = merge_fingers.merge(lines(
        f"X1 a g b vss {FET} ad=1 pd=1 as=1 ps=1 w=2 l=0.15",
        f"X2 a g b vss {FET} ad=1 pd=1 as=1 ps=1 w=1 l=0.15",
        f"X3 a h b vss {FET} ad=1 pd=1 as=1 ps=1 w=2 l=0.15",
        f"X4 a g vss vss {FET} ad=1 pd=1 as=1 ps=1 w=2 l=0.15"), "ring")
    merged = [line for line in out if line.startswith("XMERGED")]
    assert len(merged) == 4 and not any("m=" in line for line in merged)


def test_missing_area_missing_subcircuit_and_m_fail():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(lines(f"X1 a g b vss {FET} pd=1 as=1 ps=1 w=2 l=0.15"), "ring")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(lines(), "vtoi")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(lines(f"X1 a g b vss {FET} ad=1 pd=1 as=1 ps=1 w=2 l=0.15 m=2"), "ring")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([".subckt ring a", f"X1 a g b vss {FET} ad=1 pd=1 as=1 ps=1 w=2 l=0.15"], "ring")
