"""Transistor loop bench: band measurement, band choice, the closed-loop run and its figures."""

import numpy as np

from model import rules

from . import measure, tworun
from .loopcommon import (DIV_RUN_S, DRIFT_HOLD_S, DRIFT_START_S, DRIFT_WINDOW_S, LOCK_LIMIT_S,
                         MAX_CYCLES, MODEL_CYCLES, PROBE_S, REFERENCE_HZ, REFERENCE_PERIOD_S,
                         RING_EN_S, RING_INSTANCES, SEGMENT_CYCLES, STEPS_PER_CYCLE, V_MID,
                         WAVE_NAMES, WAVE_VECTORS, WINDOW, LoopSetup, check_first_error,
                         first_compared_error, includes, loop_deck, phase_loads, place_step,
                         reference_pulse, settling_time, should_stop, steady_time, tap_loads)
from .spice import BenchError, Session, read_waves, run_ngspice, transient_points

# Reference cycles after the step at which the CI run stops unsettled, so that no corner's
# bench passes 25 CPU minutes. Measured with the machine loaded: 13, 10 and 16 CPU minutes a
# microsecond of closed loop and 2.9, 2.4 and 3.7 of band decks at tt, ss and ff. At ss the
# loop needs about 2.9 us to settle and hold, which does not fit.
CYCLE_LIMITS = {"tt": 95, "ss": 100, "ff": 64}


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


# band choice

def search_band(frequency, ratio):
    """The logic's band search (model/rules.py) on measured band frequencies.

    frequency(code, level) gives the ring's frequency in Hz, level "v_lo",
    "v_mid" or "v_hi"; the search asks only for the counts it takes.
    Returns the rules' SearchResult.
    """
    def count(code, level):
        frequency_hz = frequency(code, level)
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


# band decks

LEVELS = 8


def ring_netlist(corner, title, first_level):
    """The ring with its bias and loaded buffers, vctrl stepping through the levels l0 to l7.

    vctrl holds l0 until t0 + dw and then steps to the next level every dw."""
    vdd = corner.vdd
    parameters = " ".join(f"l{k}={first_level}" for k in range(LEVELS))
    points = ["0 {l0}"]
    for k in range(1, LEVELS):
        points.append(f"{{t0+{k}*dw-0.5n}} {{l{k - 1}}} {{t0+{k}*dw}} {{l{k}}}")
    return "\n".join([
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
    ])


def ring_run(index, run, title):
    """Commands of one transient: run is (code, levels, start_s, dwell_s); it writes ph0 to
    {title}_{index}.txt."""
    code, levels, start_s, dwell_s = run
    if not 1 <= len(levels) <= LEVELS:
        raise BenchError(f"a run holds 1 to {LEVELS} levels")
    padded = list(levels) + [levels[-1]] * (LEVELS - len(levels))
    step = 1 / (1.0e9 * STEPS_PER_CYCLE)
    stop = start_s + len(levels) * dwell_s
    return ([f"alterparam code={code}", f"alterparam t0={start_s}", f"alterparam dw={dwell_s}"]
            + [f"alterparam l{k}={level}" for k, level in enumerate(padded)]
            + ["reset", f"tran {step} {stop} 0 {step}", f"wrdata {title}_{index}.txt v(ph0)",
               "destroy all"])


def ring_deck(corner, runs, title):
    """The ring netlist and one transient a run of runs, (code, levels, start_s, dwell_s) each.
    Run k writes ph0 to {title}_k.txt."""
    lines = [ring_netlist(corner, title, runs[0][1][0]), ".control", "set wr_singlescale"]
    for index, run in enumerate(runs):
        lines += ring_run(index, run, title)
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


# the whole bench

def measure_bands(corner, runs, title, log):
    """Table of code, vctrl and frequency for every level of every run."""
    _, cpu_s = run_ngspice(ring_deck(corner, runs, title), corner.folder, title)
    rows = []
    for index, run in enumerate(runs):
        rows += run_rows(corner, index, run, title)
    return band_table(corner, title, rows, cpu_s, log), cpu_s


def run_rows(corner, index, run, title):
    """(code, vctrl, frequency) of each level of one run, from the ph0 it wrote."""
    code, levels, start_s, dwell_s = run
    waves = read_waves(corner.folder / f"{title}_{index}.txt", ["ph0"])
    found = window_frequencies(waves["time"], waves["ph0"], corner.vdd / 2, levels,
                               start_s, dwell_s)
    return [(code, level, frequency) for level, frequency in zip(levels, found)]


def band_table(corner, title, rows, cpu_s, log):
    """Writes {title}.txt and returns its columns."""
    with open(corner.folder / f"{title}.txt", "w") as table:
        table.write("# code vctrl f_hz\n")
        for code, level, frequency in rows:
            table.write(f"{code} {level:.5f} {frequency:.6e}\n")
    print(f"{title}: {len(rows)} points in {cpu_s / 60:.2f} CPU minutes", file=log)
    return {"code": np.array([row[0] for row in rows], dtype=float),
            "vctrl": np.array([row[1] for row in rows]),
            "f_hz": np.array([row[2] for row in rows])}


def search_on_ring(corner, target_hz, levels_by_name, log):
    """The logic's band search on the ring alone, each count simulated when the search asks
    for it (three or four of the ten it could take), from 45 ns after en for 40 ns as the
    logic counts. Returns the SearchResult and the CPU seconds."""
    title = "bands_search"
    session = Session(ring_netlist(corner, title, levels_by_name["v_mid"]) + "\n.end\n",
                      corner.folder, title)
    rows = []

    def frequency(code, level):
        run = (code, [levels_by_name[level]], 45e-9, 40e-9)
        index = len(rows)
        session.command(*ring_run(index, run, title))
        rows.extend(run_rows(corner, index, run, title))
        return rows[-1][2]

    try:
        session.command("set wr_singlescale")
        result = search_band(frequency, target_hz / REFERENCE_HZ)
    finally:
        cpu_s = session.close()
    band_table(corner, title, rows, cpu_s, log)
    return result, cpu_s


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
    result, cpu_s = search_on_ring(corner, target_hz, levels_by_name, log)
    cpu_total += cpu_s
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


    curve = tworun.behavioural_curve(*point["curve"], *point["fine"])
    settling = tworun.settling_run(corner, setup, curve, point["drift"], step_error_s,
                                   tworun.SETTLE_CYCLES, log)
    # The short run starts in lock. The ring alone gives a first estimate, and the PLL netlist
    # itself the preset, because the ring's loads in the whole PLL move it by up to 0.3 %.
    estimate_v = tworun.drift_preset(point["vctrl"], point["kvco"], target_hz, point["drift"],
                                     tworun.short_preset_time())
    preset = tworun.pll_preset(corner, ratio, point["band"], estimate_v, point["kvco"], target_hz,
                               point["drift"], log)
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

    window = (time_s[-1] - 0.5e-6, time_s[-1])
    power_w = -measure.time_average(time_s, waves["ivdd"], *window) * vdd
    vctrl_end = measure.time_average(time_s, waves["vctrl"], *window)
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
