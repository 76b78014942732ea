"""Ring frequency against time after en, with vctrl and the band held, at one corner."""

import argparse
import fcntl
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lockhalfstep import measure  # noqa: E402

KIT = Path("/opt/pdk/sky130A/libs.tech/combined")
CORNERS = {
    "tt": {"fet": "tt", "res": "nom", "cap": "nom", "rescap": "res_typical__cap_typical", "vdd": 1.8, "temp": 25},
    "ss": {"fet": "ss", "res": "high", "cap": "high", "rescap": "res_high__cap_high", "vdd": 1.71, "temp": 125},
    "ff": {"fet": "ff", "res": "low", "cap": "low", "rescap": "res_low__cap_low", "vdd": 1.89, "temp": -40},
}
EN_S = 2e-9
WINDOW_S = 20e-9
# window starts after en, s
MARKS_S = [50e-9, 75e-9, 100e-9, 125e-9, 150e-9, 175e-9, 200e-9, 250e-9, 300e-9, 400e-9, 500e-9, 750e-9,
           1.0e-6, 1.5e-6, 2.0e-6, 2.5e-6, 2.98e-6]


def header(corner):
    spec = CORNERS[corner]
    files = [f"continuous/parameters_fet_{spec['fet']}.spice",
             f"continuous/parameters_res_{spec['res']}.spice",
             f"continuous/parameters_cap_{spec['cap']}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{spec['fet']}.spice", f"corners/{spec['fet']}/specialized_cells.spice",
             f"rescap/{spec['rescap']}.spice", f"rescap/{spec['rescap']}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT / name}" for name in files]
    lines += [f".temp {spec['temp']}", f".param vdd={spec['vdd']}"]
    return "\n".join(lines)


def deck(corner, ring, band, vctrl, stop_s, steps_per_cycle, frequency_hz):
    step = 1 / (frequency_hz * steps_per_cycle)
    bits = [(band >> k) & 1 for k in range(3)]
    return f"""* ring drift after en at {corner}, band {band}, vctrl {vctrl} V
{header(corner)}
.include {ring}
.include {ROOT / 'circuits' / 'vtoi.spice'}
.include {ROOT / 'circuits' / 'bias.spice'}

* supplies and controls
Vdd vdd 0 {{vdd}}
Vddl vddl 0 {{vdd}}
Vddb vddb 0 {{vdd}}
Ven en 0 pwl(0 0 {EN_S} 0 {EN_S + 60e-12} {{vdd}})
Vb0 band0 0 {{vdd*{bits[0]}}}
Vb1 band1 0 {{vdd*{bits[1]}}}
Vb2 band2 0 {{vdd*{bits[2]}}}
Vc vctrl 0 {vctrl}

* bias with the pump's input diode on ibp
XBIAS vddb 0 vddb ibp ib bias
XMPD ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

XV vdd 0 vctrl en ib vring vtoi
XR vdd 0 vring band0 band1 band2 en n0p n0n n1p n1n n2p n2n n3p n3n ring

* phase buffer input stages as the ring's load
.subckt bufin vdd in
XM1P x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM1N x1 in 0 0 sky130_fd_pr__nfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM2P x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2N x2 x1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cx2 x2 0 5f
.ends bufin
XL0 vddl n0p bufin
XL1 vddl n0n bufin
XL2 vddl n1p bufin
XL3 vddl n1n bufin
XL4 vddl n2p bufin
XL5 vddl n2n bufin
XL6 vddl n3p bufin
XL7 vddl n3n bufin

.option method=trap
.save v(n0p) v(n0n) v(xv.pf) v(ib) v(vring) v(xv.byp) v(xr.b2_n0p) v(xv.gv)
.control
set wr_singlescale
tran {step:.4g} {stop_s:.4g} 0 {step:.4g}
rusage all
wrdata drift_waves.txt v(n0p) v(n0n) v(xv.pf) v(ib) v(vring) v(xv.byp) v(xr.b2_n0p) v(xv.gv)
.endc
.end
"""


def frequencies(waves, marks_s, window_s):
    edges = measure.differential_crossings(waves["time"], waves["n0p"], waves["n0n"], "rise")
    rows = []
    for mark in marks_s:
        start = EN_S + mark
        inside = edges[(edges >= start) & (edges <= start + window_s)]
        if inside.size < 3:
            raise measure.MeasurementError(f"fewer than three edges in the window at {mark * 1e9:.0f} ns")
        rows.append((mark, (inside.size - 1) / (inside[-1] - inside[0])))
    return rows


