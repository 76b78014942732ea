"""Transistor loop bench: band measurement, band choice, the closed-loop run and its figures."""

import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import rules

from . import measure

ROOT = Path(__file__).resolve().parents[1]

REFERENCE_HZ = 50e6
REFERENCE_PERIOD_S = 1 / REFERENCE_HZ
WINDOW = (0.30, 0.64)          # control window, share of vdd
V_MID = rules.V_MID
PHASE_LOAD_F = 50e-15
STEPS_PER_CYCLE = 50

LOCK_LIMIT_S = 100e-12
HOLD_S = 0.5e-6
SETTLE_BAND_S = 40e-12
SEGMENT_CYCLES = 5
MAX_CYCLES = 150

# Reference cycles after the step at which the CI run stops unsettled, so that no corner's
# bench passes 25 CPU minutes. Measured with the machine loaded: 13, 10 and 16 CPU minutes a
# microsecond of closed loop and 2.9, 2.4 and 3.7 of band decks at tt, ss and ff. At ss the
# loop needs about 2.9 us to settle and hold, which does not fit.
CYCLE_LIMITS = {"tt": 95, "ss": 100, "ff": 64}


def commit(root):
    """git describe of the tree a bench runs in, or 'unknown' outside a git tree."""
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=root,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return result.stdout.strip()


def max_cycles(corner_name):
    try:
        return CYCLE_LIMITS[corner_name]
    except KeyError:
        raise BenchError(f"no cycle limit for corner {corner_name}") from None
# Form of the CI run at each corner. The whole-transistor run to settled plus 0.5 us took
# 32.4, 27.4 (stopped unsettled at its limit) and 31.9 CPU minutes at tt, ss and ff in a
# clean-clone CI run on eight busy cores, over 30 at each corner, so the two-run form serves
# at all three. make lock and make lock-corners keep the whole form.
WHOLE = "whole"
TWO_RUN = "two-run"
FORMS = {"tt": TWO_RUN, "ss": TWO_RUN, "ff": TWO_RUN}


def corner_form(corner_name):
    try:
        return FORMS[corner_name]
    except KeyError:
        raise BenchError(f"no loop form for corner {corner_name}") from None


# The ring held at the rough lock voltage, for its drift. After the bank keepers the drift
# is flat within 0.01 % from about 0.3 us at every corner (2 us runs of this bench), and
# within 0.05 % from 50 ns to 3 us in the ring drift study, so 1 us is measured and the
# behavioural ring holds the last value beyond it.
DRIFT_START_S = 50e-9
DRIFT_HOLD_S = 1.0e-6
DRIFT_WINDOW_S = 100e-9

FIRST_ERROR_TOLERANCE = 0.10
MODEL_CYCLES = 10

RING_EN_S = 2e-9
DIV_RUN_S = 20e-9
PROBE_S = 90e-9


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

def search_band(frequencies, ratio):
    """The logic's band search (model/rules.py) on measured band frequencies.

    frequencies maps (code, level) to the ring's frequency in Hz, level "v_lo",
    "v_mid" or "v_hi".  Returns the rules' SearchResult.
    """
    def count(code, level):
        frequency_hz = frequencies.get((code, level))
        if frequency_hz is None or not np.isfinite(frequency_hz) or frequency_hz <= 0:
            raise BenchError(f"band {code} has no frequency at {level}")
        return rules.search_count(frequency_hz / ratio, REFERENCE_HZ)

    return rules.search_band(count)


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


