"""Transistor loop bench: band measurement, band choice, the closed-loop run and its figures."""

import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parents[1]

REFERENCE_HZ = 50e6
WINDOW = (0.30, 0.64)          # control window, share of vdd
PHASE_LOAD_F = 50e-15
STEPS_PER_CYCLE = 50


class BenchError(RuntimeError):
    """A simulation that failed or a result that cannot be read."""


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(
                name=os.environ["SIGNOFF_CORNER"],
                vdd=float(os.environ["SIGNOFF_VDD"]),
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                folder=Path(os.environ["SIGNOFF_DIR"]),
            )
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; run this bench through signoff") from None

    def check(self):
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)


def n_code(ratio):
    """Divider controls {p2, p1, p0, half} for N = 8 + 4 p2 + 2 p1 + p0 + 0.5 half."""
    doubled = round(2 * ratio)
    if abs(2 * ratio - doubled) > 1e-9 or not 16 <= doubled <= 31:
        raise BenchError(f"N = {ratio} is not a ratio of the divider (8 to 15.5 in steps of 0.5)")
    code = doubled - 16
    return {"p2": (code >> 3) & 1, "p1": (code >> 2) & 1, "p0": (code >> 1) & 1, "half": code & 1}


def band_bits(code):
    if not 0 <= code <= 7:
        raise BenchError(f"band code {code} is out of range")
    return {"band0": code & 1, "band1": (code >> 1) & 1, "band2": (code >> 2) & 1}


# band choice

def search_band(frequencies_at_low, target_hz):
    """The search rule: at v_lo, the fastest band that is not too fast.

    frequencies_at_low[code] is band code's frequency at v_lo, code 0 fastest.
    Returns the code, or None when every band is too fast at v_lo.
    """
    frequencies_at_low = list(frequencies_at_low)
    if len(frequencies_at_low) != 8:
        raise BenchError("eight band frequencies are needed")
    for code, frequency_hz in enumerate(frequencies_at_low):
        if not np.isfinite(frequency_hz) or frequency_hz <= 0:
            raise BenchError(f"band {code} has no frequency at v_lo")
        if frequency_hz <= target_hz:
            return code
    return None


def lock_voltage(vctrl, frequency_hz, target_hz):
    """Control voltage at which a band's curve reaches target_hz, by linear interpolation.

    Returns None when the target lies outside the curve.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    order = np.argsort(vctrl)
    vctrl, frequency_hz = vctrl[order], frequency_hz[order]
    if vctrl.size < 2:
        raise BenchError("a band curve needs two points or more")
    if np.any(np.diff(frequency_hz) <= 0):
        raise BenchError("the band curve does not rise with the control voltage")
    if not frequency_hz[0] <= target_hz <= frequency_hz[-1]:
        return None
    return float(np.interp(target_hz, frequency_hz, vctrl))


# simulation

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


def run_ngspice(deck_text, folder, name, timeout_s):
    """Run one deck in batch mode; returns the log text and the CPU seconds it took."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout_s)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} did not finish within {timeout_s:.0f} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(result.stdout + result.stderr)
    text = log.read_text()
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}; see {log}")
    for pattern in (r"^\s*Error", r"Transient solution failed", r"timestep too small",
                    r"could not find a valid modelname"):
        found = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if found:
            raise BenchError(f"{name}: ngspice reported '{found.group(0).strip()}'; see {log}")
    return text, cpu_s, time.monotonic() - started


def transient_points(log_text):
    match = re.search(r"Transient timepoints\s*=?\s*(\d+)", log_text, re.IGNORECASE)
    if not match:
        raise BenchError("the log has no count of transient timepoints")
    return int(match.group(1))


# decks

@dataclass
class LoopSetup:
    ratio: float = 15.5
    band: int = 0
    vctrl: float = 0.9
    reference_delay_s: float = 60e-9
    stop_s: float = 3e-6
    run_s: float = 20e-9
    enable_s: float = 40e-9
    steps_per_cycle: int = STEPS_PER_CYCLE
    extra: dict = field(default_factory=dict)


