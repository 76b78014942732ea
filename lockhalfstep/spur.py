"""The divider's period alternation at N = 15.5 and the 25 MHz spur it makes in the loop model."""

import csv

import numpy as np

from lockhalfstep import divider
from lockhalfstep.measure import MeasurementError, crossings, read_wrdata
from model import loop

WAVE_NAMES = ["ckp", "div", "rst"]
RATIO = 15.5
MIN_PERIODS = 4
# model bench figures that the spur relation needs
LOOP_FIGURES = ("kvco_mhz_per_v", "icp_ua", "r_kohm", "c1_pf", "c2_pf", "lock_voltage_v")


def alternation(path, vdd):
    """Mean output period ending on a rising input edge minus the mean ending on a falling one.

    Periods are counted from the first output edge after rst falls, and each must be
    N = 15.5 input periods within the divider bench's tolerance.
    """
    waves = read_wrdata(path, WAVE_NAMES)
    time = waves["time"]
    level = 0.5 * vdd
    releases = crossings(time, waves["rst"], level, "fall")
    if releases.size != 1 or crossings(time, waves["rst"], level, "rise").size:
        raise MeasurementError(f"rst falls {releases.size} times, and must fall once and not rise")
    edges = crossings(time, waves["div"], level, "rise")
    edges = edges[edges > releases[0]]
    if edges.size < MIN_PERIODS + 1:
        raise MeasurementError(f"{edges.size} output edges after the release, "
                               f"{MIN_PERIODS + 1} or more are needed")
    rising = crossings(time, waves["ckp"], level, "rise")
    falling = crossings(time, waves["ckp"], level, "fall")
    if rising.size < 3:
        raise MeasurementError("fewer than three input periods")
    period = float(np.median(np.diff(rising)))
    lengths = np.diff(edges) / period
    if np.any(np.abs(lengths - RATIO) > divider.TOLERANCE):
        raise MeasurementError(f"output periods of {np.round(lengths, 2).tolist()} input periods, not {RATIO}")
    value = divider.alternation(edges, [divider.HALF_STEP] * edges.size, rising, falling)
    if value is None:
        raise MeasurementError("no output period of each kind")
    return {"alternation_ps": value * 1e12, "periods": int(lengths.size),
            "mean_ratio": float(np.mean(lengths)), "input_mhz": 1e-6 / period}


def loop_parameters(figures, vdd):
    """The model's parameters for the spur relation, from a model bench run's printed figures."""
    missing = [name for name in LOOP_FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"the model bench run does not print {', '.join(missing)}")
    kvco = figures["kvco_mhz_per_v"] * 1e6
    lock = figures["lock_voltage_v"]
    target = RATIO * loop.REFERENCE_HZ
    # only the slope at the lock point enters the spur, so two points carry the band curve
    return loop.Parameters(
        r_ohm=figures["r_kohm"] * 1e3, c1_f=figures["c1_pf"] * 1e-12, c2_f=figures["c2_pf"] * 1e-12,
        i_up_a=figures["icp_ua"] * 1e-6, i_down_a=figures["icp_ua"] * 1e-6, on_time_s=0.0,
        curve_v=[lock - 0.05, lock + 0.05], curve_hz=[target - 0.05 * kvco, target + 0.05 * kvco],
        kvco_hz_per_v=kvco, vdd=vdd, ratio=RATIO)


def spur_dbc(params, alternation_ps):
    return loop.half_reference_spur_dbc(params, alternation_ps * 1e-12)[0]


def check_model_spur(params, figures, tolerance_db=0.05):
    """The relation on the model bench's own alternation must give its own spur figure back."""
    for name in ("divider_alternation_ps", "spur_25mhz_dbc"):
        if name not in figures:
            raise MeasurementError(f"the model bench run does not print {name}")
    again = spur_dbc(params, figures["divider_alternation_ps"])
    if abs(again - figures["spur_25mhz_dbc"]) > tolerance_db:
        raise MeasurementError(f"the relation gives {again:.2f} dBc from the model bench's alternation, "
                               f"which printed {figures['spur_25mhz_dbc']:.2f}")
    return again


def read_samples(values_csv, row="alternation"):
    """(where, value, netlist) of every sample of a row in signoff's spec/values.csv."""
    samples = []
    try:
        with open(values_csv, newline="") as handle:
            for record in csv.DictReader(handle):
                if record.get("row") != row:
                    continue
                try:
                    value = float(record["value"])
                except (KeyError, TypeError, ValueError) as error:
                    raise MeasurementError(f"{values_csv}: unreadable value in {record}") from error
                if not np.isfinite(value):
                    raise MeasurementError(f"{values_csv}: {record['where']} is not finite")
                samples.append((record["where"], value, record.get("netlist", "")))
    except OSError as error:
        raise MeasurementError(f"cannot read {values_csv}: {error}") from error
    if not samples:
        raise MeasurementError(f"{values_csv} holds no value of row {row}")
    return samples