def fitted_lock_voltage(vctrl, frequency_hz, target_hz):
    """Lock voltage from a straight line through a few close points around it."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if vctrl.size < 2 or vctrl.size != frequency_hz.size:
        raise BenchError("a fit needs two points or more")
    slope, offset = np.polyfit(vctrl, frequency_hz, 1)
    if slope <= 0:
        raise BenchError("the fine points do not rise with the control voltage")
    return float((target_hz - offset) / slope), float(slope)


# step placement

def place_step(divider_edges, step_s, after_s, period_s=REFERENCE_PERIOD_S, guard_s=1e-9):
    """Reference and enable times that make the first compared pair carry step_s.

    The divider edges seen so far give its period, and the later edges are
    predicted from it.  The reference is placed step_s ahead of a predicted
    divider edge (positive step_s: the divider is late), and the PFD and pump
    are enabled halfway between that pair's earlier edge and the divider edge
    before it, so no other edge reaches the PFD first.  Every time lies after
    after_s.  Returns (reference_s, enable_s, divider_s).
    """
    edges = np.asarray(divider_edges, dtype=float)
    if edges.size < 2:
        raise BenchError("the divider gave fewer than two edges before the step")
    divider_period = float(np.median(np.diff(edges)))
    if abs(step_s) > 0.4 * min(divider_period, period_s):
        raise BenchError(f"a step of {step_s * 1e9:.2f} ns is too large to place")
    for count in range(1, 50):
        divider = edges[-1] + count * divider_period
        previous = divider - divider_period
        reference = divider - step_s
        first = min(reference, divider)
        enable = 0.5 * (previous + first)
        if enable > after_s + guard_s and first - enable > guard_s:
            return reference, enable, divider
    raise BenchError("no place for the step was found")


def first_compared_error(reference_edges, divider_edges, enable_s):
    """Error of the first pair the PFD compares: the first divider edge after the
    enable minus the first reference edge after it (positive: divider late)."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    reference = reference_edges[reference_edges > enable_s]
    divider = divider_edges[divider_edges > enable_s]
    if reference.size == 0 or divider.size == 0:
        raise BenchError("no reference or divider edge after the enable")
    return float(divider[0] - reference[0])


def check_first_error(first_s, requested_s, tolerance=FIRST_ERROR_TOLERANCE):
    if requested_s == 0:
        raise BenchError("a step of zero cannot be checked")
    if abs(first_s - requested_s) > tolerance * abs(requested_s):
        raise BenchError(f"the first compared error is {first_s * 1e9:.3f} ns against a step of "
                         f"{requested_s * 1e9:.3f} ns")


# settling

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


def steady_time(times, errors, band_s=SETTLE_BAND_S, limit_s=LOCK_LIMIT_S):
    """Time of the first phase error from which every later one lies within a
    band_s wide band and under limit_s.  Returns None when the last one does not."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size == 0 or times.size != errors.size:
        raise BenchError("no phase errors to judge settling")
    low = high = None
    start = None
    for index in range(times.size - 1, -1, -1):
        error = errors[index]
        low = error if low is None else min(low, error)
        high = error if high is None else max(high, error)
        if high - low > band_s or max(abs(low), abs(high)) >= limit_s:
            break
        start = index
    return None if start is None else float(times[start])


def should_stop(times, errors, hold_s=HOLD_S, limit_s=LOCK_LIMIT_S):
    """True once every error of the last hold_s, and every later one, is under limit_s."""
    if len(times) == 0:
        return False
    since = settling_time(times, errors, limit_s)
    return since is not None and times[-1] - since >= hold_s - 0.5 * REFERENCE_PERIOD_S


# simulation

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

FAILURES = (r"^\s*Error", r"Transient solution failed", r"timestep too small",
            r"could not find a valid modelname")


def check_log(name, text, log_path):
    for pattern in FAILURES:
        found = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if found:
            raise BenchError(f"{name}: ngspice reported '{found.group(0).strip()}'; see {log_path}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck_text, folder, name):
    """Run one deck in batch mode; returns the log text and the CPU seconds it took."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    before = cpu_seconds()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    cpu_s = cpu_seconds() - before
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}; see {log}")
    check_log(name, text, log)
    return text, cpu_s


