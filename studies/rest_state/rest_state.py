#!/usr/bin/env python3
"""Operating points of the stopped ring, its buffers and the divider, plain and from zero."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CIRCUITS = ["bias", "ring", "phasebuf", "div23", "strobe", "divider", "divclk"]
START = ["option bypass=0", "optran 0 0 0 50n 20u 0"]
GMIN_NOTE = "Starting dynamic gmin stepping"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")

# the pll level's blocks that the rest state leaves out
LEFT_OUT = ("xpfd", "xcp", "xfilter", "cw_cp")

PROBES = [
    ("ckp", "v(tap0)"),
    ("ckn", "v(tap4)"),
    ("vring", "v(vring)"),
    ("strobe_cp", "v(xdiv.xstrobe.cp)"),
    ("strobe_cn", "v(xdiv.xstrobe.cn)"),
    ("strobe_en", "v(xdiv.xstrobe.en)"),
    ("strobe_fn", "v(xdiv.xstrobe.fn)"),
    ("mod0", "v(xdiv.mod0)"),
    ("half_cp", "v(xdiv.xhalf.cp)"),
    ("half_cn", "v(xdiv.xhalf.cn)"),
    ("half_mc", "v(xdiv.xhalf.mc)"),
    ("half_md", "v(xdiv.xhalf.md)"),
    ("divider_ua", "-1e6*i(vdut)"),
    ("ring_buffers_ua", "-1e6*i(vdd)"),
]


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise SystemExit(f"no .subckt {name} in the cell netlist")
    return match.group(0)


def header(run_deck):
    lines = []
    for line in run_deck.read_text().splitlines():
        if line.startswith(".include cells.spice"):
            return "\n".join(lines)
        lines.append(line)
    raise SystemExit(f"{run_deck} has no '.include cells.spice'")


def pll_body(circuits):
    """The pll level's ring, buffers, tap loads and divider, with the divider on its own supply."""
    text = (circuits / "pll.spice").read_text()
    body = subcircuit(text, "pll").splitlines()[1:-1]
    kept = []
    for line in body:
        words = line.split()
        if not words or line.startswith("+") or words[0].lower() in LEFT_OUT:
            continue
        if words[0].lower() == "xdiv":
            words[1] = "vdut"
            line = " ".join(words)
        kept.append(line)
    if not any(line.lower().startswith("xdiv ") for line in kept):
        raise SystemExit("pll.spice has no divider instance")
    return "\n".join(kept)


def deck(run_folder, circuits, code, control, nodeset=None, ring_en="0", extra=""):
    cells = (run_folder / "cells.spice").read_text()
    vdd = float(re.search(rf"^\.param vdd=({NUMBER})", (run_folder / "run.sp").read_text(), re.M).group(1))
    half, p0, p1, p2 = (code >> bit & 1 for bit in range(4))
    includes = "\n".join(f".include {circuits.resolve() / name}.spice" for name in CIRCUITS)
    return f"""* rest state of the stopped ring, its buffers and the divider
{header(run_folder / 'run.sp')}
{includes}
{subcircuit(cells, 'halfstep')}

Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Vss vss 0 0
Vbias_en bias_en 0 {vdd}
Vring_en ring_en 0 {ring_en}
Vdiv_run div_run 0 0
Vctrl vctrl 0 {vdd / 2}
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vhalf half 0 {half * vdd}
Vp0 p0 0 {p0 * vdd}
Vp1 p1 0 {p1 * vdd}
Vp2 p2 0 {p2 * vdd}
xmpd ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
{chr(10).join(f'Cload{k} ph{k} 0 50f' for k in range(8))}
{pll_body(circuits)}
{nodeset_lines(nodeset) if nodeset else ''}
{extra}
.control
{chr(10).join(control)}
.endc
.end
"""


def nodes(solution):
    return {name: value for name, value in solution.items() if "#" not in name and name not in dict(PROBES)}


def nodeset_lines(solution):
    return "\n".join(f".nodeset v({name})={value:.9g}" for name, value in nodes(solution).items())


def values(log_text):
    """Printed probes, and every node that 'print all' lists."""
    found = {}
    for line in log_text.splitlines():
        match = PRINTED.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name, _ in PROBES if name not in found]
    if missing:
        raise ValueError("missing from the log: " + ", ".join(missing))
    return found


def operating_point(from_zero):
    lets = [f"let {name} = {expression}" for name, expression in PROBES]
    return ((START if from_zero else []) + ["op"] + lets
            + ["print " + " ".join(name for name, _ in PROBES), "print all"])


def start_file_folder(run_folder):
    """signoff's ngspice start-up file for the run (kit compatibility mode, one thread)."""
    folder = run_folder.resolve().parents[2] / "spice"
    if not (folder / ".spiceinit").is_file():
        raise SystemExit(f"no .spiceinit in {folder}; the run folder must come from signoff sim")
    return folder


