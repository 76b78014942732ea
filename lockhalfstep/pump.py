"""Static phase error, pump currents and up/down overlap from the pump bench."""

import os
from dataclasses import dataclass

import numpy as np

from lockhalfstep.measure import (MeasurementError, crossings, overlap_widths, read_table,
                                  read_wrdata)


@dataclass(frozen=True)
class Schedule:
    """Clock schedule of a pump deck, in seconds from its start time."""
    zero_edges: tuple      # reference edges that meet the divider's and are measured
    window: tuple          # charge window around each of them
    up_span: tuple         # steady part of up alone
    down_span: tuple       # steady part of down alone


# The model bench's pump deck holds vctrl and drives both inputs from equal ramps: edges meet
# at 5, 25 and 45 ns, then up runs alone from 65 to 80 ns and down alone from 90 to 105 ns.
PERIOD_S = 20e-9
ZERO_EDGES_S = (25e-9, 45e-9)
WINDOW_BEFORE_S = 5e-9
UP_SPAN_S = (72e-9, 79.5e-9)
DOWN_SPAN_S = (97e-9, 104.5e-9)
HELD = Schedule(ZERO_EDGES_S, (-WINDOW_BEFORE_S, PERIOD_S - WINDOW_BEFORE_S), UP_SPAN_S, DOWN_SPAN_S)
WAVE_NAMES = ["i_hold", "up", "dn", "i_vdd"]

# benches/pump.sp drives the loop's edges into the real filter. From the reference's first edge
# (tref) the edges meet at 0 and 20 ns, then up runs alone from 25 to 40 ns and down alone for
# 15 ns from the divider's fourth edge, 8 half periods of 775 MHz after its third. The first
# meeting is left out.
FOURTH_EDGE_S = 40e-9 + 8 * 0.5 / 775e6
BENCH = Schedule((20e-9,), (-5e-9, 4.5e-9), (32e-9, 39.5e-9),
                 (FOURTH_EDGE_S + 7e-9, FOURTH_EDGE_S + 14.5e-9))
BENCH_WAVE_NAMES = ["i_out", "up", "dn", "i_vdd", "ref", "div"]
MAX_OFFSET_S = 50e-12          # the deck places the reference this close to the divider or better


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


def cycle_charges(time, current, edges, window):
    """Charge over a window around each edge."""
    return np.array([integral(time, current, edge + window[0], edge + window[1]) for edge in edges])


def mean_current(time, current, span):
    return integral(time, current, *span) / (span[1] - span[0])


def edge_offsets(time, reference, divider, edges, vdd):
    """Divider minus reference at the PFD's inputs, at mid-supply, for the pair at each edge."""
    ref_edges = crossings(time, reference, 0.5 * vdd, "rise")
    div_edges = crossings(time, divider, 0.5 * vdd, "rise")
    offsets = []
    for edge in edges:
        near_ref = ref_edges[np.abs(ref_edges - edge) < 1e-9]
        near_div = div_edges[np.abs(div_edges - edge) < 1e-9]
        if near_ref.size != 1 or near_div.size != 1:
            raise MeasurementError(f"{near_ref.size} reference and {near_div.size} divider edges "
                                   f"within 1 ns of {edge * 1e9:.2f} ns, one of each expected")
        offset = float(near_div[0] - near_ref[0])
        if abs(offset) > MAX_OFFSET_S:
            raise MeasurementError(f"the divider meets the reference {offset * 1e12:+.1f} ps away "
                                   f"at {edge * 1e9:.2f} ns")
        offsets.append(offset)
    return np.array(offsets)


def point_figures(time, current, offsets=None, start=0.0, schedule=HELD):
    """Pump currents and static phase error at one control voltage.

    The net charge of a cycle, less what the cycle's offset at the PFD's inputs adds,
    is cancelled in a loop by extra down time when it is positive and extra up time
    when it is negative, so the static phase error is that charge over the pump
    current that cancels it. Positive means the loop settles with the divider leading.
    Without offsets the inputs are taken to meet exactly.
    """
    i_up = mean_current(time, current, [start + t for t in schedule.up_span])
    i_down = -mean_current(time, current, [start + t for t in schedule.down_span])
    if i_up <= 0 or i_down <= 0:
        raise MeasurementError(f"pump currents up {i_up:.3g} A and down {i_down:.3g} A are not positive")
    edges = [start + t for t in schedule.zero_edges]
    offsets = np.zeros(len(edges)) if offsets is None else np.asarray(offsets, dtype=float)
    if offsets.size != len(edges):
        raise MeasurementError(f"{offsets.size} offsets for {len(edges)} cycles")
    # a late divider (positive offset) lengthens up
    charges = cycle_charges(time, current, edges, schedule.window) - 0.5 * (i_up + i_down) * offsets
    zero = float(np.mean(charges))
    error = zero / i_down if zero > 0 else zero / i_up
    return {"charge_c": zero, "i_up_a": i_up, "i_down_a": i_down, "error_s": error,
            "offset_s": float(np.mean(offsets))}


def _zero_span(start, schedule):
    return (start + schedule.zero_edges[0] + schedule.window[0],
            start + schedule.zero_edges[-1] + schedule.window[1])


def overlap_s(time, up, down, vdd, start=0.0, schedule=HELD):
    """Median width of the up/down overlap pulses in the zero-offset cycles."""
    begin, stop = _zero_span(start, schedule)
    time = np.asarray(time, dtype=float)
    keep = (time >= begin) & (time <= stop)
    widths = overlap_widths(time[keep], np.asarray(up)[keep], np.asarray(down)[keep], 0.5 * vdd)
    if widths.size != len(schedule.zero_edges):
        raise MeasurementError(f"{widths.size} up/down overlaps in {len(schedule.zero_edges)} "
                               f"zero-offset cycles")
    return float(np.median(widths))


def supply_power_w(time, supply_current, vdd, start=0.0, schedule=HELD):
    """Mean power from a supply in the zero-offset cycles (ngspice: current out is negative)."""
    begin, stop = _zero_span(start, schedule)
    return -vdd * integral(time, supply_current, begin, stop) / (stop - begin)


def analyse(folder):
    """Every window point of a pump bench run, a dict each."""
    points = read_table(os.path.join(folder, "pump_points.txt"), ["point", "frac", "vdd", "tref"])
    results = []
    for point, frac, vdd, start in zip(points["point"], points["frac"], points["vdd"], points["tref"]):
        waves = read_wrdata(os.path.join(folder, f"pump_wave_{int(point)}"), BENCH_WAVE_NAMES)
        time = waves["time"]
        edges = [start + t for t in BENCH.zero_edges]
        offsets = edge_offsets(time, waves["ref"], waves["div"], edges, vdd)
        figures = point_figures(time, waves["i_out"], offsets, start, BENCH)
        figures["vctrl_v"] = float(frac * vdd)
        figures["overlap_s"] = overlap_s(time, waves["up"], waves["dn"], vdd, start, BENCH)
        figures["power_w"] = supply_power_w(time, waves["i_vdd"], vdd, start, BENCH)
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