class Session:
    """ngspice in pipe mode, so a transient can be paused, read and resumed."""

    MARKER = "@@lockhalfstep@@"

    def __init__(self, deck_text, folder, name):
        self.folder = Path(folder)
        self.name = name
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / f"{name}.sp").write_text(deck_text)
        self.log_path = self.folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.cpu_before = cpu_seconds()
        try:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None

    def command(self, *lines):
        text = "".join(f"{line}\n" for line in lines) + f"echo {self.MARKER}\n"
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"{self.name}: ngspice stopped; see {self.log_path}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                self.log.flush()
                raise BenchError(f"{self.name}: ngspice stopped; see {self.log_path}")
            if line.strip() == self.MARKER:
                break
            output.append(line)
        reply = "".join(output)
        self.log.write(reply)
        self.log.flush()
        check_log(self.name, reply, self.log_path)
        return reply

    def run_until(self, time_s, wave_path, vectors, names):
        """Resume the paused transient until past time_s, then write and read its waves.

        Fails when the transient ends before time_s (its own stop time is too early), since
        every later resume would then find no job and the run would go round without end."""
        self.command("delete all", f"stop when time > {time_s}")
        self.command("resume")
        self.command(f"wrdata {Path(wave_path).name} {vectors}")
        waves = read_waves(wave_path, names)
        reached_until(waves["time"][-1], time_s, self.name)
        return waves

    def close(self):
        """Ends ngspice and returns its CPU seconds."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.communicate()
        self.log.close()
        return cpu_seconds() - self.cpu_before


def reached_until(last_s, time_s, name, tolerance_s=1e-12):
    """A paused transient must have reached the time it was resumed to."""
    if last_s < time_s - tolerance_s:
        raise BenchError(f"{name}: the transient ended at {last_s * 1e6:.4f} us, before the "
                         f"{time_s * 1e6:.4f} us it was resumed to")


def transient_points(log_text):
    found = re.findall(r"Transient timepoints\s*=?\s*(\d+)", log_text, re.IGNORECASE)
    if not found:
        raise BenchError("the log has no count of transient timepoints")
    return int(found[-1])


# decks

@dataclass
class LoopSetup:
    ratio: float = 15.5
    band: int = 0
    vctrl: float = 0.9
    steps_per_cycle: int = STEPS_PER_CYCLE
    extra: dict = field(default_factory=dict)


def includes(corner, levels=True):
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    if levels:
        lines += [f".include {ROOT / 'circuits' / 'divider.spice'}",
                  f".include {ROOT / 'circuits' / 'pll.spice'}"]
    return "\n".join(lines)


def band_sources(vdd, code):
    return "\n".join(f"v{name} {name} 0 {vdd * level}" for name, level in band_bits(code).items())


def reference_source(vdd, delay_s):
    # 100 ps edges through 500 Ohm, as from an on-chip buffer
    period = REFERENCE_PERIOD_S
    return (f"vrefsrc refsrc 0 pulse(0 {vdd} {delay_s} 100p 100p {period / 2 - 100e-12} {period})\n"
            f"rref refsrc ref 500")


def reference_pulse(vdd, delay_s):
    period = REFERENCE_PERIOD_S
    return f"[ 0 {vdd} {delay_s} 100p 100p {period / 2 - 100e-12} {period} ]"


RING_INSTANCES = """xbias vdd 0 vdd ibp ibn bias
xmpd ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xring vdd 0 vctrl band0 band1 band2 en ibn n0p n0n n1p n1n n2p n2n n3p n3n ring
xbuf0 vdd 0 n0p ph0 tap0 phasebuf
xbuf1 vdd 0 n1n ph1 tap1 phasebuf
xbuf2 vdd 0 n2p ph2 tap2 phasebuf
xbuf3 vdd 0 n3n ph3 tap3 phasebuf
xbuf4 vdd 0 n0n ph4 tap4 phasebuf
xbuf5 vdd 0 n1p ph5 tap5 phasebuf
xbuf6 vdd 0 n2n ph6 tap6 phasebuf
xbuf7 vdd 0 n3p ph7 tap7 phasebuf"""


def tap_loads():
    # the pump's input diode on ibp, and on every tap the gate area of one divider clock input
    lines = []
    for k in range(8):
        lines += [f"xmtn{k} 0 tap{k} 0 0 sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7 as=0.7 "
                  f"pd=5.42 ps=5.42",
                  f"xmtp{k} vdd tap{k} vdd vdd sky130_fd_pr__pfet_01v8 w=4.84 l=0.15 ad=1.4 "
                  f"as=1.4 pd=10.3 ps=10.3",
                  f"cwdummy{k} tap{k} 0 4f",
                  f"cwtap{k} tap{k} 0 3f"]
    return "\n".join(lines)


def phase_loads():
    return "\n".join(f"cload{k} ph{k} 0 {PHASE_LOAD_F}" for k in range(8))


LEVELS = 8


def ring_deck(corner, runs, title):
    """The ring with its bias and loaded buffers, one transient a run.

    runs is a list of (code, levels, start_s, dwell_s): vctrl holds the first
    level until start_s + dwell_s and then steps to the next level every
    dwell_s.  Run k writes ph0 to {title}_k.txt.
    """
    vdd = corner.vdd
    parameters = " ".join(f"l{k}={runs[0][1][0]}" for k in range(LEVELS))
    points = ["0 {l0}"]
    for k in range(1, LEVELS):
        points.append(f"{{t0+{k}*dw-0.5n}} {{l{k - 1}}} {{t0+{k}*dw}} {{l{k}}}")
    lines = [
        f"* lockhalfstep loop bench: {title}",
        includes(corner, levels=False),
        f".param code=0 t0=50n dw=30n {parameters}",
        f"vdd vdd 0 {vdd}",
        f"ven en 0 pwl(0 0 {RING_EN_S} 0 {RING_EN_S + 100e-12} {vdd})",
        f"vband0 band0 0 {{{vdd}*(code-2*floor(code/2))}}",
        f"vband1 band1 0 {{{vdd}*(floor(code/2)-2*floor(code/4))}}",
        f"vband2 band2 0 {{{vdd}*floor(code/4)}}",
        f"vvctrl vctrl 0 pwl({' '.join(points)})",
        RING_INSTANCES,
        tap_loads(),
        phase_loads(),
        ".option method=trap",
        ".save v(ph0)",
        ".control",
        "set wr_singlescale",
    ]
    step = 1 / (1.0e9 * STEPS_PER_CYCLE)
    for index, (code, levels, start_s, dwell_s) in enumerate(runs):
        if not 1 <= len(levels) <= LEVELS:
            raise BenchError(f"a run holds 1 to {LEVELS} levels")
        padded = list(levels) + [levels[-1]] * (LEVELS - len(levels))
        values = " ".join(f"l{k}={level}" for k, level in enumerate(padded))
        stop = start_s + len(levels) * dwell_s
        lines += [f"alterparam code={code}",
                  f"alterparam t0={start_s}",
                  f"alterparam dw={dwell_s}"]
        lines += [f"alterparam {value}" for value in values.split()]
        lines += ["reset",
                  f"tran {step} {stop} 0 {step}",
                  f"wrdata {title}_{index}.txt v(ph0)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def window_frequencies(time, value, level, levels, start_s, dwell_s):
    """Mean frequency of the rising edges in the last three quarters of each dwell."""
    edges = measure.crossings(time, value, level, "rise")
    frequencies = []
    for index in range(len(levels)):
        begin = start_s + (index + 0.25) * dwell_s
        end = start_s + (index + 1) * dwell_s
        inside = edges[(edges >= begin) & (edges <= end)]
        if inside.size < 4:
            raise BenchError(f"only {inside.size} edges between {begin * 1e9:.1f} and "
                             f"{end * 1e9:.1f} ns")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return frequencies


PLL_INSTANCE = (
    "xpll vdd 0 ref bias_en ring_en band0 band1 band2 half p0 p1 p2 preset0 preset1 iso "
    "cp_en div_run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div vctrl pll"
)


def pll_controls(vdd, setup):
    """Sources for the logic's outputs. ref and cp_en start idle and are set at the step."""
    bits = {**band_bits(setup.band), **n_code(setup.ratio)}
    lines = [f"v{name} {name} 0 {vdd * level}" for name, level in bits.items()]
    lines += [f"vbias_en bias_en 0 {vdd}",
              f"vring_en ring_en 0 pwl(0 0 {RING_EN_S} 0 {RING_EN_S + 100e-12} {vdd})",
              f"vdiv_run div_run 0 pwl(0 0 {DIV_RUN_S} 0 {DIV_RUN_S + 100e-12} {vdd})",
              f"vcp_en cp_en 0 pwl(0 0 1 0 {1 + 100e-12} {vdd})",
              "vpreset0 preset0 0 0", "vpreset1 preset1 0 0", "viso iso 0 0"]
    return "\n".join(lines)


