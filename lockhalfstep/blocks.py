"""Small block decks that give the loop model its parameters at one corner, and their readers."""

import re
from dataclasses import dataclass

import numpy as np

from model import rules

from . import measure, pump
from .loopcommon import PHASE_LOAD_F, REFERENCE_HZ, ROOT, band_bits, n_code
from .spice import BenchError, read_waves

RING_STEPS = 25                 # steps a cycle of the fastest band in the band decks
DIVIDER_STEPS = 40              # steps a VCO cycle in the wake deck
LEVELS = (0.30, 0.4133, 0.5267, 0.64)
FIRST_SEGMENT_S = 22e-9
SEGMENT_S = 13e-9
WINDOW_S = 8e-9
SETTLE_S = 4e-9                 # after a level step, or after the ring's own start at 2 ns
# The ring's drift after en, against its last window. In the clean-clone CI run at 5de811d a
# 0.8 us run read the 470 to 500 ns window within 0.0071 % of the 770 to 800 ns one at tt, ss
# and ff, so the run ends at 500 ns.
DRIFT_WINDOWS_S = ((14e-9, 30e-9), (30e-9, 60e-9), (200e-9, 230e-9), (470e-9, 500e-9))
WAKE_S = 10e-9
STANDBY_S = 100e-6


def header(corner, title):
    return [f"* {title}", f".include {corner.header}", f".include {corner.netlist}",
            f"vdd vdd 0 {corner.vdd}"]


def band_sources(code, vdd):
    return [f"v{name} {name} 0 {vdd * level}" for name, level in band_bits(code).items()]


def alter_band(code, vdd):
    return [f"alter v{name} dc = {vdd * level}" for name, level in band_bits(code).items()]


# ring with its bias, eight phase buffers and their loads

FIRST_STAGE = """.subckt firststage vdd in out
xm1p x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm1n x1 in 0 0 sky130_fd_pr__nfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
xm2p out x1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm2n out x1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cout out 0 5f
.ends firststage"""


def ring_core(vdd, divider=False):
    """Bias, ring and its eight phase buffers with their loads.

    With the divider, taps 0 and 4 drive it, and the other six nodes carry only the
    buffers' first stages, which is all the ring sees of them; the 50 fF output
    stages there would double the CPU of the wake run and move no divider edge.
    """
    lines = [
        "xbias vdd 0 vdd ibp ibn bias",
        # the pump's input diode on ibp
        "xmpd ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xvtoi vdd 0 vctrl ring_en ibn vring vtoi",
        "xring vdd 0 vring band0 band1 band2 ring_en n0p n0n n1p n1n n2p n2n n3p n3n ring",
    ]
    if divider:
        lines.append(FIRST_STAGE)
    nodes = ["n0p", "n1n", "n2p", "n3n", "n0n", "n1p", "n2n", "n3p"]
    for k, node in enumerate(nodes):
        if divider and k not in (0, 4):
            lines.append(f"xfirst{k} vdd {node} out{k} firststage")
            continue
        if k == 4:
            # held high while the ring is stopped, as in the loop
            lines.append(f"xbuf{k} vdd 0 {node} ph{k} tap{k} ring_en phasebuf_held")
        else:
            lines.append(f"xbuf{k} vdd 0 {node} ph{k} tap{k} phasebuf")
        lines.append(f"cload{k} ph{k} 0 {PHASE_LOAD_F}")
        lines.append(f"cw_tap{k} tap{k} 0 3f")
        if divider:
            continue
        # a tap without the divider carries one divider clock input's gate area, as in the loop
        lines.append(f"xmd{k}n 0 tap{k} 0 0 sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7 as=0.7 pd=5.42 ps=5.42")
        lines.append(f"xmd{k}p vdd tap{k} vdd vdd sky130_fd_pr__pfet_01v8 w=4.84 l=0.15 ad=1.4 as=1.4 pd=10.3 ps=10.3")
        lines.append(f"cw_dummy{k} tap{k} 0 4f")
    return lines


