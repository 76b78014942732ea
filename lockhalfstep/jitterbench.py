"""The jitter bench's decks and runs at one corner, and the random jitter estimate they give.

The loop's parameters and lock point come from the model bench's block decks. The ring then
runs at the lock voltage twice with the same charge kicks of opposite sign for its ISF, and
twice with a current added to and taken from its rail. .noise gives the ring devices' drain
noise at the cycle's bias points, the rail's noise current from its feed and the bias, and
the pump's output noise, and lockhalfstep.jitter turns them into the estimate.
"""

import os
import re
import subprocess

import numpy as np

from model import loop

from . import blocks, jitter, measure, modelbench as model_bench
from .loopcommon import RING_INSTANCES, phase_loads, tap_loads
from .spice import SPICEINIT, BenchError, check_log, read_waves

RATIO = 15.5
TARGET_HZ = RATIO * loop.REFERENCE_HZ
RING_EN_S = 2e-9
STEPS_PER_CYCLE = 200
RAIL_STEPS_PER_CYCLE = 50
MAX_RUNS = 3

KICKS = 32
KICK_SPACING_CYCLES = 5
KICK_CHARGE_C = 1e-15
KICK_WIDTH_S = 20e-12
KICK_START_S = 25e-9

RAIL_CURRENT_A = 20e-6
RAIL_STOP_S = 45e-9
RAIL_WINDOW_S = (20e-9, 45e-9)
LEVEL_FROM_S = 10e-9            # the rail's mean from here sets the edge level

NOISE_SWEEP = "dec 10 1e3 1e10"
PUMP_WHITE_HZ = 500e6
PLOT_HZ = (1e3, 100e6)

# The four devices that drive n0p. By the ring's symmetry every node has the same four and the
# same ISF a tap's phase apart (their wires differ by under 0.5 fF), so n0p stands for all eight.
STAGE_ROLES = {("pfet", "n3n"): "inverter PMOS", ("nfet", "n3n"): "inverter NMOS",
               ("pfet", "n0n"): "cross-pair PMOS", ("nfet", "n0n"): "cross-pair NMOS"}
RING_NODES = 8

# rail sources by instance in vtoi, the rest of the feed and the bias apart
FEED_GROUPS = {
    "fixed source": ("xmfix", "xmfsw"),
    "gate-filter resistor": ("xrf",),
    "reference diode": ("xmref",),
    "V-to-I resistor": ("xrv",),
    "V-to-I pairs": ("xmin1", "xmin2", "xmip1", "xmip2", "xmlp1", "xmlp2", "xmln1", "xmln2",
                     "xmtn", "xmtp", "xmnbp", "xmnbd"),
    "V-to-I output mirror": ("xmvo", "xmvm", "xmvsw"),
}
BIAS_GROUP = "bias"
OTHER_FEED_GROUP = "other feed devices"


# runs

def run_decks(decks, folder, log):
    """Run (name, text) decks, at most MAX_RUNS at once; returns each log's text and CPU seconds."""
    folder = os.fspath(folder)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    pending = list(decks)
    running, results = {}, {}
    while pending or running:
        while pending and len(running) < MAX_RUNS:
            name, text = pending.pop(0)
            with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
                handle.write(text)
            output = open(os.path.join(folder, f"{name}.log"), "w")
            try:
                process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                           stdout=output, stderr=subprocess.STDOUT)
            except FileNotFoundError:
                raise BenchError("ngspice is not on PATH") from None
            running[process.pid] = (name, process, output)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, process, output = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        output.close()
        path = os.path.join(folder, f"{name}.log")
        with open(path) as handle:
            text = handle.read()
        cpu_s = usage.ru_utime + usage.ru_stime
        print(f"{name}: {cpu_s / 60:.2f} CPU minutes", file=log)
        if process.returncode != 0:
            raise BenchError(f"{name}: ngspice exited {process.returncode}; see {path}")
        check_log(name, text, path)
        results[name] = (text, cpu_s)
    return results


