"""Two-run form of the loop bench: a settling run on a behavioural ring and divider, and a
short run with every block on transistors, started in lock."""

import numpy as np

from . import measure
from .loopcommon import (DIV_RUN_S, FIRST_ERROR_TOLERANCE, HOLD_S, LOCK_LIMIT_S, MODEL_CYCLES,
                         PROBE_S, REFERENCE_HZ, REFERENCE_PERIOD_S, SEGMENT_CYCLES, LoopSetup,
                         check_first_error, first_compared_error, includes, loop_deck,
                         place_step, reference_pulse, reference_source, settling_time,
                         steady_time)
from .spice import BenchError, Session, read_waves, transient_points

# settling run
# At 50 ps the loop at ss settled 28 ps further from zero than at 20 or 10 ps, which agree.
SETTLE_STEPS_PER_REFERENCE = 1000
STEADY_BAND_S = 20e-12         # the settling run stops 0.5 us after its errors stay this close
SETTLE_CYCLES = 200            # 4 us, about 4 CPU minutes; the settling needs 1.5 to 3
# The behavioural divider's edge at the PFD matches the strobe's output buffer into the PFD and
# the logic's div_clk load: 78 ps from 10 to 90 % at tt for both.
EDGE_SHARPNESS = 95
SOURCE_OHMS = 200

# short run: cycles in lock, after the positive offset and after the negative one
IN_LOCK_CYCLES = 4
UP_CYCLES = MODEL_CYCLES
DOWN_CYCLES = 5
OFFSET_S = 2e-9
SHIFT_LEAD_S = 5e-9            # reference shifts land this long before a reference edge
CORRECTED_SHARE = 0.75         # an offset counts as corrected once under this share of itself
RATIO_TOLERANCE = 1e-3

# short run's preset: the PLL open loop at the ring-only estimate, read from 50 to 90 ns, carried
# to the middle of the short run's span in lock by the ring's own drift, and moved along the
# ring's slope. The drift between the two is under 0.01 % at tt, ss and ff (the loop bench's
# drift hold in the clean-clone CI run at 3a77bc9), about 0.15 mV; reading the span in lock
# itself took the run to 155 ns.
PRESET_READ_S = (50e-9, 90e-9)
PRESET_REACH_V = 8e-3          # the whole PLL's loads moved the ring by up to 0.3 %, about 4.5 mV


# behavioural ring

def drift_table(time, value, level, start_s, stop_s, window_s):
    """Mean frequency of the rising edges in each window_s from start_s to stop_s.

    Returns (window centres, frequencies)."""
    edges = measure.crossings(time, value, level, "rise")
    centres, frequencies = [], []
    begin = start_s
    while begin + window_s <= stop_s + 1e-15:
        inside = edges[(edges >= begin) & (edges < begin + window_s)]
        if inside.size < 4:
            raise BenchError(f"only {inside.size} edges between {begin * 1e9:.1f} and "
                             f"{(begin + window_s) * 1e9:.1f} ns")
        centres.append(0.5 * (inside[0] + inside[-1]))
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
        begin += window_s
    if not centres:
        raise BenchError("no drift window fits the run")
    return np.array(centres), np.array(frequencies)


