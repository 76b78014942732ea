"""Sampled loop model with parameters measured at one corner, and its continuous-time figures."""

import bisect
from dataclasses import dataclass, field

import control
import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm
from scipy.optimize import brentq

from . import rules

REFERENCE_HZ = 50e6


class ModelError(ValueError):
    """Parameters or a run that the model cannot use."""


@dataclass
class Parameters:
    r_ohm: float
    c1_f: float
    c2_f: float
    i_up_a: float
    i_down_a: float
    on_time_s: float                 # up and down both on at lock, the PFD's reset loop
    curve_v: np.ndarray              # searched band, settled (late) frame
    curve_hz: np.ndarray
    kvco_hz_per_v: float             # measured at the lock point
    vdd: float
    ratio: float = 15.5
    reference_hz: float = REFERENCE_HZ
    drift: np.ndarray = field(default_factory=lambda: np.zeros((1, 2)))  # (s after en, share)

    def __post_init__(self):
        self.curve_v = np.asarray(self.curve_v, dtype=float)
        self.curve_hz = np.asarray(self.curve_hz, dtype=float)
        self.drift = np.asarray(self.drift, dtype=float).reshape(-1, 2)
        checks = {"R": self.r_ohm, "C1": self.c1_f, "C2": self.c2_f, "up current": self.i_up_a,
                  "down current": self.i_down_a, "Kvco": self.kvco_hz_per_v, "vdd": self.vdd}
        for name, value in checks.items():
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be positive, not {value}")
        if self.curve_v.size < 2 or self.curve_v.shape != self.curve_hz.shape:
            raise ModelError("the band curve needs two points or more")
        if np.any(np.diff(self.curve_v) <= 0) or np.any(np.diff(self.curve_hz) <= 0):
            raise ModelError("the band curve must rise with the control voltage")

    @property
    def icp_a(self):
        return 0.5 * (self.i_up_a + self.i_down_a)

    @property
    def target_hz(self):
        return self.ratio * self.reference_hz


# ring

class Ring:
    """Band curve as a monotone interpolation, straight beyond its end points."""

    def __init__(self, params):
        self.v = params.curve_v
        self.hz = params.curve_hz
        self.curve = PchipInterpolator(self.v, self.hz)
        self.slope = self.curve.derivative()
        self.drift = params.drift

    def frequency(self, vctrl, since_en=None):
        vctrl = np.asarray(vctrl, dtype=float)
        inside = np.clip(vctrl, self.v[0], self.v[-1])
        hz = self.curve(inside)
        hz = hz + np.where(vctrl < self.v[0], (vctrl - self.v[0]) * self.slope(self.v[0]), 0.0)
        hz = hz + np.where(vctrl > self.v[-1], (vctrl - self.v[-1]) * self.slope(self.v[-1]), 0.0)
        if since_en is not None:
            hz = hz * (1 + self.drift_at(since_en))
        return np.maximum(hz, 1e6)

    def table(self, points=4001, reach_v=0.6):
        """Dense table of the curve for fast scalar look-ups in the sampled loop."""
        grid = np.linspace(self.v[0] - reach_v, self.v[-1] + reach_v, points)
        return Table(grid, self.frequency(grid), self.drift)

    def drift_at(self, since_en):
        """Share by which the ring runs off its settled frequency, since_en after en."""
        times, shares = self.drift[:, 0], self.drift[:, 1]
        return float(np.interp(since_en, times, shares, left=shares[0], right=shares[-1]))

    def voltage_for(self, target_hz):
        """Control voltage that gives target_hz on the curve, or None outside it."""
        if not self.hz[0] <= target_hz <= self.hz[-1]:
            return None
        return float(brentq(lambda v: float(self.curve(v)) - target_hz, self.v[0], self.v[-1]))


