"""Random jitter estimate from the ring's ISF, its rail gain, device noise and the loop.

ngspice has no periodic noise analysis and its devices are silent in transient, so every
figure here is an estimate. The ring's node ISF comes from small charge kicks at equal phase
steps, its rail gain from two runs with a current added to and taken from vring, and the
noise of each source from .noise at its bias points. We shape each source by the loop's own
transfer function and integrate the phase noise over the row's band.
"""

import numpy as np

from lockhalfstep.measure import MeasurementError
from model import loop

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 25e6)


# kick responses

def kick_responses(plus_edges, minus_edges, kick_times, charge_c, width_s, settle_edges=3):
    """Delay per coulomb of each kick, and the phase of the cycle at which it fell.

    The two runs carry the same kicks with opposite signs, so half their edge difference
    is the linear response and the ring's own drift drops out. Each kick is read from the
    last edge before it to the last edge before the next kick (or the run's end), which
    must leave settle_edges edges for the ring's amplitude and rail to settle. An edge that a
    kick of width_s overlaps counts as after it. A positive delay means later edges. Phases
    are shares of the cycle after the rising edge.
    """
    plus_edges = np.asarray(plus_edges, dtype=float)
    minus_edges = np.asarray(minus_edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if charge_c <= 0 or not np.isfinite(charge_c):
        raise MeasurementError(f"the kick charge must be positive, not {charge_c}")
    if kick_times.size < 2 or np.any(np.diff(kick_times) <= 0):
        raise MeasurementError("two kicks or more are needed, in time order")
    count = min(plus_edges.size, minus_edges.size)
    if count < 4:
        raise MeasurementError("the kick runs have fewer than four edges")
    plus_edges, minus_edges = plus_edges[:count], minus_edges[:count]
    middle = 0.5 * (plus_edges + minus_edges)
    difference = 0.5 * (plus_edges - minus_edges)
    period = float(np.median(np.diff(middle)))
    before = middle < kick_times[0]
    if np.count_nonzero(before) < 2:
        raise MeasurementError("the runs need two edges before the first kick")
    if np.max(np.abs(plus_edges[before] - minus_edges[before])) > 1e-3 * period:
        raise MeasurementError("the two kick runs differ before the first kick, so their edges do not pair")

    starts = kick_times - width_s
    if np.any(np.diff(starts) <= width_s):
        raise MeasurementError("the kicks overlap")
    delays, phases = [], []
    ends = list(starts[1:]) + [np.inf]
    for kick, start, end in zip(kick_times, starts, ends):
        first = np.searchsorted(middle, start) - 1
        last = np.searchsorted(middle, end) - 1
        if first < 0:
            raise MeasurementError(f"no ring edge before the kick at {kick * 1e9:.3f} ns")
        if last - first < settle_edges:
            raise MeasurementError(f"the kick at {kick * 1e9:.3f} ns has {last - first} edges to settle, "
                                   f"{settle_edges} are needed")
        delays.append((difference[last] - difference[first]) / charge_c)
        phases.append(((kick - middle[first]) / period) % 1.0)
    return np.array(phases), np.array(delays)


def isf_rad_per_c(delays_s_per_c, frequency_hz):
    """Phase sensitivity in rad/C from delays per coulomb: a later edge is a phase lag."""
    if frequency_hz <= 0 or not np.isfinite(frequency_hz):
        raise MeasurementError(f"the ring frequency must be positive, not {frequency_hz}")
    return -2 * np.pi * frequency_hz * np.asarray(delays_s_per_c, dtype=float)


def cycle_weights(phases):
    """Weights that average a periodic function sampled at these phases (periodic trapezoid)."""
    phases = np.asarray(phases, dtype=float)
    if phases.size < 8 or np.any((phases < 0) | (phases >= 1)):
        raise MeasurementError("eight phases or more in [0, 1) are needed")
    order = np.argsort(phases)
    ordered = phases[order]
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 1]]))
    if np.max(gaps) > 3.0 / phases.size:
        raise MeasurementError(f"the phases leave a gap of {np.max(gaps):.3f} of the cycle")
    weights_sorted = 0.5 * (gaps + np.roll(gaps, 1))
    weights = np.empty_like(weights_sorted)
    weights[order] = weights_sorted
    return weights


# rail gain