def behavioural_curve(curve_v, curve_hz, fine_v, fine_hz, gap_v=5e-3):
    """Frequency against control voltage for the behavioural ring, extended beyond its
    ends along its end segments.

    The fine points, measured late and close together, set the curve near the lock voltage;
    the band curve's points further out extend it, scaled to join the fine points' line at
    each end, because they were measured earlier in the ring's start-up.
    """
    curve_v, curve_hz = np.asarray(curve_v, float), np.asarray(curve_hz, float)
    fine_v, fine_hz = np.asarray(fine_v, float), np.asarray(fine_hz, float)
    if curve_v.size < 2 or fine_v.size < 2:
        raise BenchError("the behavioural ring needs two curve and two fine points or more")
    order = np.argsort(curve_v)
    curve_v, curve_hz = curve_v[order], curve_hz[order]
    order = np.argsort(fine_v)
    fine_v, fine_hz = fine_v[order], fine_hz[order]
    slope, offset = np.polyfit(fine_v, fine_hz, 1)
    if slope <= 0 or np.any(np.diff(curve_hz) <= 0):
        raise BenchError("the ring's frequency does not rise with the control voltage")

    low, high = fine_v[0], fine_v[-1]
    low_scale = (slope * low + offset) / np.interp(low, curve_v, curve_hz)
    high_scale = (slope * high + offset) / np.interp(high, curve_v, curve_hz)
    points = [(v, f * low_scale) for v, f in zip(curve_v, curve_hz) if v < low - gap_v]
    points += [(v, slope * v + offset) for v in fine_v]
    points += [(v, f * high_scale) for v, f in zip(curve_v, curve_hz) if v > high + gap_v]
    volts = np.array([point[0] for point in points])
    hertz = np.array([point[1] for point in points])
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise BenchError("the behavioural ring's curve does not rise")
    return volts, hertz


def drift_gain(centres, frequencies, reference_hz, hold_s):
    """Relative frequency against time since the start, for the behavioural ring.

    Held at its first value before the first window and at 1 from hold_s, where the fine
    points that set the curve were measured."""
    centres = np.asarray(centres, float)
    gains = np.asarray(frequencies, float) / reference_hz
    if np.any(np.diff(centres) <= 0) or not np.all(np.isfinite(gains)):
        raise BenchError("the drift table is not in time order or not finite")
    # ngspice's pwl() goes on along its last segment, so the table ends on a flat one
    times = np.concatenate(([0.0], centres, [hold_s, 1.0]))
    values = np.concatenate(([gains[0]], gains, [1.0, 1.0]))
    return times, values


def drift_preset(lock_v, kvco_hz_per_v, target_hz, drift, time_s):
    """Lock voltage at time_s after en, for a ring that has not finished its drift."""
    if kvco_hz_per_v <= 0:
        raise BenchError("the ring's gain must be positive")
    gain = float(np.interp(time_s, *drift))
    return lock_v + target_hz * (1 / gain - 1) / kvco_hz_per_v


def short_preset_time():
    """Middle of the short run's span in lock."""
    return PROBE_S + (0.5 * IN_LOCK_CYCLES + 1) * REFERENCE_PERIOD_S


def pwl_expression(variable, xs, ys):
    pairs = ", ".join(f"{x:.6g}, {y:.9g}" for x, y in zip(xs, ys))
    return f"pwl({variable}, {pairs})"


# settling deck

def settling_deck(corner, setup, curve, drift, phase0=0.25):
    """PFD, pump, filter and bias as transistors; the ring and divider as a phase integrator."""
    vdd = corner.vdd
    volts, hertz = curve
    times, gains = drift
    frequency = pwl_expression("v(vctrl)", volts, hertz / setup.ratio)
    gain = pwl_expression("time", times, gains)
    return "\n".join([
        f"* lockhalfstep loop bench: settling run at N = {setup.ratio}, behavioural ring and divider",
        includes(corner, levels=False),
        f"vdd vdd 0 {vdd}",
        f"vbias_en bias_en 0 {vdd}",
        f"vcp_en cp_en 0 pwl(0 0 1 0 {1 + 100e-12} {vdd})",
        "vpreset0 preset0 0 0", "vpreset1 preset1 0 0", "viso iso 0 0",
        reference_source(vdd, 1.0),
        "xbias vdd 0 bias_en ibp ibn bias",
        "xpfd vdd 0 ref div cp_en up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb cp_en ibp cp chargepump",
        "xfilter vdd 0 cp vctrl preset0 preset1 iso loopfilter",

        "* the ring's reference diode on ibn and its V-to-I pair's gates on vctrl",
        "xmref ibn ibn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "xmvn 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "xmvp vdd vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "cwvctrl vctrl 0 2f", "cwcp cp 0 1f", "cwdiv div 0 2f",
        "xdivclk vdd 0 div divclk",

        "* ring and divider: v(phase) counts divider cycles, an edge at each whole one",
        f"bphase 0 phase i = {frequency} * {gain}",
        "cphase phase 0 1",
        "rphase phase 0 1e12",
        f"bdiv divsrc 0 v = {vdd} * (0.5 + 0.5 * tanh({EDGE_SHARPNESS} * sin(2 * pi * v(phase))))",
        f"rdiv divsrc div {SOURCE_OHMS}",

        ".ic " + " ".join(f"v({node})={setup.vctrl}" for node in settling_filter_nodes())
        + f" v(phase)={phase0}",
        ".option method=trap",
        ".save v(ref) v(div) v(phase) v(vctrl) i(vdd)",
        ".end",
        "",
    ])


