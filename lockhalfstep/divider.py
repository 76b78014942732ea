"""Period counting for the divider bench, one release a run and one code an output period."""

import os
import sys

import numpy as np

from lockhalfstep.measure import MeasurementError, crossings, differential_crossings, read_wrdata

WAVE_NAMES = ["ckp", "ckn", "div", "run", "code", "mod0", "idd", "supply", "sample_p", "sample_n"]
ALL_CODES = tuple(range(16))
HALF_STEP = 15                 # N = 15.5, where the alternation is read
MIN_PERIODS = 1                # checked periods every listed code must show
TOLERANCE = 0.25               # of an input period, so a half-period slip counts
START_LIMIT = 24               # input periods from run to the first output edge
EARLY_LIMIT = 1                # a first edge more than this before N periods after run is wrong


def ratio(code):
    """Division ratio of n_code = {p2, p1, p0, half}."""
    code = int(code)
    if not 0 <= code <= 15:
        raise MeasurementError(f"code {code} is outside 0 to 15")
    return 8 + 4 * (code >> 3 & 1) + 2 * (code >> 2 & 1) + (code >> 1 & 1) + 0.5 * (code & 1)


def codes_at(times, time, code):
    """Whole-number code at each time; a code between levels is an error."""
    values = np.interp(times, time, code)
    for at, value in zip(times, values):
        if abs(value - round(value)) > 0.1:
            raise MeasurementError(f"code {value:.2f} at {at:.4g} s is not a whole number")
    return [int(round(value)) for value in values]


def release(time, run, vdd):
    """Time at which run rises; a run must hold exactly one release."""
    rises = crossings(time, run, 0.5 * vdd, "rise")
    falls = crossings(time, run, 0.5 * vdd, "fall")
    if rises.size != 1 or falls.size:
        raise MeasurementError(f"run rises {rises.size} times and falls {falls.size} times, not once")
    return float(rises[0])


def check_periods(div_edges, codes, period, start, stop, required):
    """Wrong output periods of one run.

    div_edges are the output's rising edges, codes the code read at each of them, and a
    period must show the code read at the edge that opens it, so no schedule is needed.
    Every period between two edges must be ratio(code) input periods within
    TOLERANCE of one.  A listed code with fewer than MIN_PERIODS periods counts
    the periods it lacks, a first edge later than START_LIMIT periods after
    start counts once, as does one more than EARLY_LIMIT periods before N periods
    after start (a release that skipped a synchroniser stage), and so does every period
    missing before stop.
    Returns a dict with errors, periods (list of (code, periods in input periods)),
    first (time of the first edge) and counts (periods seen at each code).
    """
    if period <= 0:
        raise MeasurementError("the input period must be positive")
    edges = np.asarray(div_edges, dtype=float)
    if edges.size != len(codes):
        raise MeasurementError("one code is needed at every edge")
    keep = (edges > start) & (edges < stop)
    edges = edges[keep]
    codes = [code for code, kept in zip(codes, keep) if kept]
    counts = {code: 0 for code in required}
    if edges.size == 0:
        return {"errors": MIN_PERIODS * len(required) + 1, "periods": [], "first": None,
                "counts": counts}

    errors = 0
    periods = []
    for index in range(edges.size - 1):
        code = codes[index]
        length = (edges[index + 1] - edges[index]) / period
        periods.append((code, length))
        counts[code] = counts.get(code, 0) + 1
        if abs(length - ratio(code)) > TOLERANCE:
            errors += 1
    errors += sum(max(0, MIN_PERIODS - counts.get(code, 0)) for code in required)
    if edges[0] - start > START_LIMIT * period:
        errors += 1
    if edges[0] - start < (ratio(codes[0]) - EARLY_LIMIT) * period:
        errors += 1
    # periods that should have ended before the run did
    last = ratio(codes[-1]) * period
    errors += int(max(0.0, np.floor((stop - edges[-1] - TOLERANCE * period) / last)))
    return {"errors": errors, "periods": periods, "first": float(edges[0]), "counts": counts}


def alternation(div_edges, codes, rising, falling, code=HALF_STEP):
    """Mean period ending on a rising input edge minus the mean ending on a falling one, in s.

    A period's code is the code at the edge that opens it.  Returns None unless
    the run holds periods of both kinds at code.
    """
    edges = np.asarray(div_edges, dtype=float)
    rising = np.sort(np.asarray(rising, dtype=float))
    falling = np.sort(np.asarray(falling, dtype=float))
    by_edge = {"rise": [], "fall": []}
    for index in range(1, edges.size):
        if codes[index - 1] != code:
            continue
        before_rise = rising[rising < edges[index]]
        before_fall = falling[falling < edges[index]]
        if not before_rise.size or not before_fall.size:
            continue
        kind = "rise" if before_rise[-1] > before_fall[-1] else "fall"
        by_edge[kind].append(edges[index] - edges[index - 1])
    if not by_edge["rise"] or not by_edge["fall"]:
        return None
    return float(np.mean(by_edge["rise"]) - np.mean(by_edge["fall"]))


