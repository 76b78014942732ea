"""Band curves, coverage and start time of the ring oscillator."""

import numpy as np

from lockhalfstep.measure import MeasurementError, band_overlap_pct, crossings, read_table, read_wrdata

CODES = 8
CURVE_COLUMNS = ["code", "vctrl", "f_mhz"]
POWER_COLUMNS = ["code", "vctrl", "p_mw", "vring"]
START_NAMES = ["en", "n0p", "n0n", "vring"]


def read_curves(path, min_points=6):
    """Band curves from a table of code, vctrl and f_mhz, one row a point.

    Returns {code: (vctrl, f_mhz)} with vctrl ascending.  Every code must be
    present with min_points points or more, and every frequency above zero,
    because the deck writes zero where a point could not be measured.
    """
    table = read_table(path, CURVE_COLUMNS)
    curves = {}
    for code in range(CODES):
        rows = table["code"] == code
        if np.count_nonzero(rows) < min_points:
            raise MeasurementError(f"{path}: code {code} has fewer than {min_points} points")
        order = np.argsort(table["vctrl"][rows])
        vctrl = table["vctrl"][rows][order]
        f_mhz = table["f_mhz"][rows][order]
        if np.any(f_mhz <= 0):
            raise MeasurementError(f"{path}: code {code} has a point with no frequency")
        curves[code] = (vctrl, f_mhz)
    extra = set(np.unique(table["code"]).astype(int)) - set(range(CODES))
    if extra:
        raise MeasurementError(f"{path}: unknown codes {sorted(extra)}")
    return curves


def band_edges(curves):
    """Lowest and highest frequency of each band, in code order."""
    fmin = np.array([curves[code][1].min() for code in range(CODES)])
    fmax = np.array([curves[code][1].max() for code in range(CODES)])
    return fmin, fmax


def coverage(curves):
    """fmin (slowest band), fmax (fastest band), least overlap and least span ratio."""
    fmin, fmax = band_edges(curves)
    for code in range(CODES):
        vctrl, f_mhz = curves[code]
        if np.any(np.diff(f_mhz) <= 0):
            raise MeasurementError(f"code {code}: frequency does not rise with vctrl")
    return {
        "fmin_mhz": float(fmin[CODES - 1]),
        "fmax_mhz": float(fmax[0]),
        "overlap_pct": band_overlap_pct(fmin, fmax),
        "span_ratio_min": float(np.min(fmax / fmin)),
    }


def searched_band(curves, target_mhz):
    """The band the search picks: the fastest whose window bottom is not above the target."""
    for code in range(CODES):
        if curves[code][1][0] <= target_mhz:
            if curves[code][1][-1] < target_mhz:
                raise MeasurementError(f"{target_mhz} MHz falls between bands at code {code}")
            return code
    raise MeasurementError(f"{target_mhz} MHz is below every band")


def gain_at(curves, target_mhz):
    """(code, vctrl, Kvco in MHz/V) where the searched band reaches the target."""
    code = searched_band(curves, target_mhz)
    vctrl, f_mhz = curves[code]
    index = int(np.searchsorted(f_mhz, target_mhz))
    index = min(max(index, 1), len(f_mhz) - 1)
    slope = (f_mhz[index] - f_mhz[index - 1]) / (vctrl[index] - vctrl[index - 1])
    where = vctrl[index - 1] + (target_mhz - f_mhz[index - 1]) / slope
    return code, float(where), float(slope)


def power_at(path, code, vctrl):
    """Ring and V-to-I power at one control voltage of one band, interpolated."""
    table = read_table(path, POWER_COLUMNS)
    rows = table["code"] == code
    if np.count_nonzero(rows) < 2:
        raise MeasurementError(f"{path}: no power points for code {code}")
    order = np.argsort(table["vctrl"][rows])
    x = table["vctrl"][rows][order]
    y = table["p_mw"][rows][order]
    if vctrl < x[0] or vctrl > x[-1]:
        raise MeasurementError(f"{path}: vctrl {vctrl} outside the points of code {code}")
    return float(np.interp(vctrl, x, y))


def start_time(waves, low=0.1, high=0.9, min_edges=4):
    """Time from en rising to the first full-swing rising edge of n0p, in s.

    The swing is taken from the last fifth of the run.  A full-swing edge
    rises through the high level after n0p has been below the low level
    since the previous one; the ring must keep making such edges to the end.
    """
    time = waves["time"]
    enable = waves["en"]
    node = waves["n0p"]
    en_edges = crossings(time, enable, 0.5 * (enable.max() + enable.min()), "rise")
    if en_edges.size != 1:
        raise MeasurementError(f"expected one en edge, found {en_edges.size}")
    tail = time >= time[0] + 0.8 * (time[-1] - time[0])
    top = np.percentile(node[tail], 98)
    bottom = np.percentile(node[tail], 2)
    swing = top - bottom
    if swing < 0.3:
        raise MeasurementError(f"ring swings only {swing:.3f} V at the end of the run")
    level_low = bottom + low * swing
    level_high = bottom + high * swing
    full = []
    armed = False
    for index in range(1, time.size):
        if time[index] < en_edges[0]:
            continue
        if node[index] <= level_low:
            armed = True
        elif armed and node[index - 1] < level_high <= node[index]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = node[index - 1], node[index]
            full.append(t0 + (level_high - v0) * (t1 - t0) / (v1 - v0))
            armed = False
    if len(full) < min_edges:
        raise MeasurementError(f"only {len(full)} full-swing edges after en")
    period = np.median(np.diff(full[-min_edges:]))
    if time[-1] - full[-1] > 2 * period:
        raise MeasurementError("the ring stopped before the end of the run")
    return float(full[0] - en_edges[0])


def read_start(path):
    return start_time(read_wrdata(path, START_NAMES))


def worst_start(paths):
    """Longest start time over several start runs, in s."""
    if not paths:
        raise MeasurementError("no start runs")
    return max(read_start(path) for path in paths)