class Table:
    def __init__(self, grid, hz, drift):
        self.start = float(grid[0])
        self.pitch = float(grid[1] - grid[0])
        self.hz = [float(h) for h in hz]
        self.last = len(self.hz) - 2
        self.drift_t = [float(t) for t in drift[:, 0]]
        self.drift_share = [float(d) for d in drift[:, 1]]

    def frequency(self, vctrl, since_en=None):
        position = (vctrl - self.start) / self.pitch
        index = min(max(int(position), 0), self.last)
        share = position - index
        hz = self.hz[index] + share * (self.hz[index + 1] - self.hz[index])
        if since_en is not None:
            hz *= 1 + self.drift(since_en)
        return hz

    def drift(self, since_en):
        times, shares = self.drift_t, self.drift_share
        if since_en <= times[0]:
            return shares[0]
        if since_en >= times[-1]:
            return shares[-1]
        index = bisect.bisect_right(times, since_en) - 1
        share = (since_en - times[index]) / (times[index + 1] - times[index])
        return shares[index] + share * (shares[index + 1] - shares[index])


# filter

class Filter:
    """R in series with C1, C2 across both: states v1 (C1) and v2 (vctrl).

    The state matrix has the eigenvalues 0 and -rate, so exp(A t) is P0 + exp(-rate t) P1
    and each interval of constant current is advanced in closed form.
    """

    def __init__(self, params):
        r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
        self.a = np.array([[-1 / (r * c1), 1 / (r * c1)],
                           [1 / (r * c2), -1 / (r * c2)]])
        self.b = np.array([0.0, 1 / c2])
        self.rate = 1 / (r * c1) + 1 / (r * c2)
        self.c1, self.c2 = c1, c2

    def step(self, state, current, dt):
        v1, v2 = state
        total = self.c1 + self.c2
        mean = (self.c1 * v1 + self.c2 * v2) / total + current * dt / total
        decay = np.exp(-self.rate * dt)
        # difference v2 - v1 relaxes towards current / (c2 rate) through R
        drive = current / (self.c2 * self.rate)
        difference = drive + (v2 - v1 - drive) * decay
        return (mean - self.c2 * difference / total, mean + self.c1 * difference / total)

    def exact(self, state, current, dt):
        """The same step by the matrix exponential, kept as the reference for tests."""
        block = np.zeros((3, 3))
        block[:2, :2] = self.a
        block[:2, 2] = self.b * current
        return tuple((expm(block * dt) @ np.array([state[0], state[1], 1.0]))[:2])


def impedance(params, frequency_hz):
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    series = params.r_ohm + 1 / (s * params.c1_f)
    return 1 / (1 / series + s * params.c2_f)


# continuous-time loop

def open_loop(params):
    """Loop gain from reference phase to divider phase, in control's transfer-function form."""
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    total = c1 + c2
    series = c1 * c2 / total
    gain = params.icp_a * params.kvco_hz_per_v / params.ratio
    numerator = [gain * r * c1, gain]
    denominator = [total * r * series, total, 0, 0]
    return control.tf(numerator, denominator)


def closed_loop(params):
    return control.feedback(open_loop(params), 1)


def response_db(params, frequency_hz):
    _, magnitude, _ = closed_loop_response(params, frequency_hz)
    return 20 * np.log10(magnitude)


def closed_loop_response(params, frequency_hz):
    omega = 2 * np.pi * np.asarray(frequency_hz, dtype=float)
    response = np.asarray(closed_loop(params)(1j * omega)).reshape(-1)
    return omega, np.abs(response), np.angle(response)


def bandwidth_hz(params):
    system = closed_loop(params)
    band = control.bandwidth(system)
    if not np.isfinite(band):
        raise ModelError("the closed loop has no -3 dB point")
    return float(band) / (2 * np.pi)


def peaking_db(params):
    frequencies = np.logspace(3, 9, 3000)
    peak = float(np.max(response_db(params, frequencies)))
    return max(peak, 0.0)