def settling_filter_nodes():
    return ["vctrl", "cp", "xfilter.zc"]


SETTLE_NAMES = ["ref", "div", "phase", "vctrl", "ivdd"]
SETTLE_VECTORS = "v(ref) v(div) v(phase) v(vctrl) i(vdd)"


def output_edges(time, phase, ratio):
    """Times at which the behavioural ring completes each cycle (ratio cycles a divider cycle)."""
    cycles = np.asarray(phase, float) * ratio
    time = np.asarray(time, float)
    if np.any(np.diff(cycles) < 0):
        raise BenchError("the behavioural ring's phase runs backwards")
    wholes = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
    return np.interp(wholes, cycles, time)


def settling_run(corner, setup, curve, drift, step_error_s, max_cycles, log):
    """The behavioural loop from the preset and a phase step, until steady for 0.5 us."""
    step = 1 / (REFERENCE_HZ * SETTLE_STEPS_PER_REFERENCE)
    session = Session(settling_deck(corner, setup, curve, drift), corner.folder, "settling")
    wave_path = corner.folder / "settling_waves.txt"
    try:
        session.command("set wr_singlescale", f"stop when time > {PROBE_S}")
        session.command(f"tran {step} {PROBE_S + (max_cycles + 2) * REFERENCE_PERIOD_S} 0 {step}")
        session.command(f"wrdata {wave_path.name} {SETTLE_VECTORS}")
        waves = read_waves(wave_path, SETTLE_NAMES)
        edges = measure.crossings(waves["time"], waves["div"], corner.vdd / 2, "rise")
        reference_s, enable_s, _ = place_step(edges, step_error_s, PROBE_S)
        session.command(f"alter @vrefsrc[pulse] = {reference_pulse(corner.vdd, reference_s)}",
                        f"alter @vcp_en[pwl] = [ 0 0 {enable_s} 0 {enable_s + 100e-12} "
                        f"{corner.vdd} ]")
        stop_s = reference_s + max_cycles * REFERENCE_PERIOD_S + 1e-9
        pause_s = reference_s
        stopped_early = False
        while True:
            pause_s = min(pause_s + SEGMENT_CYCLES * REFERENCE_PERIOD_S, stop_s)
            waves = session.run_until(pause_s, wave_path, SETTLE_VECTORS, SETTLE_NAMES)
            if waves["time"][-1] >= stop_s - 1e-12:
                break
            times, errors = edge_errors(corner, waves, enable_s)
            if steady_stop(times, errors):
                stopped_early = True
                break
        points = transient_points(session.command("rusage all"))
    finally:
        cpu_s = session.close()
    print(f"settling: {waves['time'][-1] * 1e6:.3f} us, {points} time points, "
          f"{cpu_s / 60:.2f} CPU minutes", file=log)
    return judge_settling(corner, waves, setup, step_error_s, reference_s, enable_s,
                          stopped_early, cpu_s)


def steady_stop(times, errors, hold_s=HOLD_S, band_s=STEADY_BAND_S):
    """True once the errors have stayed within band_s of each other, and under the lock limit,
    for hold_s, so the last 0.5 us shows the static error and not the tail."""
    if len(times) == 0:
        return False
    since = steady_time(times, errors, band_s=band_s)
    return since is not None and times[-1] - since >= hold_s - 0.5 * REFERENCE_PERIOD_S