def loop_deck(corner, setup):
    vdd = corner.vdd
    return "\n".join([
        f"* lockhalfstep loop bench: closed loop at N = {setup.ratio}",
        includes(corner),
        f"vdd vdd 0 {vdd}",
        pll_controls(vdd, setup),
        reference_source(vdd, 1.0),
        PLL_INSTANCE,
        phase_loads(),
        # preset of the filter: both capacitors at the lock voltage
        ".ic " + " ".join(f"v({node})={setup.vctrl}" for node in filter_nodes()),
        ".option method=trap",
        ".save v(ref) v(div) v(ph0) v(vctrl) i(vdd)",
        ".end",
        "",
    ])


def filter_nodes():
    """Nodes of the loop filter that hold charge, as named from the bench."""
    return ["vctrl", "xpll.cp", "xpll.xfilter.zc"]


WAVE_NAMES = ["ref", "div", "ph0", "vctrl", "ivdd"]
WAVE_VECTORS = "v(ref) v(div) v(ph0) v(vctrl) i(vdd)"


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


# the whole bench

def measure_bands(corner, runs, title, log):
    """Table of code, vctrl and frequency for every level of every run."""
    _, cpu_s = run_ngspice(ring_deck(corner, runs, title), corner.folder, title)
    rows = []
    for index, (code, levels, start_s, dwell_s) in enumerate(runs):
        waves = read_waves(corner.folder / f"{title}_{index}.txt", ["ph0"])
        found = window_frequencies(waves["time"], waves["ph0"], corner.vdd / 2, levels,
                                   start_s, dwell_s)
        rows += [(code, level, frequency) for level, frequency in zip(levels, found)]
    with open(corner.folder / f"{title}.txt", "w") as table:
        table.write("# code vctrl f_hz\n")
        for code, level, frequency in rows:
            table.write(f"{code} {level:.5f} {frequency:.6e}\n")
    print(f"{title}: {len(rows)} points in {cpu_s / 60:.2f} CPU minutes", file=log)
    return {"code": np.array([row[0] for row in rows], dtype=float),
            "vctrl": np.array([row[1] for row in rows]),
            "f_hz": np.array([row[2] for row in rows])}, cpu_s