# netlist

def subckt(netlist_text, name):
    """Ports and element lines of one subcircuit, continuations joined and comments dropped."""
    match = re.search(rf"^\.subckt\s+{name}\b([^\n]*)\n(.*?)^\.ends", netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"the netlist has no {name} subcircuit")
    lines = []
    for raw in match.group(2).splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return match.group(1).split(), lines


def stage_devices(netlist_text):
    """The devices that drive n0p, by role, as (role, kind, model, parameters).

    An extracted ring gives a device as fingers, some with drain and source exchanged. The
    fingers of a role are merged into one device of their summed width and junctions.
    """
    _, lines = subckt(netlist_text, "ring")
    found = {}
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("x") or len(fields) < 6:
            continue
        drain, gate, source, body, model = (field.lower() for field in fields[1:6])
        kind = "pfet" if "pfet" in model else "nfet" if "nfet" in model else None
        role = STAGE_ROLES.get((kind, gate))
        rail = "vring" if kind == "pfet" else "vss"
        if role is None or body != rail or {drain, source} != {"n0p", rail}:
            continue
        values = {}
        for field in fields[6:]:
            key, _, value = field.partition("=")
            try:
                values[key.lower()] = float(value)
            except ValueError:
                raise BenchError(f"the ring's {fields[0]} has an unreadable parameter {field}") from None
        if "w" not in values or "l" not in values:
            raise BenchError(f"the ring's {fields[0]} has no w or l")
        if drain != "n0p":
            for near, far in (("ad", "as"), ("pd", "ps")):
                values[near], values[far] = values.get(far, 0.0), values.get(near, 0.0)
        if role in found:
            merged = found[role]
            if merged["model"] != fields[5] or abs(merged["l"] - values["l"]) > 1e-9:
                raise BenchError(f"the {role} of n0p has fingers of different model or length")
            for key in ("w", "ad", "as", "pd", "ps"):
                merged[key] = merged.get(key, 0.0) + values.get(key, 0.0)
        else:
            found[role] = dict(values, model=fields[5], kind=kind)
    missing = [role for role in STAGE_ROLES.values() if role not in found]
    if missing:
        raise BenchError(f"the ring has no {', '.join(missing)} on n0p")
    devices = []
    for role in STAGE_ROLES.values():
        merged = found[role]
        parameters = " ".join(f"{key}={merged[key]:.6g}" for key in ("w", "l", "ad", "as", "pd", "ps") if key in merged)
        devices.append((role, merged["kind"], merged["model"], parameters))
    return devices


def is_stage_node(node):
    return re.fullmatch(r"n[0-3][pn]|b\d+_n[0-3][pn]", node.lower()) is not None


# decks

def ring_lines(corner, band, vctrl):
    vdd = corner.vdd
    return (blocks.band_sources(band, vdd)
            + [f"ven en 0 pwl(0 0 {RING_EN_S} 0 {RING_EN_S + 100e-12} {vdd})",
               f"vvctrl vctrl 0 {vctrl:.6f}",
               RING_INSTANCES, tap_loads(), phase_loads()])