def segment_times():
    """Start and end of each control level in a band run."""
    starts = [0.0, FIRST_SEGMENT_S]
    for _ in LEVELS[2:]:
        starts.append(starts[-1] + SEGMENT_S)
    ends = starts[1:] + [starts[-1] + SEGMENT_S]
    return list(zip(starts, ends))


def level_source(vdd, levels, spans, name="vvctrl"):
    points = [f"0 {levels[0] * vdd}"]
    for level, (start, _) in zip(levels[1:], spans[1:]):
        points.append(f"{start:.4g} {points[-1].split()[1]}")
        points.append(f"{start + 0.5e-9:.4g} {level * vdd}")
    return f"{name} vctrl 0 pwl({' '.join(points)})"


def bands_deck(corner, fastest_hz=1.3e9):
    vdd = corner.vdd
    spans = segment_times()
    step = 1 / (fastest_hz * RING_STEPS)
    lines = header(corner, "model bench: band curves") + band_sources(0, vdd) + ring_core(vdd)
    lines.append(f"vring_en ring_en 0 pwl(0 0 2n 0 2.1n {vdd})")
    lines += [level_source(vdd, LEVELS, spans), ".option method=trap", ".save v(ph0)",
              ".control", "set wr_singlescale"]
    for code in range(rules.CODES):
        lines += alter_band(code, vdd)
        lines += [f"tran {step:.4g} {spans[-1][1]:.4g} 0 {step:.4g}",
                  f"wrdata bands_{code}.txt v(ph0)", "destroy all"]
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def edges_of(path, vdd):
    waves = read_waves(path, ["ph0"])
    return measure.crossings(waves["time"], waves["ph0"], vdd / 2, "rise")


def read_bands(folder, vdd):
    """Frequency of each band at each level, measured over the last WINDOW_S of its segment."""
    curves = {}
    for code in range(rules.CODES):
        edges = edges_of(folder / f"bands_{code}.txt", vdd)
        points = []
        for level, (start, end) in zip(LEVELS, segment_times()):
            points.append((level * vdd, segment_frequency(edges, start, end)))
        curves[code] = np.array(points)
    return curves


def segment_frequency(edges, start, end, least=3):
    """Frequency over the last WINDOW_S of a segment, reaching back to SETTLE_S after its start
    when a slow band has fewer than least edges there."""
    edges = np.asarray(edges, dtype=float)
    begin = end - WINDOW_S
    if np.count_nonzero((edges >= begin) & (edges <= end)) < least:
        begin = max(start, 2e-9) + SETTLE_S
    return measure.frequency(edges, begin, end)


# drift after en, with light loads on the ring