def margins(data_edges, clock_edges):
    """Setup and hold margins of a data signal sampled on every clock edge.

    For each data edge, setup is the time to the next clock edge and hold the
    time since the last one.  Returns the worst (smallest) of each, in seconds.
    """
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    if data_edges.size == 0 or clock_edges.size < 2:
        raise MeasurementError("too few edges for a setup margin")
    index = np.searchsorted(clock_edges, data_edges)
    inside = (index > 0) & (index < clock_edges.size)
    if not np.any(inside):
        raise MeasurementError("no data edge lies between two clock edges")
    setup = clock_edges[index[inside]] - data_edges[inside]
    hold = data_edges[inside] - clock_edges[index[inside] - 1]
    return float(np.min(setup)), float(np.min(hold))


def analyse_run(path, required=ALL_CODES):
    """Figures of one run, read from its wrdata file."""
    waves = read_wrdata(path, WAVE_NAMES)
    time = waves["time"]
    vdd = float(np.median(waves["supply"]))
    if not 1.0 < vdd < 2.5:
        raise MeasurementError(f"{path}: supply of {vdd:.3g} V")
    start = release(time, waves["run"], vdd)
    stop = float(time[-1])
    rising = differential_crossings(time, waves["ckp"], waves["ckn"], "rise")
    falling = differential_crossings(time, waves["ckp"], waves["ckn"], "fall")
    clock_both = np.sort(np.concatenate((rising, falling)))
    running = rising[rising > start]
    if running.size < 3:
        raise MeasurementError(f"{path}: fewer than three clock edges after run")
    period = float(np.median(np.diff(running)))

    div_edges = crossings(time, waves["div"], 0.5 * vdd, "rise")
    codes = codes_at(div_edges, time, waves["code"])
    result = check_periods(div_edges, codes, period, start, stop, required)

    # the divider must stay quiet until it is released
    early = div_edges[div_edges <= start]
    result["errors"] += int(early.size)

    # strobe sampling of mod0 on the strobe's own clock from the first output edge on
    # The preset modout falls just after release while div is still held, so that edge is left out.
    sample_both = differential_crossings(time, waves["sample_p"], waves["sample_n"], "both")
    mod_edges = crossings(time, waves["mod0"], 0.5 * vdd, "both")
    running_from = start if result["first"] is None else result["first"]
    setup, hold = margins(mod_edges[mod_edges > running_from], sample_both)

    # delay from the launching clock edge to div
    delays = [edge - clock_both[clock_both < edge][-1] for edge in div_edges
              if np.any(clock_both < edge)]
    if not delays:
        raise MeasurementError(f"{path}: no divider edge follows a clock edge")

    released = div_edges > start
    power = -float(np.trapezoid(waves["idd"], time) / (time[-1] - time[0])) * vdd
    result.update(
        period=period,
        start=start,
        start_periods=None if result["first"] is None else (result["first"] - start) / period,
        alternation=alternation(div_edges[released], [c for c, r in zip(codes, released) if r],
                                rising, falling),
        setup=setup,
        hold=hold,
        delay=float(np.max(delays)),
        power=power,
    )
    return result


# label, file, codes it must hold
BENCH_RUNS = (("ring", "divider_ring.dat", (0,)),
              ("400 MHz", "divider_400.dat", ALL_CODES),
              ("775 MHz", "divider_775.dat", ALL_CODES),
              ("fastest", "divider_fast.dat", ALL_CODES))


def bench_figures(folder, out=sys.stdout):
    """Figures of the divider bench from the waveforms of its four runs in folder; one comment
    line a run goes to out."""
    results = {}
    for label, name, required in BENCH_RUNS:
        result = analyse_run(os.path.join(folder, name), required)
        results[label] = result
        bad = sorted({code for code, length in result["periods"]
                      if abs(length - ratio(code)) > TOLERANCE})
        start = result["start_periods"]
        print(f"# {label}: input {1e-6 / result['period']:.1f} MHz, {result['errors']} wrong, "
              f"codes with errors {bad}, first edge "
              f"{'none' if start is None else f'{start:.2f}'} periods after run, "
              f"setup {result['setup'] * 1e12:.0f} ps, hold {result['hold'] * 1e12:.0f} ps", file=out)

    # the pulse-driven fastest run must sit at the ring's own frequency
    ring_hz = 1 / results["ring"]["period"]
    fast_hz = 1 / results["fastest"]["period"]
    if abs(fast_hz / ring_hz - 1) > 0.01:
        raise MeasurementError(f"fastest run at {fast_hz / 1e6:.1f} MHz, ring at {ring_hz / 1e6:.1f} MHz")
    alternation_s = results["775 MHz"]["alternation"]
    if alternation_s is None:
        raise MeasurementError("the 775 MHz run holds no pair of periods at N = 15.5")
    starts = [r["start_periods"] for r in results.values() if r["start_periods"] is not None]
    if not starts:
        raise MeasurementError("no run produced a divider edge")
    return {
        "ratio_errors": sum(r["errors"] for r in results.values()),
        "ring_fast_mhz": ring_hz / 1e6,
        "setup_slack_ps": min(results[k]["setup"] for k in ("ring", "fastest")) * 1e12,
        "hold_slack_ps": min(results[k]["hold"] for k in ("ring", "fastest")) * 1e12,
        "alternation_ps": alternation_s * 1e12,
        # the 400 MHz run takes a coarser step, which reads its delay up to 25 ps long
        "delay_ps": max(results[k]["delay"] for k in ("ring", "775 MHz", "fastest")) * 1e12,
        "start_min_periods": min(starts),
        "start_max_periods": max(starts),
        "power_uw": results["775 MHz"]["power"] * 1e6,
    }