def edge_errors(corner, waves, enable_s):
    reference = measure.crossings(waves["time"], waves["ref"], corner.vdd / 2, "rise")
    divider = measure.crossings(waves["time"], waves["div"], corner.vdd / 2, "rise")
    reference = reference[reference > enable_s]
    divider = divider[divider > enable_s]
    if reference.size < 2 or divider.size < 1:
        return np.array([]), np.array([])
    return measure.phase_errors(reference, divider)


def judge_settling(corner, waves, setup, step_error_s, reference_s, enable_s, stopped_early,
                   cpu_s):
    vdd = corner.vdd
    time_s = waves["time"]
    reference = measure.crossings(time_s, waves["ref"], vdd / 2, "rise")
    divider = measure.crossings(time_s, waves["div"], vdd / 2, "rise")
    reference = reference[reference > enable_s]
    divider = divider[divider > enable_s]
    if reference.size < 10:
        raise BenchError(f"only {reference.size} reference edges in the settling run")
    check_first_error(first_compared_error(reference, divider, enable_s), step_error_s)
    output = output_edges(time_s, waves["phase"], setup.ratio)
    locked, details = measure.lock_decision(reference, divider, output,
                                            setup.ratio * REFERENCE_HZ)
    times, errors = measure.phase_errors(reference, divider)
    with open(corner.folder / "settling_phase_errors.txt", "w") as table:
        table.write("# settling run: reference edge (ns), phase error (ps), divider minus "
                    "reference\n")
        for edge, error in zip(times, errors):
            table.write(f"{edge * 1e9:.3f} {error * 1e12:.2f}\n")
    last = time_s >= time_s[-1] - 0.5e-6
    figures = {
        "settling_locked": int(locked),
        "settling_worst_error_ps": round(details["worst_error_s"] * 1e12, 2),
        "settling_margin_ps": round((LOCK_LIMIT_S - details["worst_error_s"]) * 1e12, 2),
        "settling_mean_error_ps": round(float(np.mean(errors[times >= time_s[-1] - 0.5e-6]))
                                        * 1e12, 2),
        "settling_output_mhz": round(details["output_hz"] / 1e6, 4),
        "settling_vctrl_end_v": round(float(np.mean(waves["vctrl"][last])), 4),
        "settling_run_us": round((time_s[-1] - reference_s) * 1e6, 3),
        "settling_stopped_early": int(stopped_early),
        "settling_cpu_minutes": round(cpu_s / 60, 2),
    }
    settle = settling_time(times, errors, LOCK_LIMIT_S)
    steady = steady_time(times, errors)
    if settle is not None:
        figures["settling_settle_us"] = round((settle - reference_s) * 1e6, 3)
    if steady is not None:
        figures["settling_steady_us"] = round((steady - reference_s) * 1e6, 3)
    return figures


# short run's preset

def in_lock_span(start_s):
    """The short run's span in lock, from half a cycle before its first reference edge to
    the first offset."""
    return (start_s - 0.5 * REFERENCE_PERIOD_S,
            start_s + IN_LOCK_CYCLES * REFERENCE_PERIOD_S - SHIFT_LEAD_S)


def preset_lock_voltage(level_v, frequency_hz, kvco_hz_per_v, target_hz, reach_v=PRESET_REACH_V):
    """Lock voltage from one open-loop point of the PLL and the ring's own slope.

    The correction is a few millivolts, so the slope's error of a few per cent moves the
    preset by a fraction of a millivolt. A correction beyond reach_v means the ring-only
    estimate is wrong by more than the PLL's loads explain, and is refused."""
    values = (level_v, frequency_hz, kvco_hz_per_v, target_hz)
    if not all(np.isfinite(value) for value in values):
        raise BenchError("the preset's level, frequency, slope or target is not finite")
    if frequency_hz <= 0 or target_hz <= 0:
        raise BenchError("the open-loop frequency and the target must be positive")
    if kvco_hz_per_v <= 0:
        raise BenchError("the ring's slope must be positive")
    correction = (target_hz - frequency_hz) / kvco_hz_per_v
    if abs(correction) > reach_v:
        raise BenchError(f"the PLL runs {frequency_hz / 1e6:.4f} MHz at {level_v:.4f} V, "
                         f"{correction * 1e3:+.1f} mV from lock, beyond {reach_v * 1e3:.1f} mV")
    return float(level_v + correction)