def drift_deck(corner, code, vctrl, target_hz):
    """0.5 us of the ring from en at a fixed control voltage.

    The phase buffers are cut to their first stages here, as in the ring bench,
    because with the 50 fF stages the run costs three times the CPU.
    Only the ratio of late to early frequency is taken from this run.
    """
    vdd = corner.vdd
    step = 1 / (target_hz * RING_STEPS)
    lines = header(corner, "model bench: ring drift after en")
    lines += band_sources(code, vdd)
    lines += ["xbias vdd 0 vdd ibp ibn bias",
              "xmpd ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "xvtoi vdd 0 vctrl ring_en ibn vring vtoi",
              "xring vdd 0 vring band0 band1 band2 ring_en n0p n0n n1p n1n n2p n2n n3p n3n ring",
              FIRST_STAGE]
    for k, node in enumerate(["n0p", "n1n", "n2p", "n3n", "n0n", "n1p", "n2n", "n3p"]):
        lines.append(f"xfirst{k} vdd {node} out{k} firststage")
    lines += [f"vring_en ring_en 0 pwl(0 0 2n 0 2.1n {vdd})",
              f"vvctrl vctrl 0 {vctrl}",
              ".option method=trap", ".save v(out0)",
              ".control", "set wr_singlescale",
              f"tran {step:.4g} {DRIFT_WINDOWS_S[-1][1]:.4g} 0 {step:.4g}",
              "wrdata drift.txt v(out0)", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def read_drift(folder, vdd):
    """Share by which the ring runs off its last window's frequency, at the middle of each window."""
    waves = read_waves(folder / "drift.txt", ["out"])
    # the first stage inverts, so its falling edges follow the node's rising ones
    edges = measure.crossings(waves["time"], waves["out"], vdd / 2, "fall")
    windows = [(0.5 * (start + stop), measure.frequency(edges, start, stop))
               for start, stop in DRIFT_WINDOWS_S]
    late = windows[-1][1]
    return np.array([(t, hz / late - 1) for t, hz in windows])


# wake: ring restart, the divider's first edge and its period alternation

def wake_deck(corner, code, vctrl, ratio, periods=5):
    """Ring, buffers and divider from a stop, vctrl held; run is released two reference cycles after en."""
    vdd = corner.vdd
    step = 1 / (ratio * REFERENCE_HZ * DIVIDER_STEPS)
    period = 1 / REFERENCE_HZ
    run_s = WAKE_S + 2 * period
    stop = run_s + (periods + 2.3) * period
    lines = header(corner, f"model bench: wake at N = {ratio}")
    lines.append(f".include {ROOT / 'circuits' / 'divider.spice'}")
    lines.append(f".include {ROOT / 'circuits' / 'divclk.spice'}")
    lines += band_sources(code, vdd) + ring_core(vdd, divider=True)
    lines += [f"v{name} {name} 0 {vdd * level}" for name, level in n_code(ratio).items()]
    lines += [f"vring_en ring_en 0 pwl(0 0 {WAKE_S} 0 {WAKE_S + 100e-12} {vdd})",
              f"vdiv_run div_run 0 pwl(0 0 {run_s} 0 {run_s + 100e-12} {vdd})",
              "xdiv vdd 0 tap0 tap4 half p0 p1 p2 div_run div divider",
              "cw_div div 0 2f",
              "xdivclk vdd 0 div divclk",
              # the PFD's two inputs stand in for its div pin
              "xmdivn 0 div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
              "xmdivp vdd div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
              f"vvctrl vctrl 0 {vctrl}",
              ".option method=trap", ".save v(div) v(ph0)",
              ".control", "set wr_singlescale",
              f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              "wrdata wake.txt v(div) v(ph0)", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines), run_s


def alternation(divider_edges, ring_edges):
    """Period alternation of divider edges at a half-integer ratio, from each edge's delay within its ring cycle.

    At N = M + 0.5 the edges are launched alternately from the 0 and 180 degree taps.
    Each edge's delay is taken from the ring edge of its own cycle (plus half that cycle
    for the second kind), so a ring that is still settling after its start does not
    leak into the result. Returns the difference between the two kinds of divider
    period (twice the skew between the two kinds of delay) and its standard error.
    """
    divider_edges = np.asarray(divider_edges, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    index = np.searchsorted(ring_edges, divider_edges, side="right") - 1
    inside = (index >= 0) & (index < ring_edges.size - 1)
    divider_edges, index = divider_edges[inside], index[inside]
    if divider_edges.size < 6:
        raise BenchError(f"{divider_edges.size} divider edges inside the ring's run, six or more are needed")
    cycle = ring_edges[index + 1] - ring_edges[index]
    delay = divider_edges - ring_edges[index]
    delay[1::2] -= 0.5 * cycle[1::2]
    means, errors = [], []
    for kind in (slice(0, None, 2), slice(1, None, 2)):
        values, periods = delay[kind], cycle[kind]
        # keep each kind on one side of a ring edge
        values = values - periods * np.round((values - values[0]) / periods)
        means.append(np.mean(values))
        errors.append(np.std(values, ddof=1) / np.sqrt(values.size))
    period = np.mean(cycle)
    skew = (means[1] - means[0] + 0.5 * period) % period - 0.5 * period
    return 2 * float(skew), 2 * float(np.hypot(*errors))


def read_wake(folder, vdd, run_s, periods=5):
    waves = read_waves(folder / "wake.txt", ["div", "ph0"])
    time = waves["time"]
    ring = measure.crossings(time, waves["ph0"], vdd / 2, "rise")
    reference = WAKE_S + np.arange(1, 40) / REFERENCE_HZ
    divider = measure.crossings(time, waves["div"], vdd / 2, "rise")
    after = divider[divider > run_s]
    if ring.size < 4 or after.size < periods + 2:
        raise BenchError(f"wake run: {ring.size} ring edges and {after.size} divider edges after run")
    following = reference[reference > run_s + 1e-9]
    if following.size == 0:
        raise BenchError("wake run: no reference edge after run")
    first = after[0]
    nearest = following[np.argmin(np.abs(following - first))]
    shift, error = alternation(after[1:], ring)
    return {
        "restart_s": float(ring[0] - WAKE_S),
        "start_error_s": float(first - nearest),
        "alternation_s": shift,
        "alternation_sigma_s": error,
        "divider_periods": int(after.size - 2),
    }


# pump: currents and one cycle's ripple at the lock voltage

def pump_deck(corner, vctrl):
    """The pump bench's clock schedule at one control voltage (lockhalfstep.pump reads it)."""
    vdd = corner.vdd
    lines = header(corner, "model bench: pump at the lock voltage")
    lines += [
        f"vdd_bias vdd_bias 0 {vdd}",
        "xbias vdd_bias 0 vdd_bias ib ibn bias",
        "xmring ibn ibn vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        f"ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})",
        "ren en_src en 1k",
        _pulses("ref", vdd, [5, 25, 45, 65, 105]),
        _pulses("div", vdd, [5, 25, 45, 80, 90]),
        "rref ref_src ref 1k", "rdiv div_src div 1k", "cw_ref ref 0 2f", "cw_div div 0 2f",
        "xpfd vdd 0 ref div en up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb en ib cp chargepump",
        "xlf vdd 0 cp vctrl 0 0 0 loopfilter",
        f"vhold vctrl 0 {vctrl}",
        "xmload 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        ".option method=trap trtol=1",
        ".control", "set wr_singlescale", "tran 20p 107n",
        "wrdata pump.txt i(vhold) v(up) v(dn) i(vdd)", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def _pulses(name, vdd, starts_ns):
    points = ["0 0"]
    for start in starts_ns:
        points += [f"{start}n 0", f"{start + 0.1}n {vdd}", f"{start + 5}n {vdd}", f"{start + 5.1}n 0"]
    return f"v{name} {name}_src 0 pwl({' '.join(points)})"


def read_pump(folder, vdd):
    waves = read_waves(folder / "pump.txt", pump.WAVE_NAMES)
    figures = pump.point_figures(waves["time"], waves["i_hold"])
    figures["overlap_s"] = pump.overlap_s(waves["time"], waves["up"], waves["dn"], vdd)
    edge = pump.ZERO_EDGES_S[-1]
    start = edge - pump.WINDOW_BEFORE_S
    keep = (waves["time"] >= start) & (waves["time"] <= start + pump.PERIOD_S)
    figures["cycle"] = (waves["time"][keep] - edge, waves["i_hold"][keep])
    return figures


# standby: the isolated filter's droop and the kicks at entry and wake

def standby_deck(corner, vctrl):
    vdd = corner.vdd
    entry = 20e-9
    wake = entry + STANDBY_S
    stop = wake + 200e-9
    lines = header(corner, "model bench: standby droop and iso kicks")
    lines += [
        "xbias vdd 0 vdd ibp ibn bias",
        "xcp vdd 0 0 vdd 0 vdd cp_en ibp cp chargepump",
        "xlf vdd 0 cp vctrl 0 0 iso loopfilter",
        "xvtoi vdd 0 vctrl 0 ibn vring vtoi",
        "xring vdd 0 vring 0 0 0 0 n0p n0n n1p n1n n2p n2n n3p n3n ring",
        f"viso iso 0 pwl(0 0 {entry} 0 {entry + 100e-12} {vdd} {wake} {vdd} {wake + 100e-12} 0)",
        f"vcp_en cp_en 0 pwl(0 {vdd} {entry} {vdd} {entry + 100e-12} 0 {wake} 0 {wake + 100e-12} {vdd})",
        ".ic " + " ".join(f"v({node})={vctrl}" for node in ("vctrl", "cp", "xlf.zc", "xlf.mid")),
        ".option method=trap",
        ".save v(vctrl) v(xlf.zc)",
        ".control", "set wr_singlescale",
        f"tran 20n {stop:.6g}",
        "wrdata standby.txt v(vctrl) v(xlf.zc)", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines), entry, wake


def read_standby(folder, entry, wake):
    waves = read_waves(folder / "standby.txt", ["vctrl", "zc"])
    time = waves["time"]

    def at(t):
        if not time[0] <= t <= time[-1]:
            raise BenchError(f"standby run does not reach {t:.3g} s")
        vctrl = np.interp(t, time, waves["vctrl"])
        zc = np.interp(t, time, waves["zc"])
        return vctrl, zc

    before, _ = at(entry - 2e-9)
    settled = at(entry + 150e-9)
    end = at(wake - 2e-9)
    after = at(wake + 150e-9)
    return {
        "entry_kick_v": float(settled[0] - before),
        "droop_v": float(end[0] - settled[0]),
        "wake_kick_v": float(after[0] - end[0]),
        "total_v": float(after[0] - before),
        "total_zc_v": float(after[1] - before),
    }


# standby supply: the whole PLL held by its pins as the logic holds it in standby

SUPPLY_SETTLE_CYCLES = 4
SUPPLY_WINDOW_CYCLES = 10
SUPPLY_STEP_S = 50e-12
SUPPLY_MAX_STEP_S = 0.5e-9
SUPPLY_SETTLED = 0.01           # largest change between the window's halves, share of the current
SPLIT_TOLERANCE = 0.01          # largest gap between the two runs' totals, share of the current

# supply group of each kind of instance in the pll subcircuit; kit devices are the tap loads,
# another subcircuit is a group of its own and any other element on vdd goes to OTHER_GROUP.
# The ring's feed counts with the ring, as before it had a subcircuit of its own.
SUPPLY_GROUPS = {"bias": "bias", "pfd": "pfd", "chargepump": "pump", "loopfilter": "filter",
                 "vtoi": "ring", "ring": "ring", "phasebuf": "buffers", "phasebuf_held": "buffers",
                 "divider": "divider", "divclk": "divclk"}  # divclk: the logic's div_clk input on div
KIT_GROUP = "loads"
OTHER_GROUP = "other"


def standby_controls(vdd, band, ratio):
    """The logic's outputs in standby: the sequencer's closed state with the standby controller asleep."""
    levels = {**band_bits(band), **n_code(ratio), "bias_en": 1, "ring_en": 0, "div_run": 0,
              "cp_en": 0, "iso": 1, "preset0": 0, "preset1": 0}
    return [f"v{name} {name} 0 {vdd * level:.6g}" for name, level in levels.items()]


def _joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def supply_group(fields):
    """Supply group of one element line of the pll subcircuit, split into fields."""
    if fields[0][0] not in "xX":
        return OTHER_GROUP
    callee = [field for field in fields if "=" not in field][-1].lower()
    if callee.startswith("sky130_fd_pr__"):
        return KIT_GROUP
    return SUPPLY_GROUPS.get(callee, re.sub(r"\W", "_", callee))


def split_supplies(pll_text):
    """The PLL netlist with every block's vdd in the pll subcircuit behind a 0 V source of its own.

    Returns the netlist's text and the groups in the order their sources are placed.
    """
    lines = _joined_lines(pll_text)
    starts = [k for k, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s+pll\s", line)]
    if len(starts) != 1:
        raise BenchError(f"the PLL netlist defines the pll subcircuit {len(starts)} times")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"(?i)^\.ends\b", lines[k])), None)
    if end is None:
        raise BenchError("the pll subcircuit has no .ends")
    if "vdd" not in lines[start].lower().split()[2:]:
        raise BenchError("the pll subcircuit has no vdd port")

    body, groups = [], []
    for line in lines[start + 1:end]:
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*") or "vdd" not in [f.lower() for f in fields[1:]]:
            body.append(line)
            continue
        group = supply_group(fields)
        if group not in groups:
            groups.append(group)
        node = f"vdd_{group}"
        body.append(" ".join([fields[0], *[node if f.lower() == "vdd" else f for f in fields[1:]]]))
    if not groups:
        raise BenchError("nothing in the pll subcircuit is on vdd")
    sources = [f"vsupply_{group} vdd vdd_{group} 0" for group in groups]
    return "\n".join([*lines[:start + 1], *body, *sources, *lines[end:]]), groups


