"""Spacing of the eight buffered ring phases."""

import numpy as np

from lockhalfstep.measure import MeasurementError, crossings, read_table, read_wrdata

PHASES = 8
NAMES = [f"ph{k}" for k in range(PHASES)]


def phase_edges(waves, start):
    """Rising mid-swing crossings of each phase after start, with the swing checked."""
    top = max(waves[name].max() for name in NAMES)
    edges = []
    for name in NAMES:
        value = waves[name]
        late = waves["time"] >= start
        if value[late].max() < 0.9 * top or value[late].min() > 0.1 * top:
            raise MeasurementError(f"{name} does not swing rail to rail")
        found = crossings(waves["time"], value, 0.5 * top, "rise")
        edges.append(found[found >= start])
    return edges


def spacing(edges, min_cycles=4):
    """Mean interval errors of the eight phases and the mean period, in s.

    Each cycle runs from one ph0 edge to the next and must hold exactly one
    edge of every other phase, in order.  Error k is the time from phase k
    to phase k + 1 (phase 0 of the next cycle after phase 7) less T/8,
    averaged over the cycles.
    """
    first = edges[0]
    if first.size < min_cycles + 1:
        raise MeasurementError(f"only {max(first.size - 1, 0)} cycles of ph0")
    errors, periods = [], []
    for start, stop in zip(first[:-1], first[1:]):
        times = [start]
        for k in range(1, PHASES):
            inside = edges[k][(edges[k] > start) & (edges[k] < stop)]
            if inside.size != 1:
                raise MeasurementError(f"ph{k} has {inside.size} edges in one ph0 cycle")
            times.append(inside[0])
        times.append(stop)
        intervals = np.diff(times)
        if np.any(intervals <= 0):
            raise MeasurementError("phases out of order")
        period = stop - start
        errors.append(intervals - period / PHASES)
        periods.append(period)
    return np.mean(errors, axis=0), float(np.mean(periods))


def spacing_error_pct(path, start):
    """Largest interval error as a share of the period, in %, and the frequency in Hz."""
    waves = read_wrdata(path, NAMES)
    errors, period = spacing(phase_edges(waves, start))
    return float(100.0 * np.max(np.abs(errors)) / period), 1.0 / period


def window_start(path):
    """Start of the measured window, in s, from the one number that the deck wrote."""
    start = read_table(path, ["start_s"])["start_s"]
    if start.size != 1:
        raise MeasurementError(f"{path} holds {start.size} window starts, not one")
    if start[0] <= 0:
        raise MeasurementError(f"{path}: the window starts at {start[0]} s")
    return float(start[0])


def check_frequency(frequency, target, tolerance):
    """The ring must have run within tolerance (a share) of the target."""
    if not abs(frequency / target - 1.0) <= tolerance:
        raise MeasurementError(f"ran at {frequency / 1e6:.2f} MHz, more than "
                               f"{100 * tolerance:g} % off {target / 1e6:g} MHz")