def rail_deck(corner, band, vctrl, current_a, name):
    """The ring with current_a into vring from en on, at 50 steps a cycle."""
    step = 1 / (TARGET_HZ * RAIL_STEPS_PER_CYCLE)
    lines = blocks.header(corner, f"jitter bench: rail gain, {current_a * 1e6:+.0f} uA into vring")
    lines += ring_lines(corner, band, vctrl)
    lines += [f"irail 0 vring pwl(0 0 {RING_EN_S} 0 {RING_EN_S + 1e-9} {current_a:.6e})",
              ".option method=trap", ".save v(n0p) v(vring)",
              ".control", "set wr_singlescale",
              f"tran {step:.4g} {RAIL_STOP_S:.4g} 0 {step:.4g}",
              f"wrdata {name}.txt v(n0p) v(vring)", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def kick_times(period_s, start_s=KICK_START_S, kicks=KICKS, spacing=KICK_SPACING_CYCLES):
    """Kick k falls k/kicks of a cycle later in its cycle than kick 0, spacing cycles on."""
    return start_s + period_s * (np.arange(kicks) * spacing + np.arange(kicks) / kicks)


def kick_source(times, charge_c, width_s=KICK_WIDTH_S):
    peak = 2 * charge_c / width_s
    points = ["0 0"]
    for time in times:
        points += [f"{time - width_s / 2:.9e} 0", f"{time:.9e} {peak:.6e}", f"{time + width_s / 2:.9e} 0"]
    return f"ikick 0 n0p pwl({' '.join(points)})"


ISF_NODES = ("n0p", "n0n", "n3n", "vring")


def isf_deck(corner, band, vctrl, times, charge_c, period_s, name):
    """The ring with triangular charge kicks into n0p from ground, 200 steps a cycle."""
    step = period_s / STEPS_PER_CYCLE
    stop = times[-1] + (KICK_SPACING_CYCLES + 1) * period_s
    vectors = " ".join(f"v({node})" for node in ISF_NODES)
    lines = blocks.header(corner, f"jitter bench: ISF kicks of {charge_c * 1e15:+.2f} fC into n0p")
    lines += ring_lines(corner, band, vctrl)
    lines += [kick_source(times, charge_c), ".option method=trap", f".save {vectors}",
              ".control", "set wr_singlescale",
              f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              f"wrdata {name}.txt {vectors}", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_control(output, source, raw):
    # KLU breaks .noise, so these decks take the sparse solver
    return [".option sparse", ".control", "set filetype=ascii",
            f"noise v({output}) {source} {NOISE_SWEEP} 1", "setplot noise1",
            f"write {raw}", ".endc", ".end", ""]


def device_noise_deck(corner, devices, bias):
    """Every stage device at every phase's bias point, terminals held, drain currents summed.

    bias maps a node to its voltage at each phase. Each device's drain current passes a
    0 V source, and CCVS of 1 Ohm in series add them at out, so each device's own
    contribution to out is its drain noise current.
    """
    phases = len(bias["n0p"])
    lines = ["* jitter bench: drain noise of the stage devices at the cycle's bias points",
             f".include {corner.header}"]
    previous = "0"
    for p in range(phases):
        for d, (role, kind, model, parameters) in enumerate(devices):
            tag = f"{p}_{d}"
            gate = bias["n3n" if role.startswith("inverter") else "n0n"][p]
            source = bias["vring"][p] if kind == "pfet" else 0.0
            ac = " ac 1" if tag == "0_0" else ""
            lines += [f"vd{tag} dh{tag} 0 dc {bias['n0p'][p]:.6f}",
                      f"vs{tag} dh{tag} d{tag} 0",
                      f"vg{tag} g{tag} 0 dc {gate:.6f}{ac}",
                      f"vr{tag} s{tag} 0 dc {source:.6f}",
                      f"xd{tag} d{tag} g{tag} s{tag} s{tag} {model} {parameters}",
                      f"h{tag} o{tag} {previous} vs{tag} 1"]
            previous = f"o{tag}"
    lines += noise_control(previous, "vg0_0", "devices.raw")
    return "\n".join(lines)


def feed_noise_deck(corner, band, vctrl, vring):
    """Bias and the ring's feed (vtoi) with vring held at its mean: the noise current into the rail."""
    vdd = corner.vdd
    lines = ["* jitter bench: noise current into vring from the feed and the bias",
             f".include {corner.header}", f".include {corner.netlist}",
             f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}", f"vvctrl vctrl 0 dc {vctrl:.6f} ac 1"]
    lines += blocks.band_sources(band, vdd)
    lines += ["xbias vdd 0 vdd ibp ibn bias",
              "xmpd ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "xfeed vdd 0 vctrl en ibn vring vtoi",
              f"vrail railhold 0 dc {vring:.6f}", "vsense vring railhold 0", "hout out 0 vsense 1"]
    lines += noise_control("out", "vvctrl", "feed.raw")
    return "\n".join(lines)


def pump_noise_deck(corner, vctrl):
    """Bias and pump with up and down both on, its output held at the lock voltage."""
    vdd = corner.vdd
    lines = ["* jitter bench: the pump's output noise with both sources on",
             f".include {corner.header}", f".include {corner.netlist}",
             f"vdd vdd 0 {vdd}", f"vup up 0 {vdd}", "vupb upb 0 0", f"vdn dn 0 {vdd}", "vdnb dnb 0 0",
             f"ven en 0 {vdd}",
             "xbias vdd 0 vdd ibp ibn bias",
             # the ring's reference diode on ibn, as in the model bench's pump deck
             "xmring ibn ibn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             "xcp vdd 0 up upb dn dnb en ibp cp chargepump",
             f"vhold hold 0 dc {vctrl:.6f} ac 1", "vsense cp hold 0", "hout out 0 vsense 1"]
    lines += noise_control("out", "vhold", "pumpnoise.raw")
    return "\n".join(lines)


# noise raw files

def read_raw(path):
    """Real vectors of an ASCII raw file written by ngspice's write, by name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    try:
        count = int(re.search(r"^No\. Variables:\s*(\d+)", text, re.MULTILINE).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", text, re.MULTILINE).group(1))
        head, values = text.split("\nVariables:", 1)[1].split("\nValues:", 1)
    except (AttributeError, IndexError, ValueError):
        raise measure.MeasurementError(f"{path} is not an ngspice ASCII raw file") from None
    names = [line.split()[1] for line in head.strip().splitlines()]
    if len(names) != count:
        raise measure.MeasurementError(f"{path} lists {len(names)} of {count} variables")
    fields = values.split()
    if len(fields) != points * (count + 1):
        raise measure.MeasurementError(f"{path} holds {len(fields)} values, expected {points * (count + 1)}")
    try:
        table = np.array(fields, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise measure.MeasurementError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"{path} holds a value that is not finite")
    vectors = {name: table[:, index] for index, name in enumerate(names)}
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise measure.MeasurementError(f"{path} has no frequency or onoise_spectrum")
    if np.any(np.diff(vectors["frequency"]) <= 0):
        raise measure.MeasurementError(f"{path}: frequency does not rise")
    return vectors


def contributions(vectors, tolerance=0.02):
    """Each noisy instance's output density, by its path, checked against the total."""
    found = {}
    for name, value in vectors.items():
        device = re.fullmatch(r"onoise\.m\.(.+)\.msky130_fd_pr__\w+", name)
        part = re.fullmatch(r"onoise_r\.(.+)\.(rbody|rhead)", name)
        if device:
            path = device.group(1)
        elif part:
            path = part.group(1)
        else:
            continue
        found[path] = np.sqrt(found.get(path, 0.0) ** 2 + value ** 2)
    if not found:
        raise measure.MeasurementError("the noise run lists no device contribution")
    summed = np.sqrt(sum(value ** 2 for value in found.values()))
    spectrum = vectors["onoise_spectrum"]
    if np.any(spectrum <= 0) or np.max(np.abs(summed / spectrum - 1)) > tolerance:
        raise measure.MeasurementError("the device contributions do not add up to the noise run's total")
    return found


def feed_groups(found):
    """Rail noise power by source group; every named instance must be there."""
    groups = {name: 0.0 for name in FEED_GROUPS}
    groups[BIAS_GROUP] = 0.0
    groups[OTHER_FEED_GROUP] = 0.0
    seen = set()
    for path, density in found.items():
        parts = path.lower().split(".")
        if parts[0] in ("xbias", "xmpd"):
            groups[BIAS_GROUP] = groups[BIAS_GROUP] + density ** 2
            continue
        if parts[0] != "xfeed" or len(parts) != 2:
            raise measure.MeasurementError(f"the feed run has a noise source {path} outside the feed and bias")
        group = next((name for name, members in FEED_GROUPS.items() if parts[1] in members), OTHER_FEED_GROUP)
        groups[group] = groups[group] + density ** 2
        seen.add(parts[1])
    missing = sorted({member for members in FEED_GROUPS.values() for member in members} - seen)
    if missing:
        raise measure.MeasurementError(f"the feed run has no noise from {', '.join(missing)}")
    return groups


# the bench

def lock_point(corner, log):
    """Loop parameters at N = 15.5 in the searched band, from the model bench's block decks.

    The band curves are taken in their early frame. The model bench's drift run moves them by
    about 0.01 % at tt, which this estimate cannot see, and it costs a CPU minute.
    """
    vdd = corner.vdd
    parts = blocks.filter_passives(corner.netlist.read_text())
    results = run_decks([("passives", blocks.passives_deck(corner, parts)),
                         ("bands", blocks.bands_deck(corner))], corner.folder, log)
    passives = blocks.read_passives(results["passives"][0], parts)
    curves = blocks.read_bands(corner.folder, vdd)
    chosen, _ = model_bench.search_for(curves, vdd, RATIO)
    band, lock = chosen["band"], chosen["lock_v"]
    results.update(run_decks([("pump", blocks.pump_deck(corner, lock))], corner.folder, log))
    pump = blocks.read_pump(corner.folder, vdd)
    ring = loop.Ring(loop.Parameters(1, 1, 1, 1, 1, 0, curves[band][:, 0], curves[band][:, 1], 1, vdd))
    params = loop.Parameters(
        r_ohm=passives["r"], c1_f=passives["c1"], c2_f=passives["c2"],
        i_up_a=pump["i_up_a"], i_down_a=pump["i_down_a"], on_time_s=pump["overlap_s"],
        curve_v=curves[band][:, 0], curve_hz=curves[band][:, 1],
        kvco_hz_per_v=float(ring.slope(lock)), vdd=vdd, ratio=RATIO)
    return params, band, lock, results


def ring_edges(path, names):
    waves = read_waves(path, names)
    level = 0.5 * float(np.mean(waves["vring"][waves["time"] > LEVEL_FROM_S]))
    return waves, measure.crossings(waves["time"], waves["n0p"], level, "rise")


def measure_rail(corner, band, lock, log):
    decks = [(f"rail_{sign}", rail_deck(corner, band, lock, value * RAIL_CURRENT_A, f"rail_{sign}"))
             for sign, value in (("plus", 1), ("minus", -1))]
    results = run_decks(decks, corner.folder, log)
    found = {}
    for sign in ("plus", "minus"):
        waves, edges = ring_edges(corner.folder / f"rail_{sign}.txt", ["n0p", "vring"])
        inside = (waves["time"] >= RAIL_WINDOW_S[0]) & (waves["time"] <= RAIL_WINDOW_S[1])
        found[sign] = (measure.frequency(edges, *RAIL_WINDOW_S), float(np.mean(waves["vring"][inside])))
    gain = jitter.rail_gain(found["plus"][0], found["minus"][0], RAIL_CURRENT_A)
    resistance = (found["plus"][1] - found["minus"][1]) / (2 * RAIL_CURRENT_A)
    frequency = 0.5 * (found["plus"][0] + found["minus"][0])
    return {"gain": gain, "resistance": resistance, "frequency": frequency}, results


def measure_isf(corner, band, lock, period_s, log):
    times = kick_times(period_s)
    decks = [(f"isf_{sign}", isf_deck(corner, band, lock, times, value * KICK_CHARGE_C, period_s, f"isf_{sign}"))
             for sign, value in (("plus", 1), ("minus", -1))]
    results = run_decks(decks, corner.folder, log)
    names = ["n0p", "n0n", "n3n", "vring"]
    plus_waves, plus_edges = ring_edges(corner.folder / "isf_plus.txt", names)
    _, minus_edges = ring_edges(corner.folder / "isf_minus.txt", names)
    phases, delays = jitter.kick_responses(plus_edges, minus_edges, times, KICK_CHARGE_C, KICK_WIDTH_S)
    before = plus_edges[plus_edges < times[0] - KICK_WIDTH_S]
    if before.size < 3:
        raise BenchError("the kick runs have fewer than three edges before the first kick")
    frequency = measure.frequency(before[-6:])
    # bias points from the last whole cycle before the first kick
    start, stop = before[-2], before[-1]
    at = start + phases * (stop - start)
    bias = {name: np.interp(at, plus_waves["time"], plus_waves[name]) for name in names}
    return {"phases": phases, "delays": delays, "frequency": frequency, "bias": bias}, results


def measure_all(corner, log):
    """Every run of the bench at the corner, and the numbers the estimate needs."""
    netlist_text = corner.netlist.read_text()
    params, band, lock, cpu = lock_point(corner, log)
    rail, more = measure_rail(corner, band, lock, log)
    cpu.update(more)
    isf, more = measure_isf(corner, band, lock, 1 / rail["frequency"], log)
    cpu.update(more)
    devices = stage_devices(netlist_text)
    vring = float(np.mean(isf["bias"]["vring"]))
    cpu.update(run_decks([("devices", device_noise_deck(corner, devices, isf["bias"])),
                          ("feed", feed_noise_deck(corner, band, lock, vring)),
                          ("pumpnoise", pump_noise_deck(corner, lock))], corner.folder, log))
    return {"params": params, "band": band, "lock": lock, "rail": rail, "isf": isf,
            "devices": devices, "vring": vring,
            "device_noise": read_raw(corner.folder / "devices.raw"),
            "feed_noise": read_raw(corner.folder / "feed.raw"),
            "pump_noise": read_raw(corner.folder / "pumpnoise.raw"),
            "cpu_s": {name: value[1] for name, value in cpu.items()}}


def estimate(measured, temperature_c, offsets_hz=None):
    """Phase noise by source at the output (rad^2/Hz), and the free-running ring's by group."""
    params, rail, isf = measured["params"], measured["rail"], measured["isf"]
    if offsets_hz is None:
        offsets_hz = np.logspace(np.log10(PLOT_HZ[0]), np.log10(PLOT_HZ[1]), 201)
    shapes = jitter.loop_shapes(params, offsets_hz)
    weights = jitter.cycle_weights(isf["phases"])
    node_gain = jitter.isf_rad_per_c(isf["delays"], isf["frequency"])
    rail_kick = 2 * np.pi * rail["gain"]
    sources, free = {}, {"ring nodes": 0.0, "rail": 0.0}

    # ring devices at every node, through the node ISF
    vectors = measured["device_noise"]
    frequency = vectors["frequency"]
    found = contributions(vectors)
    for d, (role, kind, _, _) in enumerate(measured["devices"]):
        # a PMOS's noise current leaves vring as it enters the node
        gain = node_gain - rail_kick if kind == "pfet" else node_gain
        densities = []
        for p in range(isf["phases"].size):
            key = f"xd{p}_{d}"
            if key not in found:
                raise measure.MeasurementError(f"the device noise run has no {key}")
            densities.append(found[key])
        densities = np.array(densities)
        low = np.array([jitter.spectrum_at(frequency, row, offsets_hz) for row in densities]).T
        high = np.array([float(jitter.spectrum_at(frequency, row, isf["frequency"])) for row in densities])
        open_loop = RING_NODES * jitter.ring_device_phase_noise(offsets_hz, gain, low, high, weights)
        free["ring nodes"] = free["ring nodes"] + open_loop
        sources[("ring nodes", role)] = open_loop * shapes["ring"]

    # rail sources through the rail gain
    feed = measured["feed_noise"]
    for group, power in feed_groups(contributions(feed)).items():
        if np.all(power == 0):
            continue
        density = np.sqrt(power)
        current = jitter.spectrum_at(feed["frequency"], density, offsets_hz)
        open_loop = jitter.rail_phase_noise(offsets_hz, current, rail["gain"])
        free["rail"] = free["rail"] + open_loop
        sources[("rail", group)] = open_loop * shapes["ring"]

    # pump, on for its overlap each reference cycle
    pump = measured["pump_noise"]
    duty = params.on_time_s * params.reference_hz
    low = jitter.spectrum_at(pump["frequency"], pump["onoise_spectrum"], offsets_hz)
    high = float(jitter.spectrum_at(pump["frequency"], pump["onoise_spectrum"], PUMP_WHITE_HZ))
    sources[("pump", "pump and its bias")] = jitter.gated_power(low, high, duty) * shapes["pump"]

    # filter resistor
    sources[("filter", "filter resistor")] = (jitter.resistor_power(params.r_ohm, temperature_c)
                                              * shapes["resistor"])
    return offsets_hz, sources, free


def at_1mhz_dbc(offsets_hz, power):
    return float(jitter.ssb_dbc(np.exp(np.interp(np.log(1e6), np.log(offsets_hz), np.log(power)))))


def figures(measured, offsets_hz, sources, free):
    carrier = TARGET_HZ
    each = {key: jitter.jitter_s(offsets_hz, power, carrier) for key, power in sources.items()}
    groups = {}
    for (group, _), value in each.items():
        groups[group] = np.hypot(groups.get(group, 0.0), value)
    rail, isf, params = measured["rail"], measured["isf"], measured["params"]
    out = {
        "rj_ps": jitter.total(each) * 1e12,
        "rj_ring_nodes_ps": groups["ring nodes"] * 1e12,
        "rj_rail_ps": groups["rail"] * 1e12,
        "rj_pump_ps": groups["pump"] * 1e12,
        "rj_filter_ps": groups["filter"] * 1e12,
        "phase_noise_1mhz_dbc": at_1mhz_dbc(offsets_hz, sum(sources.values())),
        "free_ring_nodes_1mhz_dbc": at_1mhz_dbc(offsets_hz, free["ring nodes"]),
        "free_ring_rail_1mhz_dbc": at_1mhz_dbc(offsets_hz, free["rail"]),
        "rail_gain_mhz_per_ma": rail["gain"] * 1e-9,
        "rail_resistance_ohm": rail["resistance"],
        "isf_mean_ps_per_fc": float(isf["delays"] @ jitter.cycle_weights(isf["phases"])) * 1e-3,
        "ring_mhz": isf["frequency"] / 1e6,
        "vring_v": measured["vring"],
        "band": measured["band"],
        "lock_voltage_v": measured["lock"],
        "kvco_mhz_per_v": params.kvco_hz_per_v / 1e6,
        "icp_ua": params.icp_a * 1e6,
        "pump_duty_pct": 100 * params.on_time_s * params.reference_hz,
        "bandwidth_mhz": loop.bandwidth_hz(params) / 1e6,
    }
    for (group, name), value in each.items():
        out[f"rj_{slug(group)}_{slug(name)}_ps"] = value * 1e12
    return out, each


def slug(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def write_spectra(path, offsets_hz, sources, run_text):
    names = [f"{group}: {name}" for group, name in sources]
    with open(path, "w") as handle:
        handle.write(f"# phase noise estimate, L(f) in dBc/Hz by source, {run_text}\n")
        handle.write("# columns: offset_hz | " + " | ".join(names) + "\n")
        for index, offset in enumerate(offsets_hz):
            values = [f"{float(jitter.ssb_dbc(power[index])):.3f}" for power in sources.values()]
            handle.write(f"{offset:.6e} " + " ".join(values) + "\n")
