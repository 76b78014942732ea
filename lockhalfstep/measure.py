"""Edge, frequency and phase measurements on simulated waveforms."""

import numpy as np


class MeasurementError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


# waveform files

def read_wrdata(path, names):
    """Read an ngspice wrdata file into a dict of arrays.

    wrdata writes a time column before every vector, so a file of k vectors
    has 2k columns.  Names are given by the caller in the order written.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.size == 0:
        raise MeasurementError(f"{path} holds no samples")
    if data.shape[1] != 2 * len(names):
        raise MeasurementError(
            f"{path} has {data.shape[1]} columns, expected {2 * len(names)} for {names}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    if np.any(np.diff(waves["time"]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return waves


def read_table(path, columns):
    """Read a whitespace table written by a deck's echo lines, one row a line."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields or fields[0].startswith("#"):
                    continue
                if len(fields) != len(columns):
                    raise MeasurementError(f"{path}:{number}: expected {len(columns)} fields")
                try:
                    rows.append([float(field) for field in fields])
                except ValueError as error:
                    raise MeasurementError(f"{path}:{number}: {error}") from error
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasurementError(f"{path} holds no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(columns)}


# edges

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated.

    edge is "rise", "fall" or "both".
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two samples or more")
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"unknown edge {edge!r}")
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def differential_crossings(time, positive, negative, edge="rise"):
    """Zero crossings of positive - negative."""
    return crossings(time, np.asarray(positive) - np.asarray(negative), 0.0, edge)


def frequency(edges, start=None, stop=None):
    """Mean frequency of the edges that fall in [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 2:
        raise MeasurementError("fewer than two edges in the span")
    return (edges.size - 1) / (edges[-1] - edges[0])


def time_average(time, value, start, stop):
    """Integral of value over [start, stop] divided by the window's length.

    ngspice's time points crowd around edges, so a plain mean of the samples weighs the busy
    parts of a cycle more than the quiet ones; the trapezoid rule over the window, with both
    ends interpolated, weighs each instant alike.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal one-dimensional arrays of two or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("a time or value that is not a number")
    if np.any(np.diff(time) < 0.0):
        raise MeasurementError("time steps backwards")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is not inside the run "
                               f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    level = np.concatenate(([np.interp(start, time, value)], value[inside],
                            [np.interp(stop, time, value)]))
    return float(np.trapezoid(level, span) / (stop - start))


def count_in(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


# phase error and lock

def phase_errors(reference_edges, divider_edges):
    """Phase error at each reference edge: nearest divider edge minus the reference edge.

    Positive means the divider is late.  Reference edges with no divider
    edge within half a reference period are left out.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if reference_edges.size < 2 or divider_edges.size < 1:
        raise MeasurementError("too few edges for a phase error")
    half_period = 0.5 * np.median(np.diff(reference_edges))
    times, errors = [], []
    for edge in reference_edges:
        nearest = divider_edges[np.argmin(np.abs(divider_edges - edge))]
        if abs(nearest - edge) < half_period:
            times.append(edge)
            errors.append(nearest - edge)
    return np.array(times), np.array(errors)


def lock_decision(reference_edges, divider_edges, output_edges, target_hz,
                  span_s=0.5e-6, max_error_s=100e-12, tolerance=1e-3):
    """Lock over the last span_s of a run.

    Locked when every phase error in the span is under max_error_s, the
    span holds as many divider edges as reference edges, and the output
    frequency is within tolerance of target_hz.  Returns (locked, details).
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if reference_edges.size < 4:
        raise MeasurementError("too few reference edges for a lock decision")
    stop = reference_edges[-1]
    period = np.median(np.diff(reference_edges))
    # reference edges of the last span, with half a period of margin for rounding
    span_edges = reference_edges[reference_edges >= stop - span_s - 0.5 * period]
    start = span_edges[0]
    window = (start - 0.5 * period, stop + 0.5 * period)
    reference_count = span_edges.size
    divider_count = count_in(divider_edges, *window)
    times, errors = phase_errors(reference_edges, divider_edges)
    in_span = times >= start
    span_errors = errors[in_span]
    worst = float(np.max(np.abs(span_errors))) if span_errors.size else float("inf")
    try:
        output_hz = frequency(output_edges, start, stop)
    except MeasurementError:
        output_hz = 0.0
    frequency_error = abs(output_hz / target_hz - 1.0)
    locked = (span_errors.size == reference_count
              and worst < max_error_s
              and reference_count == divider_count
              and frequency_error <= tolerance)
    details = {
        "worst_error_s": worst,
        "reference_count": reference_count,
        "divider_count": divider_count,
        "output_hz": output_hz,
        "frequency_error": frequency_error,
    }
    return bool(locked), details


# bands

def band_overlap_pct(fmin, fmax):
    """Least overlap of adjacent bands, as a share of the narrower span, in %.

    Bands are given in code order, code 0 fastest, so band k + 1 should
    reach above the bottom of band k.  A gap gives a negative overlap.
    """
    fmin = np.asarray(fmin, dtype=float)
    fmax = np.asarray(fmax, dtype=float)
    if fmin.shape != fmax.shape or fmin.size < 2:
        raise MeasurementError("need two bands or more")
    if np.any(fmax <= fmin):
        raise MeasurementError("a band's top is not above its bottom")
    spans = fmax - fmin
    worst = None
    for code in range(fmin.size - 1):
        faster, slower = code, code + 1
        overlap = fmax[slower] - fmin[faster]
        share = 100.0 * overlap / min(spans[faster], spans[slower])
        worst = share if worst is None else min(worst, share)
    return float(worst)


# pulses

def high_intervals(time, value, level):
    """(start, stop) pairs of the spans where value is above level."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    intervals = []
    if value[0] >= level:
        rises = np.concatenate(([time[0]], rises))
    for rise in rises:
        later = falls[falls > rise]
        stop = later[0] if later.size else time[-1]
        intervals.append((rise, stop))
    return intervals


def overlap_widths(time, first, second, level):
    """Widths of the spans where both signals are above level."""
    time = np.asarray(time, dtype=float)
    both = np.minimum(np.asarray(first, dtype=float), np.asarray(second, dtype=float))
    return np.array([stop - start for start, stop in high_intervals(time, both, level)])