def open_loop_point(corner, setup, name, log):
    """The PLL netlist from the preset with the pump off: the output's frequency over
    PRESET_READ_S, and vctrl's mean there."""
    step = 1 / (setup.ratio * REFERENCE_HZ * setup.steps_per_cycle)
    wave_path = corner.folder / f"{name}_waves.txt"
    vectors = "v(ph0) v(vctrl)"
    begin_s, stop_s = PRESET_READ_S
    session = Session(loop_deck(corner, setup), corner.folder, name)
    try:
        session.command("set wr_singlescale", f"tran {step} {stop_s} 0 {step}",
                        f"wrdata {wave_path.name} {vectors}")
        waves = read_waves(wave_path, ["ph0", "vctrl"])
        points = transient_points(session.command("rusage all"))
    finally:
        cpu_s = session.close()
    frequency_hz = span_frequency(waves["time"], waves["ph0"], corner.vdd / 2, begin_s, stop_s)
    inside = (waves["time"] >= begin_s) & (waves["time"] <= stop_s)
    vctrl = float(np.mean(waves["vctrl"][inside]))
    print(f"{name}: preset {setup.vctrl:.4f} V, {frequency_hz / 1e6:.4f} MHz from "
          f"{begin_s * 1e9:.1f} to {stop_s * 1e9:.1f} ns, vctrl {vctrl:.4f} V there, "
          f"{points} time points, {cpu_s / 60:.2f} CPU minutes", file=log)
    return frequency_hz, vctrl, cpu_s


def drift_ratio(drift, from_s, to_s):
    """How much faster the ring runs at to_s than at from_s after en, from its drift table."""
    times, gains = drift
    ratio = float(np.interp(to_s, times, gains) / np.interp(from_s, times, gains))
    if not np.isfinite(ratio) or ratio <= 0:
        raise BenchError("the drift table gives no ratio between the preset's reading and the span in lock")
    return ratio


def span_frequency(time, value, level, begin_s, stop_s, least_edges=8):
    """Mean frequency of the rising edges between begin_s and stop_s."""
    edges = measure.crossings(time, value, level, "rise")
    inside = edges[(edges >= begin_s) & (edges <= stop_s)]
    if inside.size < least_edges:
        raise BenchError(f"only {inside.size} edges between {begin_s * 1e9:.1f} and "
                         f"{stop_s * 1e9:.1f} ns")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def pll_preset(corner, ratio, band, estimate_v, kvco_hz_per_v, target_hz, drift, log):
    """Lock voltage of the PLL netlist itself near the ring-only estimate."""
    setup = LoopSetup(ratio=ratio, band=band, vctrl=estimate_v)
    frequency_hz, _, cpu_s = open_loop_point(corner, setup, "preset", log)
    # the PLL's ring as it would run in the middle of the short run's span in lock
    ratio_hz = drift_ratio(drift, 0.5 * sum(PRESET_READ_S), short_preset_time())
    in_lock_hz = frequency_hz * ratio_hz
    voltage = preset_lock_voltage(estimate_v, in_lock_hz, kvco_hz_per_v, target_hz)
    print(f"preset: {voltage:.4f} V from the PLL netlist against {estimate_v:.4f} V from the "
          f"ring alone, which runs the PLL's ring at {frequency_hz / 1e6:.4f} MHz, "
          f"{in_lock_hz / 1e6:.4f} MHz with the drift to the span in lock", file=log)
    return {
        "short_vctrl_estimate_v": round(estimate_v, 4),
        "short_vctrl_preset_v": round(voltage, 4),
        "short_estimate_error_pct": round((in_lock_hz / target_hz - 1) * 100, 3),
        "preset_cpu_minutes": round(cpu_s / 60, 2),
        "vctrl": voltage,
    }


# short transistor run