def includes(corner):
    return "\n".join([
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'circuits' / 'divider.spice'}",
        f".include {ROOT / 'circuits' / 'pll.spice'}",
    ])


def controls(vdd, setup, pulses):
    """DC and PWL sources for the logic's outputs, as the logic would hold them during the run."""
    bits = {**band_bits(setup.band), **n_code(setup.ratio)}
    lines = []
    for name, level in bits.items():
        lines.append(f"v{name} {name} 0 {vdd * level}")
    for name, start in pulses.items():
        if start is None:
            lines.append(f"v{name} {name} 0 0")
        elif start <= 0:
            lines.append(f"v{name} {name} 0 {vdd}")
        else:
            lines.append(f"v{name} {name} 0 pwl(0 0 {start} 0 {start + 100e-12} {vdd})")
    return "\n".join(lines)


PLL_INSTANCE = (
    "xpll vdd 0 ref bias_en ring_en band0 band1 band2 half p0 p1 p2 preset0 preset1 iso "
    "cp_en div_run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div vctrl pll"
)


def phase_loads():
    return "\n".join(f"cload{k} ph{k} 0 {PHASE_LOAD_F}" for k in range(8))


def reference_source(vdd, delay_s):
    # 100 ps edges through 500 Ohm, as from an on-chip buffer
    period = 1 / REFERENCE_HZ
    return (f"vrefsrc refsrc 0 pulse(0 {vdd} {delay_s} 100p 100p {period / 2 - 100e-12} {period})\n"
            f"rref refsrc ref 500")