def standby_supply_deck(corner, band, vctrl, ratio, split=False):
    """The whole PLL in standby with vctrl held at the lock voltage, for its supply current.

    The run starts from the operating point at the standby pins, with the isolated filter's
    nodes set to vctrl, and the reference keeps running. With split, circuits/pll.spice is
    placed with each block's supply behind its own source.
    """
    vdd = corner.vdd
    period = 1 / REFERENCE_HZ
    stop = (SUPPLY_SETTLE_CYCLES + SUPPLY_WINDOW_CYCLES) * period
    pll_path = ROOT / "circuits" / "pll.spice"
    title = "model bench: supply in standby" + (", by block" if split else "")
    lines = header(corner, title)
    lines.append(f".include {ROOT / 'circuits' / 'divider.spice'}")
    lines.append(f".include {ROOT / 'circuits' / 'divclk.spice'}")
    vectors = ["i(vdd)", "v(ph0)", "v(div)"]
    if split:
        text, groups = split_supplies(pll_path.read_text())
        lines.append(text)
        vectors += [f"i(v.xpll.vsupply_{group})" for group in groups]
    else:
        lines.append(f".include {pll_path}")
        groups = []
    lines += standby_controls(vdd, band, ratio)
    lines += [
        # 100 ps edges through 500 Ohm, as in the loop bench
        f"vrefsrc refsrc 0 pulse(0 {vdd} 1n 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})",
        "rref refsrc ref 500",
        "xpll vdd 0 ref bias_en ring_en band0 band1 band2 half p0 p1 p2 preset0 preset1 iso "
        "cp_en div_run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div vctrl pll",
        *[f"cload{k} ph{k} 0 {PHASE_LOAD_F}" for k in range(8)],
        ".ic " + " ".join(f"v({node})={vctrl:.6g}" for node in
                          ("vctrl", "xpll.cp", "xpll.xfilter.zc", "xpll.xfilter.mid")),
        ".option method=trap",
        ".save " + " ".join(vectors),
        ".control", "set wr_singlescale",
        f"tran {SUPPLY_STEP_S:.4g} {stop:.6g} 0 {SUPPLY_MAX_STEP_S:.4g}",
        f"wrdata {'standby_split' if split else 'standby_supply'}.txt {' '.join(vectors)}",
        "rusage all", ".endc", ".end", ""]
    return "\n".join(lines), groups