def margins(params):
    gain_margin, phase_margin, _, crossover = control.margin(open_loop(params))
    return float(phase_margin), float(crossover) / (2 * np.pi)


# spurs

def fm_spur_dbc(kvco_hz_per_v, ripple_v, offset_hz):
    """First sideband of a ring modulated by a sine of ripple_v on its control, narrowband FM."""
    if ripple_v <= 0:
        raise ModelError("no ripple to make a spur")
    return 20 * np.log10(kvco_hz_per_v * ripple_v / (2 * offset_hz))


def reference_spur_dbc(params, cycle_time_s, cycle_current_a):
    """50 MHz spur from one cycle of pump current at lock.

    The measured cycle carries a net charge that the loop cancels with extra up or
    down time at the reference edge, so that charge is taken back as a pulse at t = 0.
    """
    t = np.asarray(cycle_time_s, dtype=float)
    i = np.asarray(cycle_current_a, dtype=float)
    if t.size < 10 or t.shape != i.shape:
        raise ModelError("the pump cycle needs ten samples or more")
    period = 1 / params.reference_hz
    if not 0.95 * period <= t[-1] - t[0] <= 1.05 * period:
        raise ModelError(f"the pump cycle spans {(t[-1] - t[0]) * 1e9:.2f} ns, not one period")
    omega = 2 * np.pi * params.reference_hz
    net = np.trapezoid(i, t)
    component = (np.trapezoid(i * np.exp(-1j * omega * t), t) - net) / period
    ripple = 2 * abs(component) * abs(impedance(params, params.reference_hz))
    return fm_spur_dbc(params.kvco_hz_per_v, ripple, params.reference_hz), ripple


def half_reference_spur_dbc(params, alternation_s):
    """25 MHz spur from divider periods that alternate by alternation_s.

    The divider edges then sit alternately early and late by a quarter of the
    alternation, so the pump's charge alternates by Icp times that each cycle.
    """
    half = 0.5 * params.reference_hz
    swing = abs(alternation_s) / 4
    current = 2 * params.icp_a * swing * params.reference_hz
    ripple = current * abs(impedance(params, half))
    if ripple == 0:
        return -300.0, 0.0
    return fm_spur_dbc(params.kvco_hz_per_v, ripple, half), ripple


# sampled loop

@dataclass
class Run:
    reference_s: np.ndarray
    divider_s: np.ndarray
    vctrl_s: np.ndarray            # time of each vctrl sample (at every reference edge)
    vctrl_v: np.ndarray

    def errors(self):
        """Phase error at each reference edge (divider minus reference), as lockhalfstep.measure pairs them."""
        from lockhalfstep.measure import phase_errors
        return phase_errors(self.reference_s, self.divider_s)