def lock_point(corner, target_hz, forced_band, log):
    """Searched band, chosen band and its lock voltage, measured on the ring alone.

    The search counts each band at v_mid from 45 ns after en, as the logic does.  The lock voltage
    comes from four points 6 mV apart, measured 300 ns and more after en, when
    the ring's start-up has settled.
    """
    v_lo, v_hi = WINDOW[0] * corner.vdd, WINDOW[1] * corner.vdd
    cpu_total = 0.0

    # the search counts at v_mid, and the two end counts
    levels_by_name = {"v_lo": v_lo, "v_mid": V_MID * corner.vdd, "v_hi": v_hi}
    wanted = [(code, "v_mid") for code in range(8)] + [(7, "v_lo"), (0, "v_hi")]
    search = [(code, [levels_by_name[level]], 45e-9, 40e-9) for code, level in wanted]
    counted, cpu_s = measure_bands(corner, search, "bands_search", log)
    cpu_total += cpu_s
    result = search_band(dict(zip(wanted, counted["f_hz"])), target_hz / REFERENCE_HZ)
    searched = None if result.cal_fail else result.band
    band = forced_band if forced_band is not None else result.band

    levels = list(np.linspace(v_lo, v_hi, 7))
    curve, cpu_s = measure_bands(corner, [(band, levels, 60e-9, 30e-9)], "band_curve", log)
    cpu_total += cpu_s
    rough = lock_voltage(curve["vctrl"], curve["f_hz"], target_hz)
    if rough is None:
        vctrl = v_hi if target_hz > curve["f_hz"].max() else v_lo
        return {"searched": searched, "band": band, "vctrl": vctrl, "reachable": False,
                "kvco": float("nan"), "cpu_s": cpu_total}

    from . import tworun

    # the ring held at the rough lock voltage gives its drift, then the fine points
    fine_levels = [rough] + [rough + offset for offset in (-9e-3, -3e-3, 3e-3, 9e-3)]
    fine, cpu_s = measure_bands(corner, [(band, fine_levels, DRIFT_HOLD_S, 40e-9)], "band_fine",
                                log)
    cpu_total += cpu_s
    vctrl, kvco = fitted_lock_voltage(fine["vctrl"], fine["f_hz"], target_hz)
    held = read_waves(corner.folder / "band_fine_0.txt", ["ph0"])
    centres, drift_hz = tworun.drift_table(held["time"], held["ph0"], corner.vdd / 2,
                                           DRIFT_START_S, DRIFT_HOLD_S, DRIFT_WINDOW_S)
    drift = tworun.drift_gain(centres, drift_hz, fine["f_hz"][0], DRIFT_HOLD_S)
    print(f"lock point: band {band}, {rough:.4f} V from the curve, {vctrl:.4f} V from the fine "
          f"points; drift from {centres[0] * 1e9:.0f} ns to {centres[-1] * 1e9:.0f} ns after en: "
          + " ".join(f"{(gain - 1) * 100:+.3f}" for gain in drift[1][1:-2]) + " %", file=log)
    return {"searched": searched, "band": band, "vctrl": vctrl, "reachable": True,
            "kvco": kvco, "cpu_s": cpu_total,
            "curve": (curve["vctrl"], curve["f_hz"]), "fine": (fine["vctrl"], fine["f_hz"]),
            "drift": drift, "drift_pct": round((drift[1][1] - 1) * 100, 3)}


