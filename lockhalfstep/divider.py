"""Period counting for the divider bench.

The deck runs every code in turn at one input frequency: the code is set while
run is low, then run is held high for a span long enough for the first divider
edge and at least three whole output periods.  Each output period between
rising edges of div is compared with N input periods.
"""

import numpy as np

from lockhalfstep.measure import MeasurementError, crossings, differential_crossings, read_wrdata

WAVE_NAMES = ["ckp", "ckn", "div", "run", "code", "mod0", "idd", "supply", "sample_p", "sample_n"]
MIN_PERIODS = 3


def ratio(code):
    """Division ratio of n_code = {p2, p1, p0, half}."""
    code = int(code)
    if not 0 <= code <= 15:
        raise MeasurementError(f"code {code} is outside 0 to 15")
    return 8 + 4 * (code >> 3 & 1) + 2 * (code >> 2 & 1) + (code >> 1 & 1) + 0.5 * (code & 1)


def run_spans(time, run, code, vdd):
    """(start, stop, code) of every span where run is high.

    The code is read at the rising edge of run, where it must sit at a whole
    number within 0.1.
    """
    time = np.asarray(time, dtype=float)
    run = np.asarray(run, dtype=float)
    code = np.asarray(code, dtype=float)
    rises = crossings(time, run, 0.5 * vdd, "rise")
    falls = crossings(time, run, 0.5 * vdd, "fall")
    spans = []
    for rise in rises:
        later = falls[falls > rise]
        stop = later[0] if later.size else time[-1]
        value = float(np.interp(rise, time, code))
        if abs(value - round(value)) > 0.1:
            raise MeasurementError(f"code {value:.2f} at {rise:.4g} s is not a whole number")
        spans.append((float(rise), float(stop), int(round(value))))
    if not spans:
        raise MeasurementError("run never rises")
    return spans


def input_period(rising_edges, start, stop):
    """Median input period from the rising clock edges inside [start, stop]."""
    edges = np.asarray(rising_edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasurementError(f"fewer than three clock edges from {start:.4g} to {stop:.4g} s")
    return float(np.median(np.diff(edges)))


def check_span(div_edges, start, stop, n_ratio, period):
    """Wrong periods of one run-high span.

    Every output period after the first edge must be n_ratio input periods
    within a quarter of an input period, so a half-period slip counts.  A
    missing or extra edge counts once more through the edge count, and a span
    with fewer than MIN_PERIODS periods counts the periods it lacks.
    Returns a dict with errors, periods, first (time of the first edge) and
    skew (mean of odd periods minus mean of even ones, in seconds, or None).
    """
    if period <= 0 or n_ratio <= 0:
        raise MeasurementError("period and ratio must be positive")
    edges = np.asarray(div_edges, dtype=float)
    edges = edges[(edges > start) & (edges < stop)]
    nominal = n_ratio * period
    if edges.size == 0:
        return {"errors": MIN_PERIODS + 1, "periods": np.array([]), "first": None, "skew": None}
    periods = np.diff(edges)
    wrong = int(np.count_nonzero(np.abs(periods - nominal) > 0.25 * period))
    # edges expected from the first one up to a quarter period before the span ends
    expected = int(np.floor((stop - 0.25 * period - edges[0]) / nominal)) + 1
    missing = abs(expected - edges.size)
    short = max(0, MIN_PERIODS - periods.size)
    skew = None
    if periods.size >= 2 and wrong == 0:
        skew = float(np.mean(periods[0::2]) - np.mean(periods[1::2]))
    return {"errors": wrong + missing + short, "periods": periods, "first": float(edges[0]),
            "skew": skew}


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


def analyse_run(path):
    """Figures of one frequency's run, read from its wrdata file."""
    waves = read_wrdata(path, WAVE_NAMES)
    time = waves["time"]
    vdd = float(np.median(waves["supply"]))
    if not 1.0 < vdd < 2.5:
        raise MeasurementError(f"{path}: supply of {vdd:.3g} V")
    clock_both = differential_crossings(time, waves["ckp"], waves["ckn"], "both")
    clock_rise = differential_crossings(time, waves["ckp"], waves["ckn"], "rise")
    div_edges = crossings(time, waves["div"], 0.5 * vdd, "rise")
    spans = run_spans(time, waves["run"], waves["code"], vdd)
    if sorted(code for _, _, code in spans) != list(range(16)):
        raise MeasurementError(f"{path}: the run does not hold every code once")

    results = []
    for start, stop, code in spans:
        period = input_period(clock_rise, start, stop)
        result = check_span(div_edges, start, stop, ratio(code), period)
        result.update(code=code, start=start, stop=stop, period=period)
        results.append(result)

    # the divider must stay quiet while run is low
    quiet = 0
    for (_, stop, _), (start, _, _) in zip(spans, spans[1:]):
        quiet += int(np.count_nonzero((div_edges > stop + 2 * results[0]["period"]) & (div_edges < start)))

    # strobe sampling of mod0 on the strobe's own clock, inside the spans only
    sample_both = differential_crossings(time, waves["sample_p"], waves["sample_n"], "both")
    mod_edges = crossings(time, waves["mod0"], 0.5 * vdd, "both")
    inside = np.zeros(mod_edges.size, dtype=bool)
    for start, stop, _ in spans:
        inside |= (mod_edges > start) & (mod_edges < stop)
    setup, hold = margins(mod_edges[inside], sample_both)

    # delay from the sampling clock edge to div
    delays = []
    for edge in div_edges:
        before = clock_both[clock_both < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise MeasurementError(f"{path}: no divider edge follows a clock edge")

    period = float(np.median([r["period"] for r in results]))
    starts = [(r["first"] - r["start"]) / r["period"] for r in results if r["first"] is not None]
    skews = [abs(r["skew"]) for r in results if r["code"] & 1 and r["skew"] is not None]
    power = -float(np.trapezoid(waves["idd"], time) / (time[-1] - time[0])) * vdd
    return {
        "spans": results,
        "errors": sum(r["errors"] for r in results) + quiet,
        "period": period,
        "setup": setup,
        "hold": hold,
        "delay": float(np.max(delays)),
        "start_min": float(np.min(starts)) if starts else None,
        "start_max": float(np.max(starts)) if starts else None,
        "skew": float(np.max(skews)) if skews else None,
        "power": power,
    }
