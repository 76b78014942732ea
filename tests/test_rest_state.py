import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("rest_state", ROOT / "studies" / "rest_state" / "rest_state.py")
rest_state = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rest_state)


def printed(**changes):
    found = {name: 0.5 for name, _ in rest_state.PROBES} | changes
    return "\n".join(f"{name} = {value:.6e}" for name, value in found.items())


def test_values_read_probes_and_nodes():
    log = printed(divider_ua=1080.0, mod0=1.335) + "\nxdiv.xhalf.mc = 3.410000e-01\nNo. of Data Rows : 1"
    found = rest_state.values(log)
    assert found["divider_ua"] == 1080.0
    assert found["mod0"] == 1.335
    assert found["xdiv.xhalf.mc"] == pytest.approx(0.341)


def test_missing_probe_fails():
    log = "\n".join(line for line in printed().splitlines() if not line.startswith("half_mc"))
    with pytest.raises(ValueError, match="half_mc"):
        rest_state.values(log)


def test_garbled_probe_fails():
    with pytest.raises(ValueError, match="ckn"):
        rest_state.values(printed().replace("ckn = 5.000000e-01", "ckn = nan"))


@pytest.mark.parametrize("swap", [False, True])
def test_largest_difference_signed_either_order(swap):
    low = {"a": 0.0, "b": 1.8, "c": 0.9, "vdut#branch": -1.0, "divider_ua": 1000.0}
    high = {"a": 0.01, "b": 0.3, "c": 0.9, "vdut#branch": 0.0, "divider_ua": 0.0}
    first, second = (high, low) if swap else (low, high)
    node, difference = rest_state.largest_difference(first, second)
    assert node == "b"
    assert difference == pytest.approx(1.5 if swap else -1.5)


def test_no_common_node_fails():
    with pytest.raises(ValueError):
        rest_state.largest_difference({"a": 1.0}, {"b": 1.0})


def test_divider_on_its_own_supply(tmp_path):
    (tmp_path / "pll.spice").write_text(
        "* pll\n.subckt pll vdd vss ring_en div_run\nxbias vdd vss bias_en ibp ibn bias\n"
        "xpfd vdd vss ref div cp_en up upb dn dnb pfd\nxbuf4 vdd vss n0n ph4 tap4 ring_en phasebuf_held\n"
        "Cw_cp cp vss 1f\nxdiv vdd vss tap0 tap4 half p0 p1 p2 div_run div divider\n.ends pll\n")
    body = rest_state.pll_body(tmp_path).splitlines()
    assert "xdiv vdut vss tap0 tap4 half p0 p1 p2 div_run div divider" in body
    assert "xbuf4 vdd vss n0n ph4 tap4 ring_en phasebuf_held" in body
    assert not any(line.lower().startswith(("xpfd", "cw_cp")) for line in body)


def test_pll_without_divider_fails(tmp_path):
    (tmp_path / "pll.spice").write_text("* pll\n.subckt pll vdd vss\nxbias vdd vss a b c bias\n.ends pll\n")
    with pytest.raises(SystemExit):
        rest_state.pll_body(tmp_path)


def test_crossings_time_and_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([1.8, 1.8, 0.0, 0.0, 1.2])
    edges = rest_state.crossings(time, wave, 0.9)
    assert edges[0] == (pytest.approx(1.5), False)
    assert edges[1] == (pytest.approx(3.75), True)
    assert len(edges) == 2


def test_run_folder_without_start_file_fails(tmp_path):
    run_folder = tmp_path / "spec" / "divider" / "tt"
    run_folder.mkdir(parents=True)
    with pytest.raises(SystemExit, match="spiceinit"):
        rest_state.start_file_folder(run_folder)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    assert rest_state.start_file_folder(run_folder) == (tmp_path / "spice").resolve()
