"""Wake study: first divider edge after standby against the next reference edge.

Runs wake.sp on the schematic at one or more corners, outside signoff and CI:

    python3 studies/wake/wake.py --corner tt ss ff --ratio 15.5
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lockhalfstep.measure import crossings  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
REFERENCE_HZ = 50e6
RELEASE_EDGE_S = 170e-9
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 25, "res": "nom", "cap": "nom"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "low", "cap": "low"},
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
}
CELLS = ["bias", "pfd", "chargepump", "loopfilter", "ring", "phasebuf", "halfstep", "div23",
         "strobe", "divider", "pll"]
# The plain operating point is unsound here: at ff, gmin stepping ends on a state with the bias
# enable inverter near 0.64 V and 0.34 A from the supply. The decks therefore skip the Newton,
# gmin and source steps and find their operating point by a transient from zero with the supplies
# on, so the bias comes up through its own start-up. 20 us leaves every bias node within 1 mV
# of a 60 us start at ff.
OPERATING_POINT = "optran 0 0 0 50n 20u 0"
FILTER_NODES = ("vctrl", "xpll.cp", "xpll.xfilter.zc", "xpll.xfilter.mid")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def header(name):
    corner = CORNERS[name]
    lib = PDK / "libs.tech" / "combined"
    rescap = {"nom": "typical"}.get(corner["res"], corner["res"])
    capname = {"nom": "typical"}.get(corner["cap"], corner["cap"])
    lines = [f"* wake study at {name}"]
    lines += [f".param {p}" for p in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                      "process_mc_factor=1", "mismatch_factor=1")]
    files = [f"continuous/parameters_fet_{corner['process']}.spice",
             f"continuous/parameters_res_{corner['res']}.spice",
             f"continuous/parameters_cap_{corner['cap']}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{corner['process']}.spice",
             f"corners/{corner['process']}/specialized_cells.spice",
             f"rescap/res_{rescap}__cap_{capname}.spice",
             f"rescap/res_{rescap}__cap_{capname}__lin.spice"]
    lines += [f".include {lib / f}" for f in files]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines)


def kit_flop():
    text = (PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice").read_text()
    match = re.search(r"^\.subckt sky130_fd_sc_hd__dfrtp_1 .*?^\.ends", text, re.M | re.S)
    if not match:
        raise SystemExit("sky130_fd_sc_hd__dfrtp_1 not found in the kit")
    return match.group(0)


def code_bits(ratio):
    code = round(2 * ratio) - 16
    if not 0 <= code <= 15:
        raise SystemExit(f"N = {ratio} is not a ratio of the divider")
    return {"h": code & 1, "p0v": code >> 1 & 1, "p1v": code >> 2 & 1, "p2v": code >> 3 & 1}


def run_ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise SystemExit(f"{name}: ngspice failed; see {folder / (name + '.log')}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def band_curve(name, folder, band):
    """Ring frequency over the control window with the PLL's own loads, loop open."""
    vdd = CORNERS[name]["vdd"]
    levels = np.linspace(0.30, 0.64, 7) * vdd
    # the first level is long because at ff the ring can take 35 ns to start
    start = [40e-9 + k * 20e-9 for k in range(7)]
    points = " ".join(f"{t + (1e-9 if k else 0):.4g} {v:.4f} {t + 20e-9:.4g} {v:.4f}"
                      for k, (t, v) in enumerate(zip(start, levels)))
    lines = [header(name)] + [f".include {ROOT / 'circuits' / c}.spice" for c in CELLS]
    lines += [
        "Vdd vdd 0 {vdd}",
        f"Vb0 band0 0 {vdd * (band & 1)}", f"Vb1 band1 0 {vdd * (band >> 1 & 1)}",
        f"Vb2 band2 0 {vdd * (band >> 2 & 1)}",
        "Vring ring_en 0 pwl(0 0 2n 0 2.1n {vdd})",
        "Viso iso 0 {vdd}", "Vcp cp_en 0 0", "Vrun div_run 0 0", "Vbias bias_en 0 {vdd}",
        "Vref ref 0 0", "Vh half 0 0", "Vp0 p0 0 0", "Vp1 p1 0 0", "Vp2 p2 0 0",
        "Vpre0 preset0 0 0", "Vpre1 preset1 0 0",
        f"Vc vctrl 0 pwl({points})",
        "xpll vdd 0 ref bias_en ring_en band0 band1 band2 half p0 p1 p2 preset0 preset1 iso",
        "+ cp_en div_run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div vctrl pll",
    ] + [f"Cl{k} ph{k} 0 50f" for k in range(8)] + [
        ".option method=trap", ".option bypass=1",
        ".control", OPERATING_POINT, "tran 20p 180n 0 20p",
        "wrdata curve_waves.txt v(ph0)", ".endc", ".end"]
    cpu = run_ngspice(folder, f"band{band}", "\n".join(lines) + "\n")
    data = np.loadtxt(folder / "curve_waves.txt", ndmin=2)
    edges = crossings(data[:, 0], data[:, 1], vdd / 2, "rise")
    curve = [frequency(edges, t + 5e-9, t + 20e-9, least=3) for t in start]
    return levels, np.array(curve), cpu