def supply_window():
    period = 1 / REFERENCE_HZ
    start = SUPPLY_SETTLE_CYCLES * period
    return start, start + SUPPLY_WINDOW_CYCLES * period


def _drawn(time, value, start, stop):
    """Current that vdd delivers over [start, stop]; its branch current is negative when it does."""
    return -measure.time_average(time, value, start, stop)


def read_standby_supply(path, vdd, groups=()):
    """Current drawn from vdd in the settled window, and each group's when the run is split.

    Fails when the window's two halves differ by more than SUPPLY_SETTLED, when the ring or the
    divider moves (the PLL is then not in standby), and when the groups do not add up to vdd's current.
    """
    names = ["ivdd", "ph0", "div"] + [f"i_{group}" for group in groups]
    waves = read_waves(path, names)
    time = waves["time"]
    start, stop = supply_window()
    middle = 0.5 * (start + stop)
    current = _drawn(time, waves["ivdd"], start, stop)
    if not current > 0:
        raise BenchError(f"{path.name}: vdd delivers {current * 1e6:.4g} uA in standby")
    halves = [_drawn(time, waves["ivdd"], start, middle), _drawn(time, waves["ivdd"], middle, stop)]
    if abs(halves[1] - halves[0]) > SUPPLY_SETTLED * current:
        raise BenchError(f"{path.name}: standby has not settled, {halves[0] * 1e6:.4g} and "
                         f"{halves[1] * 1e6:.4g} uA in the window's halves")
    for name in ("ph0", "div"):
        edges = measure.crossings(time, waves[name], vdd / 2, "rise")
        if measure.count_in(edges, start, stop):
            raise BenchError(f"{path.name}: {name} still switches in standby")
    # a group's source runs from vdd into the block, so its current is positive as drawn
    shares = {group: measure.time_average(time, waves[f"i_{group}"], start, stop) for group in groups}
    if groups and abs(sum(shares.values()) - current) > SPLIT_TOLERANCE * current:
        raise BenchError(f"{path.name}: the blocks draw {sum(shares.values()) * 1e6:.4g} uA of "
                         f"{current * 1e6:.4g} uA")
    return {"current_a": current, "power_w": current * vdd, "blocks_a": shares}