def run(corner, ratio=15.5, target_ratio=15.5, forced_band=None, step_error_s=2e-9,
        full_s=None, max_cycles=MAX_CYCLES, form=WHOLE, log=None):
    """Band measurement, then the closed loop from a preset and a phase step.

    In the whole form the transistor loop runs in segments of SEGMENT_CYCLES
    reference cycles until its errors have stayed under the lock limit for
    HOLD_S, or for max_cycles cycles; with full_s it goes on to full_s with no
    early stop.  In the two-run form a settling run on a behavioural ring and
    divider does the settling, and a short transistor run started in lock shows
    the count and the corrections.
    """
    target_hz = target_ratio * REFERENCE_HZ
    point = lock_point(corner, target_hz, forced_band, log)
    setup = LoopSetup(ratio=ratio, band=point["band"], vctrl=point["vctrl"])
    extra = {
        "searched_band": -1 if point["searched"] is None else point["searched"],
        "band": point["band"],
        "band_reaches_target": int(point["reachable"]),
        "vctrl_preset_v": round(point["vctrl"], 4),
        "kvco_mhz_per_v": round(point["kvco"] / 1e6, 1),
        "drift_pct": point.get("drift_pct", float("nan")),
        "band_cpu_minutes": round(point["cpu_s"] / 60, 2),
    }

    if form == WHOLE:
        outcome = closed_loop(corner, setup, step_error_s, full_s, max_cycles, log)
        figures = evaluate(corner, outcome["waves"], setup, target_hz, outcome, extra)
        figures["bench_cpu_minutes"] = round((point["cpu_s"] + outcome["cpu_s"]) / 60, 2)
        return figures
    if form != TWO_RUN:
        raise BenchError(f"unknown form {form!r} of the loop bench")
    if not point["reachable"]:
        raise BenchError("the chosen band does not reach the target, so there is no lock voltage")

    from . import tworun

    curve = tworun.behavioural_curve(*point["curve"], *point["fine"])
    settling = tworun.settling_run(corner, setup, curve, point["drift"], step_error_s,
                                   tworun.SETTLE_CYCLES, log)
    # The short run starts in lock. The ring alone gives a first estimate, and the PLL netlist
    # itself the preset, because the ring's loads in the whole PLL move it by up to 0.3 %.
    estimate_v = tworun.drift_preset(point["vctrl"], point["kvco"], target_hz, point["drift"],
                                     tworun.short_preset_time())
    preset = tworun.pll_preset(corner, ratio, point["band"], estimate_v, point["kvco"], target_hz,
                               log)
    short = tworun.short_run(corner, LoopSetup(ratio=ratio, band=point["band"],
                                               vctrl=preset.pop("vctrl")), log)
    figures = dict(extra)
    figures.update(settling)
    figures.update(preset)
    figures.update(short)
    figures["short_output_error_pct"] = round((short["short_output_mhz"] * 1e6
                                               / (ratio * REFERENCE_HZ) - 1) * 100, 3)
    figures["locked"] = int(settling["settling_locked"] and short["short_count_ok"]
                            and short["short_up_ok"] and short["short_down_ok"])
    figures["bench_cpu_minutes"] = round(point["cpu_s"] / 60 + settling["settling_cpu_minutes"]
                                         + preset["preset_cpu_minutes"]
                                         + short["short_cpu_minutes"], 2)
    return figures