def filter_preset(netlist, preset):
    return netlist + ".ic " + " ".join(f"v({n})={preset:.5f}" for n in FILTER_NODES) + "\n"


def start_state(folder, netlist, vlock):
    """Filter preset that leaves vctrl at vlock once the supplies and the bias have come up.

    The supply step of the optran start moves vctrl by several mV (about 7 mV at ff), so the
    preset is corrected by the error of the previous start until vctrl lands within 0.3 mV.
    """
    preset = vlock
    cpu = 0.0
    for attempt in range(4):
        text = filter_preset(netlist, preset) + "\n".join(
            [".control", OPERATING_POINT, "op", "print v(vctrl) v(xpll.ibn)", ".endc", ".end", ""])
        cpu += run_ngspice(folder, "start", text)
        log = (folder / "start.log").read_text()
        found = dict(re.findall(r"^v\((vctrl|xpll\.ibn)\) = (\S+)$", log, re.M))
        if set(found) != {"vctrl", "xpll.ibn"}:
            raise SystemExit(f"no start state in {folder / 'start.log'}")
        error = float(found["vctrl"]) - vlock
        if abs(error) < 0.3e-3:
            return preset, float(found["xpll.ibn"]), cpu
        preset -= error
    raise SystemExit(f"vctrl stays {error * 1e3:.2f} mV from {vlock:.4f} V after the start")


def wake_netlist(name, ratio, band):
    bits = code_bits(ratio)
    lines = [header(name)]
    lines += [f".include {ROOT / 'circuits' / c}.spice" for c in CELLS]
    lines.append(kit_flop())
    lines.append(".param " + " ".join(f"{k}={v}" for k, v in
                                      {"b0": band & 1, "b1": band >> 1 & 1, "b2": band >> 2 & 1,
                                       **bits}.items()))
    lines.append(f".include {ROOT / 'studies' / 'wake' / 'wake.sp'}")
    return "\n".join(lines) + "\n"