def simulate(params, stop_s, vctrl_v, first_divider_s, first_reference_s=0.0, since_en_s=None,
             pump_on=True, max_step_s=1e-9):
    """Event-driven run of the loop from a state given by vctrl and the first divider edge.

    The ring's phase is set so that, at its starting frequency, the first divider edge
    falls at first_divider_s. since_en_s is the ring's age at time 0, for its drift.
    """
    if first_divider_s <= 0:
        raise ModelError("the first divider edge must come after time 0")
    table = Ring(params).table()
    lpf = Filter(params)
    period = 1 / params.reference_hz
    ratio = params.ratio
    i_up = params.i_up_a if pump_on else 0.0
    i_down = params.i_down_a if pump_on else 0.0
    state = (float(vctrl_v), float(vctrl_v))

    def frequency(v, t):
        return table.frequency(v, None if since_en_s is None else since_en_s + t)

    t = 0.0
    phase = ratio - frequency(state[1], 0.0) * first_divider_s
    next_reference = first_reference_s
    up = down = False
    reset_at = None
    references, dividers, samples_t, samples_v = [], [], [], []

    while t < stop_s:
        current = (i_up if up else 0.0) - (i_down if down else 0.0)
        until = min(next_reference, t + max_step_s, stop_s)
        if reset_at is not None:
            until = min(until, reset_at)
        dt = max(until - t, 0.0)

        # ring phase over the interval, Simpson on the control voltage
        middle = lpf.step(state, current, 0.5 * dt)
        end = lpf.step(state, current, dt)
        advance = dt * (frequency(state[1], t) + 4 * frequency(middle[1], t + 0.5 * dt)
                        + frequency(end[1], t + dt)) / 6

        if advance > 0 and phase + advance >= ratio:
            # divider edge inside the interval
            dt *= (ratio - phase) / advance
            state = lpf.step(state, current, dt)
            t += dt
            phase = 0.0
            dividers.append(t)
            down = pump_on
            if up and down and reset_at is None:
                reset_at = t + params.on_time_s
            continue

        state = end
        phase += advance
        t += dt

        if reset_at is not None and t >= reset_at - 1e-18:
            up = down = False
            reset_at = None
        if t >= next_reference - 1e-18:
            references.append(next_reference)
            samples_t.append(t)
            samples_v.append(state[1])
            next_reference += period
            up = pump_on
            if up and down and reset_at is None:
                reset_at = t + params.on_time_s

    return Run(np.array(references), np.array(dividers), np.array(samples_t), np.array(samples_v))


def lock_voltage(params):
    v = Ring(params).voltage_for(params.target_hz)
    if v is None:
        raise ModelError(f"the band does not reach {params.target_hz / 1e6:.1f} MHz")
    return v


def static_offset_s(params):
    """Phase error at which extra pump time cancels the mismatch charge of the on-time."""
    mismatch = (params.i_up_a - params.i_down_a) * params.on_time_s
    return mismatch / (params.i_down_a if mismatch > 0 else params.i_up_a)


def step_response(params, step_s, cycles):
    """Phase error at each reference edge after a phase step of step_s from lock.

    Positive step_s makes the divider late by that much at the first reference edge.
    Returns (reference edge times, phase errors), one of each per cycle.
    """
    period = 1 / params.reference_hz
    first = period + static_offset_s(params) + step_s
    run = simulate(params, (cycles + 1) * period, lock_voltage(params), first, first_reference_s=period)
    times, errors = run.errors()
    if times.size < cycles:
        raise ModelError(f"the step run gave {times.size} phase errors of {cycles}")
    return times[:cycles], errors[:cycles]


def model_error_pct(model_errors, measured_errors, step_s):
    """Largest difference of two phase-error responses, edge by edge, as a share of the step in %.

    Both sequences hold one error a reference cycle from the first compared edge after
    the step; the shorter one sets how many edges are compared.
    """
    model_errors = np.asarray(model_errors, dtype=float)
    measured_errors = np.asarray(measured_errors, dtype=float)
    count = min(model_errors.size, measured_errors.size)
    if count < 2 or step_s == 0:
        raise ModelError("two responses of two edges or more and a step are needed")
    if not (np.all(np.isfinite(model_errors[:count])) and np.all(np.isfinite(measured_errors[:count]))):
        raise ModelError("a phase error is not finite")
    return 100 * float(np.max(np.abs(model_errors[:count] - measured_errors[:count]))) / abs(step_s)


def settling_s(times, errors, limit_s):
    """Time of the first error after which every error stays under limit_s, or None."""
    errors = np.abs(np.asarray(errors))
    over = np.nonzero(errors >= limit_s)[0]
    if errors.size == 0 or (over.size and over[-1] == errors.size - 1):
        return None
    return float(times[0] if over.size == 0 else times[over[-1] + 1])