def rail_gain(frequency_plus_hz, frequency_minus_hz, current_a):
    """Ring frequency per ampere into vring, from runs with current_a added and taken."""
    values = (frequency_plus_hz, frequency_minus_hz, current_a)
    if not all(np.isfinite(value) for value in values):
        raise MeasurementError("a rail run gave a value that is not finite")
    if current_a <= 0:
        raise MeasurementError(f"the rail current step must be positive, not {current_a}")
    if min(frequency_plus_hz, frequency_minus_hz) <= 0:
        raise MeasurementError("a rail run gave no frequency")
    gain = (frequency_plus_hz - frequency_minus_hz) / (2 * current_a)
    if gain <= 0:
        raise MeasurementError("the ring runs slower with more current into its rail")
    return gain


# noise spectra

def spectrum_at(frequency_hz, density, at_hz):
    """Power spectral density (density squared) at at_hz, log-log interpolated."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if np.any(power <= 0):
        raise MeasurementError("a noise density is zero or negative")
    at_hz = np.asarray(at_hz, dtype=float)
    if np.any(at_hz < frequency_hz[0] * 0.999) or np.any(at_hz > frequency_hz[-1] * 1.001):
        raise MeasurementError("a frequency lies outside the noise run")
    return np.exp(np.interp(np.log(at_hz), np.log(frequency_hz), np.log(power)))


def modulated_gain(sensitivity, power, weights):
    """Sensitivity to a stationary source under the noise modulation sqrt(power) over the cycle.

    Returns the mean of sensitivity * sqrt(power), which carries the low-frequency noise,
    and the mean square, which carries white noise from every harmonic.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    power = np.asarray(power, dtype=float)
    if sensitivity.shape != power.shape:
        raise MeasurementError("sensitivity and noise are not sampled at the same phases")
    effective = sensitivity * np.sqrt(power)
    return effective @ weights, (effective ** 2) @ weights


def ring_device_phase_noise(offsets_hz, sensitivity, low_power, high_power, weights):
    """One-sided phase noise (rad^2/Hz) of one ring device with a cyclostationary drain noise.

    low_power[k, p] is the device's current noise at offsets_hz[k] and phase p, and
    high_power[p] its white level near the carrier's harmonics. The cycle's mean of the
    modulated sensitivity takes the noise at the offset, and the rest of its mean square
    takes the white level.
    """
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    low_power = np.asarray(low_power, dtype=float)
    high_power = np.asarray(high_power, dtype=float)
    if low_power.shape != (offsets_hz.size, sensitivity.size) or high_power.shape != sensitivity.shape:
        raise MeasurementError("device noise is not sampled at every offset and phase")
    mean_low = (sensitivity * np.sqrt(low_power)) @ weights
    mean_high, square_high = modulated_gain(sensitivity, high_power, weights)
    return (mean_low ** 2 + max(square_high - mean_high ** 2, 0.0)) / (2 * np.pi * offsets_hz) ** 2


def rail_phase_noise(offsets_hz, current_power, gain_hz_per_a):
    """Open-loop phase noise (rad^2/Hz) of a noise current into vring through the rail gain."""
    return (gain_hz_per_a / np.asarray(offsets_hz, dtype=float)) ** 2 * np.asarray(current_power, dtype=float)


def gated_power(low_power, high_power, duty):
    """Noise of a source that reaches the output for a share duty of each reference cycle."""
    if not 0 < duty <= 1:
        raise MeasurementError(f"the pump's duty must lie in (0, 1], not {duty}")
    return duty ** 2 * np.asarray(low_power, dtype=float) + (duty - duty ** 2) * high_power


# loop shaping

def loop_shapes(params, offsets_hz):
    """Output phase per source at each offset: ring (high-pass), pump current and filter resistor.

    The ring's shape is 1/(1+G). A pump current gives 2 pi N / Icp G/(1+G) rad/A, and the
    filter resistor's voltage reaches vctrl through C2 against R, C1 and C2 in series and
    then the ring's gain, 2 pi Kvco / s, under 1/(1+G).
    """
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    s = 2j * np.pi * offsets_hz
    gain = np.asarray(loop.open_loop(params)(s), dtype=complex).reshape(-1)
    ring = 1 / (1 + gain)
    pump = 2 * np.pi * params.ratio / params.icp_a * gain / (1 + gain)
    z1, z2 = 1 / (s * params.c1_f), 1 / (s * params.c2_f)
    divider = z2 / (params.r_ohm + z1 + z2)
    resistor = divider * 2 * np.pi * params.kvco_hz_per_v / s * ring
    return {"ring": np.abs(ring) ** 2, "pump": np.abs(pump) ** 2, "resistor": np.abs(resistor) ** 2}