def check_split(whole, split):
    """The split run must draw what the whole one does, since it is the same circuit."""
    if abs(split["current_a"] - whole["current_a"]) > SPLIT_TOLERANCE * whole["current_a"]:
        raise BenchError(f"standby: the split run draws {split['current_a'] * 1e6:.4g} uA and the whole "
                         f"PLL {whole['current_a'] * 1e6:.4g} uA")


# passives of the loop filter, read from the netlist and measured at the corner

@dataclass
class Passive:
    kind: str         # "r", "c1" or "c2"
    line: str


def filter_passives(netlist_text):
    """Lines of R, C1 and C2 in the loopfilter subcircuit, by the nodes they join."""
    match = re.search(r"^\.subckt\s+loopfilter\b(.*?)^\.ends", netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError("the netlist has no loopfilter subcircuit")
    found = []
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("x"):
            continue
        nodes = [f.lower() for f in fields[1:3]]
        if "res_high_po" in line and set(nodes) == {"vctrl", "zc"}:
            found.append(Passive("r", line))
        elif "cap_mim" in line and nodes[0] == "zc":
            found.append(Passive("c1", line))
        elif "cap_mim" in line and nodes[0] == "vctrl":
            found.append(Passive("c2", line))
    kinds = [p.kind for p in found]
    if kinds.count("r") != 1 or "c1" not in kinds or kinds.count("c2") < 1:
        raise BenchError(f"loopfilter: expected one R, some C1 and C2 devices, found {kinds}")
    return found


def passives_deck(corner, passives, frequency_hz=1e6):
    lines = ["* model bench: loop filter passives", f".include {corner.header}"]
    for index, part in enumerate(passives):
        fields = part.line.split("$")[0].split()
        model = next(k for k, field in enumerate(fields) if field.startswith("sky130_fd_pr__"))
        node = f"{part.kind}_{index}"
        # a resistor keeps its body terminal, tied to ground like the filter's
        terminals = [node, "0"] + (["0"] if model == 4 else [])
        lines += [" ".join([f"x{node}"] + terminals + fields[model:]),
                  f"v{node} {node} 0 dc 1 ac 1"]
    lines += [".control", "op"]
    lines += [f"print i(v{p.kind}_{k})" for k, p in enumerate(passives) if p.kind == "r"]
    lines += [f"ac lin 1 {frequency_hz} {frequency_hz}"]
    lines += [f"print mag(i(v{p.kind}_{k}))" for k, p in enumerate(passives) if p.kind != "r"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_passives(log_text, passives, frequency_hz=1e6):
    values = {"r": 0.0, "c1": 0.0, "c2": 0.0}
    for index, part in enumerate(passives):
        name = f"i(v{part.kind}_{index})"
        pattern = (rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)" if part.kind == "r"
                   else rf"^\s*mag\({re.escape(name)}\)\s*=\s*([-+0-9.eE]+)")
        found = re.search(pattern, log_text, re.IGNORECASE | re.MULTILINE)
        if not found:
            raise BenchError(f"passives run printed no {name}")
        current = abs(float(found.group(1)))
        if current == 0:
            raise BenchError(f"passives run: {name} is zero")
        if part.kind == "r":
            values["r"] = 1 / current
        else:
            values[part.kind] += current / (2 * np.pi * frequency_hz)
    return values