def sample(waves, name, at_s):
    return float(np.interp(at_s, waves["time"], waves[name]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--vctrl", type=float, default=0.78)
    parser.add_argument("--stop-us", type=float, default=3.0)
    parser.add_argument("--ring", type=Path, default=ROOT / "build" / "extracted" / "ring.spice",
                        help="ring netlist; the default is written by `signoff extract signoff/ring.toml ring`")
    parser.add_argument("--steps", type=int, default=50, help="time steps a VCO cycle")
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--record", type=Path, default=None, help="results table to update")
    options = parser.parse_args()

    if not options.ring.exists():
        raise SystemExit(f"drift: no ring netlist at {options.ring}")
    folder = options.out or ROOT / "build" / "studies" / "ring_drift" / options.corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    stop_s = EN_S + options.stop_us * 1e-6 + 1e-9
    (folder / "drift.sp").write_text(deck(options.corner, options.ring.resolve(), options.band,
                                          options.vctrl, stop_s, options.steps, 775e6))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "drift.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "drift.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice exited {result.returncode}; see {folder / 'drift.log'}")
    cpu_min = ((after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)) / 60

    names = ["n0p", "n0n", "pf", "ib", "vring", "byp", "bank", "gv"]
    data = np.loadtxt(folder / "drift_waves.txt", ndmin=2)
    if data.shape[1] != 1 + len(names) or not np.all(np.isfinite(data)):
        sys.exit("drift_waves.txt is garbled")
    waves = {"time": data[:, 0], **{name: data[:, k + 1] for k, name in enumerate(names)}}
    marks = [mark for mark in MARKS_S if EN_S + mark + WINDOW_S <= waves["time"][-1]]
    rows = frequencies(waves, marks, WINDOW_S)
    reference = rows[0][1]
    print(f"# {options.corner} band {options.band} vctrl {options.vctrl} V, ring {options.ring}, "
          f"{cpu_min:.2f} CPU minutes")
    print("# after en (ns), f (MHz), change from 50 ns (%), pf - ib (mV)")
    for mark, f_hz in rows:
        t = EN_S + mark + WINDOW_S / 2
        offset = 1e3 * (sample(waves, "pf", t) - sample(waves, "ib", t))
        print(f"{mark * 1e9:7.0f} {f_hz / 1e6:9.3f} {100 * (f_hz / reference - 1):+8.3f} {offset:+8.3f}")
    f_all = np.array([f for _, f in rows])
    spread = 100 * (f_all.max() - f_all.min()) / reference
    print(f"spread = {spread:.3f} % over {rows[0][0] * 1e9:.0f} to {rows[-1][0] * 1e9:.0f} ns")
    if options.record:
        record(options.record, (options.corner, str(options.band), f"{options.vctrl:g}",
                                f"{rows[-1][0] * 1e9:.0f}"),
               [f"{rows[0][1] / 1e6:.3f}", f"{rows[-1][1] / 1e6:.3f}", f"{spread:.3f}",
                f"{cpu_min:.2f}", commit()])


COLUMNS = ["corner", "band", "vctrl (V)", "last window (ns)", "f at 50 ns (MHz)", "f at the end (MHz)",
           "spread (%)", "CPU minutes", "commit"]


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def record(path, key, values):
    """One row a corner, band, vctrl and length in a generated Markdown table.

    Text after the table is kept as it stands.
    """
    with open(path, "a+") as handle:
        # two runs may end together, so the read and the rewrite hold a lock
        fcntl.flock(handle, fcntl.LOCK_EX)
        handle.seek(0)
        text = _table(path, handle.read(), key, values)
        handle.seek(0)
        handle.truncate()
        handle.write(text)


def _table(path, text, key, values):
    rows = {}
    tail = []
    if text:
        seen_table = False
        for line in text.splitlines():
            if tail or (seen_table and not line.startswith("|")):
                tail.append(line)
                continue
            if not line.startswith("|"):
                continue
            seen_table = True
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) != len(COLUMNS):
                raise ValueError(f"{path}: garbled table row: {line}")
            if cells[0] not in ("corner", "---"):
                rows[tuple(cells[:4])] = cells
    rows[key] = list(key) + values
    lines = ["# Ring frequency after en",
             "",
             "The table is generated by studies/ring_drift/drift.py --record; do not edit it. Schematic,",
             "ring with its bias and eight buffer input stages, vctrl and band held, en rising at 2 ns.",
             "The spread is the largest minus the smallest frequency over 20 ns windows from 50 ns after",
             "en to the last window, as a share of the first. Text after the table is kept when a run",
             "rewrites it.",
             "",
             "| " + " | ".join(COLUMNS) + " |",
             "|" + "---|" * len(COLUMNS)]
    lines += ["| " + " | ".join(rows[name]) + " |" for name in sorted(rows)]
    return "\n".join(lines + tail) + "\n"


if __name__ == "__main__":
    main()