def transient_stop(full_s, max_cycles):
    """Stop time of the closed loop's transient: past full_s when a full length is asked for,
    else two cycles past the cycle limit, so that the run can always reach its own stop."""
    limit_s = PROBE_S + (max_cycles + 2) * REFERENCE_PERIOD_S
    if full_s is None:
        return limit_s
    return max(limit_s, full_s + REFERENCE_PERIOD_S)


def closed_loop(corner, setup, step_error_s, full_s, max_cycles, log):
    vco_hz = setup.ratio * REFERENCE_HZ
    step = 1 / (vco_hz * setup.steps_per_cycle)
    session = Session(loop_deck(corner, setup), corner.folder, "loop")
    wave_path = corner.folder / "loop_waves.txt"
    try:
        session.command("set wr_singlescale", f"stop when time > {PROBE_S}")
        session.command(f"tran {step} {transient_stop(full_s, max_cycles)} 0 {step}")
        session.command(f"wrdata {wave_path.name} {WAVE_VECTORS}")
        waves = read_waves(wave_path, WAVE_NAMES)
        edges = measure.crossings(waves["time"], waves["div"], corner.vdd / 2, "rise")
        edges = edges[edges > DIV_RUN_S]
        reference_s, enable_s, divider_s = place_step(edges, step_error_s, PROBE_S)
        print(f"step: divider edges at {[round(float(e) * 1e9, 2) for e in edges]} ns, reference at "
              f"{reference_s * 1e9:.3f} ns, enable at {enable_s * 1e9:.3f} ns", file=log)
        session.command(f"alter @vrefsrc[pulse] = {reference_pulse(corner.vdd, reference_s)}",
                        f"alter @vcp_en[pwl] = [ 0 0 {enable_s} 0 {enable_s + 100e-12} "
                        f"{corner.vdd} ]")

        stop_s = (full_s if full_s is not None
                  else reference_s + max_cycles * REFERENCE_PERIOD_S + 1e-9)
        pause_s = reference_s
        stopped_early = False
        while True:
            pause_s = min(pause_s + SEGMENT_CYCLES * REFERENCE_PERIOD_S, stop_s)
            waves = session.run_until(pause_s, wave_path, WAVE_VECTORS, WAVE_NAMES)
            if waves["time"][-1] >= stop_s - 1e-12:
                break
            if full_s is None:
                times, errors = loop_errors(corner, waves, enable_s)
                if should_stop(times, errors):
                    stopped_early = True
                    break
        reply = session.command("rusage all")
        points = transient_points(reply)
    finally:
        cpu_s = session.close()
    print(f"loop: {waves['time'][-1] * 1e6:.3f} us, {points} time points, "
          f"{cpu_s / 60:.2f} CPU minutes", file=log)
    return {"waves": waves, "reference_s": reference_s, "enable_s": enable_s,
            "points": points, "cpu_s": cpu_s, "stopped_early": stopped_early,
            "step_s": step_error_s}


