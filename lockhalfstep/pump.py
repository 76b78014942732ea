"""Static phase error, pump currents and up/down overlap from the pump bench."""

import os

import numpy as np

from lockhalfstep.measure import MeasurementError, overlap_widths, read_table, read_wrdata

# clock schedule of benches/pump.sp: reference edges at 5, 25 and 45 ns meet the
# divider's, then up runs alone from 65 to 80 ns and down alone from 90 to 105 ns
PERIOD_S = 20e-9
ZERO_EDGES_S = (25e-9, 45e-9)
WINDOW_BEFORE_S = 5e-9
UP_SPAN_S = (72e-9, 79.5e-9)
DOWN_SPAN_S = (97e-9, 104.5e-9)

WAVE_NAMES = ["i_hold", "up", "dn", "i_vdd"]


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two samples or more")
    return time, value


def integral(time, value, start, stop):
    """Integral of a sampled value from start to stop, with interpolated ends."""
    time, value = _check(time, value)
    if stop <= start:
        raise MeasurementError(f"empty span {start:.3g} to {stop:.3g} s")
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise MeasurementError(f"span {start:.3g} to {stop:.3g} s is outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(v, t))


def cycle_charges(time, current, edges=ZERO_EDGES_S, before=WINDOW_BEFORE_S, period=PERIOD_S):
    """Charge over each reference cycle, from before its edge to a period later."""
    return np.array([integral(time, current, edge - before, edge - before + period) for edge in edges])


def mean_current(time, current, span):
    return integral(time, current, *span) / (span[1] - span[0])


def point_figures(time, current):
    """Pump currents and static phase error at one control voltage.

    The net charge a cycle at zero offset is cancelled in a loop by extra down
    time when it is positive and extra up time when it is negative, so the
    static phase error is that charge over the pump current that cancels it.
    Positive means the loop settles with the divider leading.
    """
    zero = float(np.mean(cycle_charges(time, current)))
    i_up = mean_current(time, current, UP_SPAN_S)
    i_down = -mean_current(time, current, DOWN_SPAN_S)
    if i_up <= 0 or i_down <= 0:
        raise MeasurementError(f"pump currents up {i_up:.3g} A and down {i_down:.3g} A are not positive")
    error = zero / i_down if zero > 0 else zero / i_up
    return {"charge_c": zero, "i_up_a": i_up, "i_down_a": i_down, "error_s": error}


def _zero_span():
    return ZERO_EDGES_S[0] - WINDOW_BEFORE_S, ZERO_EDGES_S[-1] - WINDOW_BEFORE_S + PERIOD_S


def overlap_s(time, up, down, vdd):
    """Median width of the up/down overlap pulses in the zero-offset cycles."""
    start, stop = _zero_span()
    time = np.asarray(time, dtype=float)
    keep = (time >= start) & (time <= stop)
    widths = overlap_widths(time[keep], np.asarray(up)[keep], np.asarray(down)[keep], 0.5 * vdd)
    if widths.size != len(ZERO_EDGES_S):
        raise MeasurementError(f"{widths.size} up/down overlaps in {len(ZERO_EDGES_S)} zero-offset cycles")
    return float(np.median(widths))


def supply_power_w(time, supply_current, vdd):
    """Mean power from a supply in the zero-offset cycles (ngspice: current out is negative)."""
    start, stop = _zero_span()
    return -vdd * integral(time, supply_current, start, stop) / (stop - start)


def analyse(folder):
    """Every window point of a pump bench run, a dict each."""
    points = read_table(os.path.join(folder, "pump_points.txt"), ["point", "frac", "vdd"])
    results = []
    for point, frac, vdd in zip(points["point"], points["frac"], points["vdd"]):
        waves = read_wrdata(os.path.join(folder, f"pump_wave_{int(point)}"), WAVE_NAMES)
        figures = point_figures(waves["time"], waves["i_hold"])
        figures["vctrl_v"] = float(frac * vdd)
        figures["overlap_s"] = overlap_s(waves["time"], waves["up"], waves["dn"], vdd)
        figures["power_w"] = supply_power_w(waves["time"], waves["i_vdd"], vdd)
        results.append(figures)
    return results


def summary(results):
    """The bench's figures over the window: worst error, overlap and mismatch, middle current and power."""
    if not results:
        raise MeasurementError("no window points")
    mismatch = [abs(r["i_up_a"] - r["i_down_a"]) / (0.5 * (r["i_up_a"] + r["i_down_a"])) for r in results]
    middle = results[len(results) // 2]
    return {
        "static_phase_error_ps": max(abs(r["error_s"]) for r in results) * 1e12,
        "overlap_ps": max(r["overlap_s"] for r in results) * 1e12,
        "mismatch_pct": 100.0 * max(mismatch),
        "icp_ua": 0.5 * (middle["i_up_a"] + middle["i_down_a"]) * 1e6,
        "power_uw": middle["power_w"] * 1e6,
    }