def resistor_power(resistance_ohm, temperature_c):
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance_ohm


# integration

def integrated(frequency_hz, power, band_hz=BAND_HZ):
    """Integral of a one-sided spectrum over band_hz, exact for a power law between points.

    A span with a zero end, a source that gives nothing there, is taken as a straight line.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    power = np.asarray(power, dtype=float)
    low, high = band_hz
    if frequency_hz.shape != power.shape or frequency_hz.size < 2:
        raise MeasurementError("frequency and spectrum must be equal arrays of two points or more")
    if np.any(np.diff(frequency_hz) <= 0) or np.any(power < 0) or not np.all(np.isfinite(power)):
        raise MeasurementError("the spectrum must be finite and not negative on rising frequencies")
    if low < frequency_hz[0] * (1 - 1e-9) or high > frequency_hz[-1] * (1 + 1e-9) or low >= high:
        raise MeasurementError("the band lies outside the spectrum")
    inside = (frequency_hz > low) & (frequency_hz < high)
    f = np.concatenate([[low], frequency_hz[inside], [high]])
    p = np.concatenate([[_between(frequency_hz, power, low)], power[inside],
                        [_between(frequency_hz, power, high)]])
    ratio = f[1:] / f[:-1]
    positive = (p[:-1] > 0) & (p[1:] > 0)
    slope = np.log(np.where(positive, p[1:], 1.0) / np.where(positive, p[:-1], 1.0)) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-9
    exponent = np.where(flat, 1.0, slope + 1)
    law = np.where(flat, p[:-1] * f[:-1] * np.log(ratio), p[:-1] * f[:-1] * (ratio ** exponent - 1) / exponent)
    line = 0.5 * (p[:-1] + p[1:]) * (f[1:] - f[:-1])
    return float(np.sum(np.where(positive, law, line)))


def _between(frequency_hz, power, at_hz):
    index = int(np.clip(np.searchsorted(frequency_hz, at_hz), 1, frequency_hz.size - 1))
    f0, f1 = frequency_hz[index - 1], frequency_hz[index]
    p0, p1 = power[index - 1], power[index]
    if p0 > 0 and p1 > 0:
        return float(np.exp(np.interp(np.log(at_hz), np.log([f0, f1]), np.log([p0, p1]))))
    return float(np.interp(at_hz, [f0, f1], [p0, p1]))


def jitter_s(frequency_hz, phase_power, carrier_hz, band_hz=BAND_HZ):
    """RMS jitter from a one-sided phase noise spectrum in rad^2/Hz."""
    if carrier_hz <= 0:
        raise MeasurementError("the carrier frequency must be positive")
    return np.sqrt(integrated(frequency_hz, phase_power, band_hz)) / (2 * np.pi * carrier_hz)


def largest(contributions):
    """Name and value of the largest of a dict of contributions; ties go to the first name."""
    if not contributions:
        raise MeasurementError("no contributions to compare")
    values = list(contributions.values())
    if not all(np.isfinite(value) for value in values):
        raise MeasurementError("a contribution is not finite")
    name = max(contributions, key=lambda key: contributions[key])
    return name, contributions[name]


def total(contributions):
    """RMS sum of uncorrelated jitter contributions."""
    values = np.asarray(list(contributions.values()), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError("contributions must be finite and not negative")
    return float(np.sqrt(np.sum(values ** 2)))


def ssb_dbc(phase_power):
    """Single-sideband phase noise L(f) in dBc/Hz from the one-sided phase spectrum."""
    return 10 * np.log10(0.5 * np.asarray(phase_power, dtype=float))


# noise run files

def read_noise(path, names):
    """wrdata of a noise run with wr_singlescale: frequency, then one density a column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 1 + len(names) or data.shape[0] < 10:
        raise MeasurementError(f"{path} holds {data.shape}, expected {1 + len(names)} columns and ten rows")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0):
        raise MeasurementError(f"{path} holds a density that is not finite or is negative")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}