def short_run(corner, setup, log):
    """Every block on transistors from the lock voltage, the reference placed on the divider.

    After IN_LOCK_CYCLES the reference moves OFFSET_S earlier (divider late), and
    UP_CYCLES later it moves back by OFFSET_S plus the error then expected, so the
    divider is OFFSET_S early for DOWN_CYCLES more.
    """
    vco_hz = setup.ratio * REFERENCE_HZ
    step = 1 / (vco_hz * setup.steps_per_cycle)
    session = Session(loop_deck(corner, setup), corner.folder, "short")
    wave_path = corner.folder / "short_waves.txt"
    vectors = "v(ref) v(div) v(ph0) v(vctrl) i(vdd)"
    names = ["ref", "div", "ph0", "vctrl", "ivdd"]
    total = IN_LOCK_CYCLES + UP_CYCLES + DOWN_CYCLES
    try:
        session.command("set wr_singlescale", f"stop when time > {PROBE_S}")
        session.command(f"tran {step} {PROBE_S + (total + 3) * REFERENCE_PERIOD_S} 0 {step}")
        session.command(f"wrdata {wave_path.name} {vectors}")
        waves = read_waves(wave_path, names)
        edges = measure.crossings(waves["time"], waves["div"], corner.vdd / 2, "rise")
        edges = edges[edges > DIV_RUN_S]
        start_s, enable_s, _ = place_step(edges, 0.0, PROBE_S)
        session.command(f"alter @vrefsrc[pulse] = {reference_pulse(corner.vdd, start_s)}",
                        f"alter @vcp_en[pwl] = [ 0 0 {enable_s} 0 {enable_s + 100e-12} "
                        f"{corner.vdd} ]")

        def run_to(time_s):
            return session.run_until(time_s, wave_path, vectors, names)

        up_s = start_s - OFFSET_S
        shift_up_s = start_s + IN_LOCK_CYCLES * REFERENCE_PERIOD_S - SHIFT_LEAD_S
        waves = run_to(shift_up_s)
        session.command(f"alter @vrefsrc[pulse] = {reference_pulse(corner.vdd, up_s)}")

        shift_down_s = start_s + (IN_LOCK_CYCLES + UP_CYCLES) * REFERENCE_PERIOD_S - SHIFT_LEAD_S
        waves = run_to(shift_down_s)
        _, errors = edge_errors(corner, waves, enable_s)
        if errors.size < 2:
            raise BenchError("the short run has too few phase errors before the negative offset")
        # the error still moves each cycle, so the next one is extrapolated
        next_s = 2 * float(errors[-1]) - float(errors[-2])
        down_s = up_s + OFFSET_S + next_s
        session.command(f"alter @vrefsrc[pulse] = {reference_pulse(corner.vdd, down_s)}")

        stop_s = start_s + total * REFERENCE_PERIOD_S - SHIFT_LEAD_S
        waves = run_to(stop_s)
        points = transient_points(session.command("rusage all"))
    finally:
        cpu_s = session.close()
    print(f"short: {waves['time'][-1] * 1e6:.3f} us, {points} time points, "
          f"{cpu_s / 60:.2f} CPU minutes", file=log)
    shifts = {"start_s": start_s, "enable_s": enable_s, "up_at_s": shift_up_s,
              "down_at_s": shift_down_s}
    figures = judge_short(corner, waves, setup, shifts)
    figures["short_cpu_minutes"] = round(cpu_s / 60, 2)
    figures["short_steps_per_cycle"] = round(points / (waves["time"][-1] * vco_hz), 1)
    return figures