def loop_errors(corner, waves, enable_s):
    reference = measure.crossings(waves["time"], waves["ref"], corner.vdd / 2, "rise")
    divider = measure.crossings(waves["time"], waves["div"], corner.vdd / 2, "rise")
    reference = reference[reference > enable_s]
    divider = divider[divider > enable_s]
    if reference.size < 2 or divider.size < 1:
        return np.array([]), np.array([])
    return measure.phase_errors(reference, divider)


def evaluate(corner, waves, setup, target_hz, outcome, extra):
    vdd = corner.vdd
    time_s = waves["time"]
    enable_s = outcome["enable_s"]
    reference = measure.crossings(time_s, waves["ref"], vdd / 2, "rise")
    divider = measure.crossings(time_s, waves["div"], vdd / 2, "rise")
    output = measure.crossings(time_s, waves["ph0"], vdd / 2, "rise")
    reference = reference[reference > enable_s]
    divider = divider[divider > enable_s]
    if reference.size < 10:
        raise BenchError(f"only {reference.size} reference edges in the run")

    first = first_compared_error(reference, divider, enable_s)
    check_first_error(first, outcome["step_s"])
    locked, details = measure.lock_decision(reference, divider, output, target_hz)
    times, errors = measure.phase_errors(reference, divider)
    with open(corner.folder / "phase_errors.txt", "w") as table:
        table.write("# reference edge (ns), phase error (ps), divider minus reference\n")
        for edge, error in zip(times, errors):
            table.write(f"{edge * 1e9:.3f} {error * 1e12:.2f}\n")

    last = time_s >= time_s[-1] - 0.5e-6
    power_w = -float(np.mean(waves["ivdd"][last])) * vdd
    vctrl_end = float(np.mean(waves["vctrl"][last]))
    settle = settling_time(times, errors, LOCK_LIMIT_S)
    steady = steady_time(times, errors)
    run_s = time_s[-1] - outcome["reference_s"]
    figures = dict(extra)
    figures.update({
        "locked": int(locked),
        "first_error_ns": round(first * 1e9, 3),
        "worst_error_ps": round(details["worst_error_s"] * 1e12, 2),
        "margin_ps": round((LOCK_LIMIT_S - details["worst_error_s"]) * 1e12, 2),
        "mean_error_ps": round(float(np.mean(errors[times >= time_s[-1] - 0.5e-6])) * 1e12, 2),
        "reference_edges": details["reference_count"],
        "divider_edges": details["divider_count"],
        "output_mhz": round(details["output_hz"] / 1e6, 4),
        "vctrl_end_v": round(vctrl_end, 4),
        "preset_error_mv": round((vctrl_end - setup.vctrl) * 1e3, 2),
        "power_mw": round(power_w * 1e3, 3),
        "run_us": round(run_s * 1e6, 3),
        "stopped_early": int(outcome["stopped_early"]),
        "steps_per_cycle": round(outcome["points"] / (time_s[-1] * setup.ratio * REFERENCE_HZ), 1),
        "cpu_minutes": round(outcome["cpu_s"] / 60, 2),
        "step_errors_s": [float(error) for error in errors[:MODEL_CYCLES]],
    })
    if settle is not None:
        figures["settle_us"] = round((settle - outcome["reference_s"]) * 1e6, 3)
    if steady is not None:
        figures["steady_us"] = round((steady - outcome["reference_s"]) * 1e6, 3)
    return figures
