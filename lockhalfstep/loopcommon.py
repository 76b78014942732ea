"""What the loop, model and jitter benches share: the corner, the constants, the PLL deck,
step placement and settling."""

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import rules

from .spice import BenchError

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

# The ring held at the rough lock voltage, for its drift. After the bank keepers the drift
# is flat within 0.01 % from about 0.3 us at every corner (2 us runs of this bench), and
# within 0.05 % from 50 ns to 3 us in the ring drift study; a 1 us hold at tt on the circuits
# of 15f6f4b read -0.007 % in the window centred at 100 ns and within 0.003 % of the last
# window's value from 200 ns on. In the clean-clone CI run at 380d14b a 0.5 us hold read the
# windows centred at 200 and 300 ns within 0.002 % of the ring at 0.5 us at tt, ss and ff. So
# 0.3 us is measured and the behavioural ring holds the last value beyond it.
DRIFT_START_S = 50e-9
DRIFT_HOLD_S = 0.3e-6
DRIFT_WINDOW_S = 100e-9

FIRST_ERROR_TOLERANCE = 0.10
MODEL_CYCLES = 10

RING_EN_S = 2e-9
DIV_RUN_S = 20e-9
PROBE_S = 90e-9


def commit(root):
    """git describe of the tree a bench runs in, or 'unknown' outside a git tree."""
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=root,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return result.stdout.strip()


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


# decks

@dataclass
class LoopSetup:
    ratio: float = 15.5
    band: int = 0
    vctrl: float = 0.9
    steps_per_cycle: int = STEPS_PER_CYCLE
    extra: dict = field(default_factory=dict)


def includes(corner, levels=True):
    lines = [f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'circuits' / 'divclk.spice'}"]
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
xvtoi vdd 0 vctrl en ibn vring vtoi
xring vdd 0 vring band0 band1 band2 en n0p n0n n1p n1n n2p n2n n3p n3n ring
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