def judge_short(corner, waves, setup, shifts):
    """Count, and a correction of the right sign for each offset.

    The run must hold one divider edge a reference edge, and the ring must run at N times the
    reference within 0.1 % in lock.  After each offset the first compared error must carry it
    within 10 %, the error must fall under CORRECTED_SHARE of it or cross zero, and vctrl must
    move the way that corrects it.
    """
    vdd = corner.vdd
    time_s = waves["time"]
    reference = measure.crossings(time_s, waves["ref"], vdd / 2, "rise")
    divider = measure.crossings(time_s, waves["div"], vdd / 2, "rise")
    output = measure.crossings(time_s, waves["ph0"], vdd / 2, "rise")
    reference = reference[reference > shifts["enable_s"]]
    divider = divider[divider > shifts["enable_s"]]
    times, errors = measure.phase_errors(reference, divider)
    with open(corner.folder / "short_phase_errors.txt", "w") as table:
        table.write("# short run: reference edge (ns), phase error (ps), divider minus reference\n")
        for edge, error in zip(times, errors):
            table.write(f"{edge * 1e9:.3f} {error * 1e12:.2f}\n")

    def span(begin, end):
        inside = (times > begin) & (times < end)
        return times[inside], errors[inside]

    lock_times, lock_errors = span(shifts["enable_s"], shifts["up_at_s"])
    up_times, up_errors = span(shifts["up_at_s"], shifts["down_at_s"])
    down_times, down_errors = span(shifts["down_at_s"], time_s[-1])
    if lock_errors.size < IN_LOCK_CYCLES - 1 or up_errors.size < 2:
        raise BenchError(f"the short run compared {lock_errors.size} and {up_errors.size} edges "
                         f"in lock and after the positive offset")

    window = (shifts["enable_s"], time_s[-1])
    reference_count = measure.count_in(reference, *window)
    divider_count = measure.count_in(divider, *window)
    lock_start, lock_stop = lock_times[0] - 0.5 * REFERENCE_PERIOD_S, shifts["up_at_s"]
    output_hz = measure.frequency(output, lock_start, lock_stop)
    target_hz = setup.ratio * REFERENCE_HZ
    count_ok = (reference_count == divider_count
                and abs(output_hz / target_hz - 1) <= RATIO_TOLERANCE)

    up_ok = correction(up_errors, lock_errors[-1] + OFFSET_S, waves, shifts["up_at_s"],
                       shifts["down_at_s"], +1)
    # a slip after the negative offset leaves too few compared edges, and no correction
    down_ok = (down_errors.size >= DOWN_CYCLES - 1
               and correction(down_errors, -OFFSET_S, waves, shifts["down_at_s"], time_s[-1], -1))
    return {
        "short_count_ok": int(count_ok),
        "short_up_ok": int(up_ok),
        "short_down_ok": int(down_ok),
        "short_reference_edges": reference_count,
        "short_divider_edges": divider_count,
        "short_output_mhz": round(output_hz / 1e6, 4),
        "short_worst_lock_error_ps": round(float(np.max(np.abs(lock_errors))) * 1e12, 2),
        "short_first_up_ns": round(float(up_errors[0]) * 1e9, 3),
        "short_last_up_ps": round(float(up_errors[-1]) * 1e12, 2),
        "short_first_down_ns": round(float(down_errors[0]) * 1e9, 3) if down_errors.size else "none",
        "short_last_down_ps": round(float(down_errors[-1]) * 1e12, 2) if down_errors.size else "none",
        "power_mw": round(-measure.time_average(time_s, waves["ivdd"], lock_start, lock_stop)
                          * vdd * 1e3, 3),
        "step_errors_s": [float(error) for error in up_errors[:MODEL_CYCLES]],
    }


def correction(errors, expected_s, waves, begin_s, end_s, sign):
    """True when an offset of the given sign is corrected the right way."""
    first, last = float(errors[0]), float(errors[-1])
    if abs(first - expected_s) > FIRST_ERROR_TOLERANCE * abs(expected_s):
        raise BenchError(f"the offset's first compared error is {first * 1e9:.3f} ns against "
                         f"{expected_s * 1e9:.3f} ns")
    inside = (waves["time"] >= begin_s) & (waves["time"] <= end_s)
    vctrl = waves["vctrl"][inside]
    if vctrl.size < 2:
        raise BenchError("no control voltage in the span of an offset")
    moved = float(np.mean(vctrl) - vctrl[0])
    falls = sign * last < CORRECTED_SHARE * sign * first
    return bool(sign * first > 0 and falls and sign * moved > 0)