def simulate(out, name, text, init):
    path = out / f"rest_{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=out, capture_output=True, text=True,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(init)})
    log = result.stdout + result.stderr
    (out / f"rest_{name}.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower().replace("errors: 0", ""):
        raise SystemExit(f"ngspice failed on {path}, see its log")
    return log


def run(run_folder, circuits, out, code, name, from_zero=False, nodeset=None):
    log = simulate(out, name, deck(run_folder, circuits, code, operating_point(from_zero), nodeset),
                   start_file_folder(run_folder))
    return values(log), GMIN_NOTE in log


def crossings(time, wave, level):
    """(time, rising) of every crossing of level, interpolated."""
    above = wave > level
    found = []
    for index in (above[1:] != above[:-1]).nonzero()[0]:
        fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
        found.append((time[index] + fraction * (time[index + 1] - time[index]), bool(above[index + 1])))
    return found


def start(run_folder, circuits, out, code, vdd):
    """Tap crossings after ring_en rises at 2 ns, with the divider still held."""
    control = ["tran 5p 20n", "wrdata rest_start.txt v(tap0) v(tap4)"]
    simulate(out, "start", deck(run_folder, circuits, code, control, ring_en=f"pwl(0 0 2n 0 2.1n {vdd})"),
             start_file_folder(run_folder))
    data = np.loadtxt(out / "rest_start.txt")
    if data.ndim != 2 or data.shape[1] < 4:
        raise ValueError("rest_start.txt does not hold two waves")
    return {name: crossings(data[:, 0], data[:, column], vdd / 2) for name, column in (("ckp", 1), ("ckn", 3))}


def kick(run_folder, circuits, out, code, node, volts):
    """The node held 10 mV either side of its plain value for the operating point, then released for 20 ns."""
    found = {}
    for side, offset in (("below", -0.01), ("above", 0.01)):
        control = ["tran 10p 20n", "let divider_ua = -1e6*i(vdut)",
                   f"meas tran node_end find v({node}) at=20n", "meas tran divider_end_ua find divider_ua at=20n"]
        log = simulate(out, f"kick_{side}", deck(run_folder, circuits, code, control,
                                                 extra=f".ic v({node})={volts + offset:.6g}"),
                       start_file_folder(run_folder))
        printed = {match.group(1).lower(): float(match.group(2))
                   for match in map(PRINTED.match, log.splitlines()) if match}
        if "node_end" not in printed or "divider_end_ua" not in printed:
            raise ValueError(f"the {side} kick printed no end values")
        found[side] = printed
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", type=Path, help="a divider bench's run folder (run.sp, cells.spice)")
    parser.add_argument("out", type=Path)
    parser.add_argument("--circuits", type=Path, default=ROOT / "circuits", help="folder of the netlists")
    parser.add_argument("--start", action="store_true", help="also a 20 ns start from the rest state")
    parser.add_argument("--kick", metavar="NODE", help="release NODE 10 mV either side of its plain value")
    parser.add_argument("--code", type=int, default=15, help="n_code = {p2, p1, p0, half}")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    plain, gmin = run(args.run_folder, args.circuits, args.out, args.code, "plain")
    zero, _ = run(args.run_folder, args.circuits, args.out, args.code, "zero", from_zero=True)
    newton, newton_gmin = run(args.run_folder, args.circuits, args.out, args.code, "newton", nodeset=zero)
    print(f"| value | plain{' (gmin stepping)' if gmin else ''} | end of the start from zero "
          f"| Newton from there{' (gmin stepping)' if newton_gmin else ''} |")
    print("|---|---|---|---|")
    for name, _ in PROBES:
        print(f"| {name} | {plain[name]:.4g} | {zero[name]:.4g} | {newton[name]:.4g} |")
    node, difference = largest_difference(plain, newton)
    print(f"\nlargest node difference, Newton from zero less plain: {difference * 1e3:+.3g} mV at {node}")
    if args.kick:
        for side, printed in kick(args.run_folder, args.circuits, args.out, args.code, args.kick,
                                  plain[args.kick.lower()]).items():
            print(f"{args.kick} released 10 mV {side} {plain[args.kick.lower()]:.4g} V: "
                  f"{printed['node_end']:.4g} V and divider {printed['divider_end_ua']:.4g} uA after 20 ns")
    if args.start:
        if "vdut" not in plain:
            raise ValueError("the supply is not among the printed nodes")
        for name, edges in start(args.run_folder, args.circuits, args.out, args.code, plain["vdut"]).items():
            shown = ", ".join(f"{'rise' if rising else 'fall'} {moment * 1e9:.3f}" for moment, rising in edges[:4])
            print(f"{name} after ring_en at 2 ns (ns): {shown or 'none'}")


def largest_difference(first, second):
    common = [name for name in nodes(first) if name in nodes(second)]
    if not common:
        raise ValueError("no node is common to both operating points")
    node = max(common, key=lambda name: abs(second[name] - first[name]))
    return node, second[node] - first[node]


if __name__ == "__main__":
    sys.exit(main())