def band_sweep_deck(corner, points, settle_s=25e-9, measure_s=35e-9):
    """Frequency of ph0 for each (band, vctrl) point, the loop open and vctrl forced."""
    vdd = corner.vdd
    setup = LoopSetup(band=0)
    stop = settle_s + measure_s
    step = 1 / (1.0e9 * 40)
    lines = [
        "* lockhalfstep loop bench: band measurement",
        includes(corner),
        f"vdd vdd 0 {vdd}",
        controls(vdd, setup, {"bias_en": 0, "ring_en": 2e-9, "div_run": None, "cp_en": None,
                              "preset0": None, "preset1": None, "iso": 0}),
        f"vvctrl vctrl 0 {points[0][1]}",
        reference_source(vdd, 10e-9),
        PLL_INSTANCE,
        phase_loads(),
        ".option method=trap",
        ".control",
        "set wr_singlescale",
        "echo \"# code vctrl f_hz\" > band_points.txt",
    ]
    for code, vctrl in points:
        bits = band_bits(code)
        lines += [f"alter vband0 dc = {vdd * bits['band0']}",
                  f"alter vband1 dc = {vdd * bits['band1']}",
                  f"alter vband2 dc = {vdd * bits['band2']}",
                  f"alter vvctrl dc = {vctrl}",
                  f"tran {step} {stop} 0 {step}",
                  f"meas tran m_t1 when v(ph0)={vdd / 2} rise=1 from={settle_s}",
                  f"meas tran m_t2 when v(ph0)={vdd / 2} rise=6 from={settle_s}",
                  "let m_f = 5 / (m_t2 - m_t1)",
                  f"echo {code} {vctrl} $&m_f >> band_points.txt",
                  "let m_t1 = 0", "let m_t2 = 0",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_band_points(path):
    table = measure.read_table(path, ["code", "vctrl", "f_hz"])
    return table


def loop_deck(corner, setup, stop_s, save_waves=True):
    vdd = corner.vdd
    vco_hz = setup.ratio * REFERENCE_HZ
    step = 1 / (vco_hz * setup.steps_per_cycle)
    lines = [
        f"* lockhalfstep loop bench: closed loop at N = {setup.ratio}",
        includes(corner),
        f"vdd vdd 0 {vdd}",
        controls(vdd, setup, {"bias_en": 0, "ring_en": 2e-9, "div_run": setup.run_s,
                              "cp_en": setup.enable_s, "preset0": None, "preset1": None,
                              "iso": None}),
        reference_source(vdd, setup.reference_delay_s),
        PLL_INSTANCE,
        phase_loads(),
        # preset of the filter: both capacitors at the lock voltage
        ".ic " + " ".join(f"v({node})={setup.vctrl}" for node in filter_nodes()),
        ".option method=trap",
        ".save v(ref) v(div) v(ph0) v(vctrl) i(vdd)",
        ".control",
        "set wr_singlescale",
        f"tran {step} {stop_s} 0 {step}",
        "rusage all",
    ]
    if save_waves:
        lines.append("wrdata loop_waves.txt v(ref) v(div) v(ph0) v(vctrl) i(vdd)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def filter_nodes():
    """Nodes of the loop filter that hold charge, as named from the bench."""
    return ["vctrl", "xpll.cp", "xpll.xfilter.zc"]


WAVE_NAMES = ["ref", "div", "ph0", "vctrl", "ivdd"]


def read_waves(path, names):
    """wrdata written with wr_singlescale: one time column, then one column a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 1 + len(names) or data.shape[0] < 10:
        raise BenchError(f"{path} holds {data.shape}, expected {1 + len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path}: time runs backwards")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, index + 1]
    return waves


def settling_time(times, errors, limit_s):
    """Time of the first phase error from which every later one stays under limit_s.

    Returns None when the last error is still over the limit.
    """
    times = np.asarray(times, dtype=float)
    errors = np.abs(np.asarray(errors, dtype=float))
    if times.size == 0 or times.size != errors.size:
        raise BenchError("no phase errors to judge settling")
    over = np.nonzero(errors >= limit_s)[0]
    if over.size == 0:
        return float(times[0])
    if over[-1] == times.size - 1:
        return None
    return float(times[over[-1] + 1])


# the whole bench

def measure_bands(corner, points, name, log):
    deck = band_sweep_deck(corner, points)
    _, cpu_s, _ = run_ngspice(deck, corner.folder, name, timeout_s=1800)
    table = read_band_points(corner.folder / "band_points.txt")
    (corner.folder / "band_points.txt").rename(corner.folder / f"{name}.txt")
    if table["code"].size != len(points):
        raise BenchError(f"{name}: {table['code'].size} points measured of {len(points)}")
    print(f"{name}: {len(points)} points in {cpu_s / 60:.1f} CPU minutes", file=log)
    return table, cpu_s


def first_divider_edge(corner, setup, log):
    """Open-loop start, the same as the closed run up to the pump's enable: divider edge times."""
    probe = LoopSetup(**{**setup.__dict__, "reference_delay_s": 10e-6, "enable_s": 10e-6})
    stop = setup.enable_s + 3 / REFERENCE_HZ
    deck = loop_deck(corner, probe, stop)
    _, cpu_s, _ = run_ngspice(deck, corner.folder, "loop_start", timeout_s=1800)
    waves = read_waves(corner.folder / "loop_waves.txt", WAVE_NAMES)
    (corner.folder / "loop_waves.txt").rename(corner.folder / "loop_start_waves.txt")
    edges = measure.crossings(waves["time"], waves["div"], corner.vdd / 2, "rise")
    print(f"loop_start: divider edges at {[round(e * 1e9, 2) for e in edges]} ns", file=log)
    return edges, cpu_s


def run(corner, ratio=15.5, target_ratio=15.5, forced_band=None, stop_s=3e-6,
        step_error_s=2e-9, log=None):
    target_hz = target_ratio * REFERENCE_HZ
    v_lo, v_hi = WINDOW[0] * corner.vdd, WINDOW[1] * corner.vdd
    cpu_total = 0.0

    # every band at v_lo, then the chosen band across the window
    low, cpu_s = measure_bands(corner, [(code, v_lo) for code in range(8)], "bands_low", log)
    cpu_total += cpu_s
    searched = search_band(low["f_hz"], target_hz)
    band = searched if forced_band is None else forced_band
    if band is None:
        band = 7
    levels = np.linspace(v_lo, v_hi, 4)
    curve, cpu_s = measure_bands(corner, [(band, level) for level in levels], "band_curve", log)
    cpu_total += cpu_s
    vctrl = lock_voltage(curve["vctrl"], curve["f_hz"], target_hz)
    reachable = vctrl is not None
    if vctrl is None:
        vctrl = v_hi if target_hz > curve["f_hz"].max() else v_lo

    # reference placed step_error_s ahead of a divider edge after the pump is enabled
    setup = LoopSetup(ratio=ratio, band=band, vctrl=vctrl)
    edges, cpu_s = first_divider_edge(corner, setup, log)
    cpu_total += cpu_s
    later = edges[edges - step_error_s > setup.enable_s + 2e-9]
    if later.size == 0:
        raise BenchError("the divider gave no edge after the pump's enable in the open-loop start")
    setup.reference_delay_s = float(later[0] - step_error_s)

    # closed loop
    deck = loop_deck(corner, setup, stop_s)
    text, cpu_s, _ = run_ngspice(deck, corner.folder, "loop", timeout_s=3300)
    cpu_total += cpu_s
    points = transient_points(text)
    waves = read_waves(corner.folder / "loop_waves.txt", WAVE_NAMES)
    return evaluate(corner, waves, setup, target_hz, stop_s, points, cpu_s, cpu_total, {
        "searched_band": -1 if searched is None else searched,
        "band": band,
        "band_reaches_target": int(reachable),
        "vctrl_preset_v": round(vctrl, 4),
    })


def evaluate(corner, waves, setup, target_hz, stop_s, points, cpu_loop_s, cpu_total_s, extra):
    vdd = corner.vdd
    time_s = waves["time"]
    reference = measure.crossings(time_s, waves["ref"], vdd / 2, "rise")
    divider = measure.crossings(time_s, waves["div"], vdd / 2, "rise")
    output = measure.crossings(time_s, waves["ph0"], vdd / 2, "rise")
    if reference.size < 10:
        raise BenchError(f"only {reference.size} reference edges in the run")
    locked, details = measure.lock_decision(reference, divider, output, target_hz)
    times, errors = measure.phase_errors(reference, divider)
    with open(corner.folder / "phase_errors.txt", "w") as table:
        table.write("# reference edge (ns), phase error (ps), divider minus reference\n")
        for edge, error in zip(times, errors):
            table.write(f"{edge * 1e9:.3f} {error * 1e12:.2f}\n")
    last = time_s >= time_s[-1] - 0.5e-6
    power_w = -float(np.mean(waves["ivdd"][last])) * vdd
    settle = settling_time(times, errors, 100e-12) if times.size else None
    figures = dict(extra)
    figures.update({
        "locked": int(locked),
        "first_error_ns": round(float(errors[0]) * 1e9, 3) if errors.size else float("nan"),
        "worst_error_ps": round(details["worst_error_s"] * 1e12, 2),
        "reference_edges": details["reference_count"],
        "divider_edges": details["divider_count"],
        "output_mhz": round(details["output_hz"] / 1e6, 4),
        "power_mw": round(power_w * 1e3, 3),
        "steps_per_cycle": round(points / (stop_s * setup.ratio * REFERENCE_HZ), 1),
        "cpu_minutes": round(cpu_loop_s / 60, 2),
        "bench_cpu_minutes": round(cpu_total_s / 60, 2),
    })
    if settle is not None:
        figures["settle_us"] = round(settle * 1e6, 3)
    return figures