def relock_s(params, vctrl_offset_v, start_error_s, run_delay_s=2 / REFERENCE_HZ,
             limit_s=200e-12, stop_s=10e-6):
    """Time from wake (ring en) to a phase error that stays under limit_s.

    The loop closes at the reference edge that releases run, run_delay_s after en;
    the first divider edge lands start_error_s off the next reference edge.
    Returns the time, or None when the error is still over the limit at stop_s.
    """
    period = 1 / params.reference_hz
    first = period + start_error_s
    if first <= 0:
        raise ModelError("the divider's first edge comes before the run edge")
    run = simulate(params, stop_s, lock_voltage(params) + vctrl_offset_v, first,
                   first_reference_s=period, since_en_s=run_delay_s)
    times, errors = run.errors()
    settled = settling_s(times, errors, limit_s)
    return None if settled is None else settled + run_delay_s


def acquisition_s(params, vctrl_v, limit_s=100e-12, stop_s=20e-6):
    """From vctrl preset to v_mid and a half-period phase error, to a phase error under limit_s."""
    period = 1 / params.reference_hz
    run = simulate(params, stop_s, vctrl_v, 1.5 * period, first_reference_s=period, since_en_s=None)
    times, errors = run.errors()
    return settling_s(times, errors, limit_s)


# band search over the 16 ratios

def searched_bands(curves, vdd, margin=rules.MARGIN, reference_hz=REFERENCE_HZ, level=rules.SEARCH_LEVEL):
    """Search rule on one corner's curves for N = 8 to 15.5: band, lock voltage and margin a code.

    curves[code] is an array of (vctrl, hz) rows in the settled frame. A code is missed
    when the search fails or its band cannot reach the target inside the window.
    """
    v_lo, v_hi = rules.V_LO * vdd, rules.V_HI * vdd
    rings = {}
    for code in range(rules.CODES):
        if code not in curves:
            raise ModelError(f"no curve for band {code}")
        points = np.asarray(curves[code], dtype=float)
        rings[code] = Ring(_curve_parameters(points, vdd))
    rows = []
    for doubled in range(16, 32):
        ratio = doubled / 2
        target = ratio * reference_hz

        def count(code, preset):
            v = {"v_lo": v_lo, "v_mid": rules.V_MID * vdd, "v_hi": v_hi}[preset]
            return rules.search_count(float(rings[code].frequency(v)) / ratio, reference_hz)

        result = rules.search_band(count, margin, level)
        lock = None if result.cal_fail else rings[result.band].voltage_for(target)
        if lock is not None and not v_lo <= lock <= v_hi:
            lock = None
        inside = None if lock is None else min(lock - v_lo, v_hi - lock) / vdd
        rows.append({"ratio": ratio, "band": result.band, "cal_fail": result.cal_fail,
                     "lock_v": lock, "margin_vdd": inside, "missed": lock is None,
                     "allowed_vdd": _best_margin(rings, target, v_lo, v_hi, vdd)})
    return rows


def _best_margin(rings, target_hz, v_lo, v_hi, vdd):
    """Largest margin that any band gives the target, what the curves allow; None if none reaches."""
    best = None
    for ring in rings.values():
        lock = ring.voltage_for(target_hz)
        if lock is not None and v_lo <= lock <= v_hi:
            inside = min(lock - v_lo, v_hi - lock) / vdd
            best = inside if best is None else max(best, inside)
    return best


def margin_shortfalls(rows, wanted_vdd=0.08):
    """Codes whose margin falls short of wanted_vdd, or of what the curves allow where that is less."""
    short = 0
    for row in rows:
        if row["missed"]:
            short += 1
            continue
        goal = wanted_vdd if row["allowed_vdd"] is None else min(wanted_vdd, row["allowed_vdd"])
        if row["margin_vdd"] < goal - 1e-9:
            short += 1
    return short


def _curve_parameters(points, vdd):
    return Parameters(r_ohm=1, c1_f=1, c2_f=1, i_up_a=1, i_down_a=1, on_time_s=0,
                      curve_v=points[:, 0], curve_hz=points[:, 1], kvco_hz_per_v=1, vdd=vdd)