def wake_deck(netlist, preset):
    lines = [filter_preset(netlist, preset).rstrip("\n")]
    lines += [".control", OPERATING_POINT, "tran 20p 200n 0 20p",
              "wrdata wake_waves.txt v(ref) v(div) v(ph0) v(vctrl) v(div_run) v(xpll.ibn) "
              "v(xpll.xfilter.zc)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_waves(path):
    data = np.loadtxt(path, ndmin=2)
    names = ["ref", "div", "ph0", "vctrl", "run", "ibn", "zc"]
    return {"time": data[:, 0], **{n: data[:, 2 * i + 1] for i, n in enumerate(names)}}


def frequency(edges, start, stop, least=6):
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < least:
        raise SystemExit(f"too few ring edges from {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


def wake_figures(name, ratio, folder, waves):
    vdd = CORNERS[name]["vdd"]
    time = waves["time"]
    ring = crossings(time, waves["ph0"], vdd / 2, "rise")
    ref = crossings(time, waves["ref"], vdd / 2, "rise")
    run = crossings(time, waves["run"], vdd / 2, "rise")
    div = crossings(time, waves["div"], vdd / 2, "rise")
    if run.size != 1:
        raise SystemExit(f"{name}: run rises {run.size} times")
    released = ref[np.argmin(np.abs(ref - RELEASE_EDGE_S))]
    following = ref[ref > released + 1e-9]
    first = div[div > run[0]]
    if not following.size or not first.size:
        raise SystemExit(f"{name}: no reference edge or no divider edge after the release")
    before_hz = frequency(ring, 25e-9, 50e-9, least=3)
    wake_hz = frequency(ring, 155e-9, released, least=4)
    return {
        "ring_mhz": before_hz / 1e6,
        "wake_mhz": wake_hz / 1e6,
        "run_after_ref_ns": (run[0] - released) * 1e9,
        "first_after_run_ns": (first[0] - run[0]) * 1e9,
        "error_ns": (first[0] - following[0]) * 1e9,
        "error_periods": (first[0] - following[0]) * wake_hz,
        "divider_error_periods": (first[0] - released) * wake_hz - ratio,
        **kick("entry", time, waves, 49e-9, 60e-9, 70e-9),
        **kick("wake", time, waves, 169e-9, 180e-9, 180e-9),
    }


# C2 over C1 of the loop filter (2.6 pF against 8 x 9.2 pF, both MIM)
C2_OVER_C1 = 2.6 / 73.6


def kick(label, time, waves, before, peak_end, after):
    """Peak step of vctrl and the step that its charge leaves once shared with C1.

    The peak decays into C1 through the zero resistor (about 21 ns), so the lasting kick is the
    charge on both capacitors over their sum, read while no pump current flows.
    """
    at = lambda wave, t: float(np.interp(t, time, waves[wave]))  # noqa: E731
    span = (time >= before) & (time <= peak_end)
    steps = waves["vctrl"][span] - at("vctrl", before)
    if not steps.size:
        raise SystemExit(f"no samples for the {label} kick")
    peak = steps[np.argmax(np.abs(steps))]
    shared = ((at("zc", after) - at("zc", before))
              + C2_OVER_C1 * (at("vctrl", after) - at("vctrl", before))) / (1 + C2_OVER_C1)
    return {f"{label}_kick_peak_mv": peak * 1e3, f"{label}_kick_mv": shared * 1e3}


def study(name, ratio, out):
    folder = out / f"{name}_n{ratio:g}"
    target = ratio * REFERENCE_HZ
    cpu = 0.0
    # bands are tried from the end nearer the target, each a short open-loop sweep
    for band in (range(8) if ratio >= 12 else range(7, -1, -1)):
        levels, curve, used = band_curve(name, folder, band)
        cpu += used
        if curve[0] <= target <= curve[-1]:
            break
    else:
        raise SystemExit(f"{name}: no band holds {target / 1e6:.1f} MHz")
    vlock = float(np.interp(target, curve, levels))
    netlist = wake_netlist(name, ratio, band)
    preset, ibn, used = start_state(folder, netlist, vlock)
    cpu += used
    cpu += run_ngspice(folder, "wake", wake_deck(netlist, preset))
    waves = read_waves(folder / "wake_waves.txt")
    # the wake transient must begin from the started state, at the lock voltage
    if abs(waves["ibn"][0] - ibn) > 5e-3 or abs(waves["vctrl"][0] - vlock) > 1e-3:
        raise SystemExit(f"{name}: the wake deck did not begin from the started state "
                         f"(ibn {waves['ibn'][0]:.4f} V against {ibn:.4f} V, "
                         f"vctrl {waves['vctrl'][0]:.4f} V against {vlock:.4f} V)")
    figures = wake_figures(name, ratio, folder, waves)
    if abs(figures["wake_mhz"] * 1e6 / target - 1) > 0.05:
        raise SystemExit(f"{name}: ring at {figures['wake_mhz']:.1f} MHz at wake, "
                         f"far from {target / 1e6:.1f} MHz; see {folder / 'wake.log'}")
    figures.update(corner=name, ratio=ratio, band=band, vlock_v=vlock, cpu_min=cpu / 60)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", nargs="+", default=["tt"], choices=sorted(CORNERS))
    parser.add_argument("--ratio", type=float, nargs="+", default=[15.5])
    parser.add_argument("--out", default=str(ROOT / "build" / "studies" / "wake"))
    options = parser.parse_args()
    for name in options.corner:
        for ratio in options.ratio:
            figures = study(name, ratio, Path(options.out))
            print(" ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}"
                           for k, v in figures.items()), flush=True)


if __name__ == "__main__":
    main()
