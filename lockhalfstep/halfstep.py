"""Edge paths of the 1/1.5 cell: every output transition's launching tap and its clock-to-output delay."""

import numpy as np

from lockhalfstep.measure import MeasurementError, crossings, differential_crossings, read_wrdata

WAVE_NAMES = ["ckp", "ckn", "out", "rst", "n0p", "n0n"]
TAPS = ("ckp", "ckn")
DIRECTIONS = ("rise", "fall")
MIN_TRANSITIONS = 2            # in each path and output direction
SETTLE_PERIODS = 2             # input periods after rst falls
STEP_TOLERANCE = 0.1           # of an input period, for the output's rising-edge spacing


def launching_edges(out_edges, tap_edges):
    """Launching tap, its edge's time and the delay of each output edge.

    The output switch passes latch a on the clock's rising edge (ckp rises, ckn falls) and
    latch b on its falling edge (ckn rises, ckp falls). tap_edges maps "ckp" and "ckn" to
    each tap's rising crossings. An output edge is launched by the latest rising crossing of
    either tap before it, and no tap edge may launch two output edges. Returns a list of
    (tap, tap edge in s, delay in s), one an output edge.
    """
    events = sorted((float(t), tap) for tap in TAPS for t in tap_edges[tap])
    if not events:
        raise MeasurementError("the taps have no rising crossing")
    times = np.array([t for t, _ in events])
    result, used = [], set()
    for edge in np.asarray(out_edges, dtype=float):
        index = int(np.searchsorted(times, edge, side="right")) - 1
        if index < 0:
            raise MeasurementError(f"output edge at {edge:.4g} s comes before any tap edge")
        if index in used:
            raise MeasurementError(f"the tap edge at {times[index]:.4g} s launches two output edges")
        used.add(index)
        result.append((events[index][1], float(times[index]), float(edge - times[index])))
    return result


def launches(out_edges, tap_edges):
    """Launching tap and delay of each output edge (launching_edges without the edge's time)."""
    return [(tap, delay) for tap, _, delay in launching_edges(out_edges, tap_edges)]


def paths(out_edges, tap_edges):
    """Delays grouped by output direction and launching tap.

    out_edges maps "rise" and "fall" to the output's crossings.
    """
    groups = {(direction, tap): [] for direction in DIRECTIONS for tap in TAPS}
    for direction in DIRECTIONS:
        for tap, delay in launches(out_edges[direction], tap_edges):
            groups[direction, tap].append(delay)
    for key, delays in groups.items():
        if len(delays) < MIN_TRANSITIONS:
            raise MeasurementError(f"{len(delays)} {key[0]} output edges launched by {key[1]}, "
                                   f"{MIN_TRANSITIONS} or more are needed (does the cell swallow?)")
    return {key: np.array(delays) for key, delays in groups.items()}


def node_paths(out_edges, tap_edges, node_edges, period):
    """Delays from the ring node crossing behind each output edge's launching tap edge.

    Each output edge keeps the tap edge that launched it; its ring node crossing is the latest
    crossing of that tap's polarity at or before the tap edge, less than one period before it.
    Going through the tap keeps the assignment right when the node-to-output delay passes
    half a period.
    """
    groups = {(direction, tap): [] for direction in DIRECTIONS for tap in TAPS}
    for direction in DIRECTIONS:
        for tap, edge, delay in launching_edges(out_edges[direction], tap_edges):
            nodes = np.asarray(node_edges[tap], dtype=float)
            before = nodes[nodes <= edge]
            if before.size == 0 or edge - before[-1] > period:
                raise MeasurementError(f"no {tap} ring node crossing within a period before "
                                       f"its tap edge at {edge:.4g} s")
            groups[direction, tap].append(delay + edge - before[-1])
    return {key: np.array(delays) for key, delays in groups.items()}


def skew(groups):
    """Skew of each output direction, the ckn path's mean delay minus the ckp path's.

    Rising outputs are compared with rising outputs and falling with falling, so the output
    stage's own rise and fall difference stays out of the skew.

    Returns the two signed skews and the larger magnitude.
    """
    by_direction = {direction: float(np.mean(groups[direction, "ckn"]) - np.mean(groups[direction, "ckp"]))
                    for direction in DIRECTIONS}
    return by_direction, max(abs(value) for value in by_direction.values())


def swallows(rising_edges, period):
    """Number of 1.5-period steps between the output's rising edges; every other step is one period."""
    steps = np.diff(np.asarray(rising_edges, dtype=float)) / period
    if steps.size == 0:
        raise MeasurementError("fewer than two rising output edges")
    whole = np.abs(steps - 1.0) <= STEP_TOLERANCE
    swallowed = np.abs(steps - 1.5) <= STEP_TOLERANCE
    if not np.all(whole | swallowed):
        raise MeasurementError(f"output steps of {np.round(steps, 2).tolist()} input periods, "
                               "not 1 or 1.5")
    return int(np.count_nonzero(swallowed))


def analyse(path, vdd):
    waves = read_wrdata(path, WAVE_NAMES)
    time = waves["time"]
    level = 0.5 * vdd

    # The first output edge after rst comes from latch b settling out of reset, not from the
    # switch, so the first two input periods after the release are left out.
    releases = crossings(time, waves["rst"], level, "fall")
    if releases.size != 1 or crossings(time, waves["rst"], level, "rise").size:
        raise MeasurementError(f"rst falls {releases.size} times, and must fall once and not rise")
    tap_edges = {tap: crossings(time, waves[tap], level, "rise") for tap in TAPS}
    if tap_edges["ckp"].size < 3:
        raise MeasurementError("fewer than three input periods")
    period = float(np.median(np.diff(tap_edges["ckp"])))
    start = releases[0] + SETTLE_PERIODS * period
    out_edges = {direction: crossings(time, waves["out"], level, direction) for direction in DIRECTIONS}
    out_edges = {direction: edges[edges > start] for direction, edges in out_edges.items()}
    groups = paths(out_edges, tap_edges)
    by_direction, worst = skew(groups)

    # the same edges from the ring nodes' crossings, with the phase buffers' mismatch
    node_edges = {"ckp": differential_crossings(time, waves["n0p"], waves["n0n"], "rise"),
                  "ckn": differential_crossings(time, waves["n0p"], waves["n0n"], "fall")}
    node_groups = node_paths(out_edges, tap_edges, node_edges, period)
    node_by_direction, node_worst = skew(node_groups)

    return {
        "skew_ps": worst * 1e12,
        "skew_rise_ps": by_direction["rise"] * 1e12,
        "skew_fall_ps": by_direction["fall"] * 1e12,
        **{f"delay_{direction}_{tap}_ps": float(np.mean(groups[direction, tap])) * 1e12
           for direction, tap in groups},
        "spread_ps": max(float(np.ptp(delays)) for delays in groups.values()) * 1e12,
        "node_skew_ps": node_worst * 1e12,
        "transitions": sum(delays.size for delays in groups.values()),
        "swallows": swallows(out_edges["rise"], period),
        "input_mhz": 1e-6 / period,
    }
