"""The loop's slow tail after a phase step, and the static phase error left under it.

A charge-pump loop whose filter zero lies well below its bandwidth settles a phase step with a
fast part, near the bandwidth, and a slow part near the zero, 1 / (R C1). The slow part is a
single exponential once the fast part has died:

    e(t) = e_static + a exp(-(t - t0) / tau)

so a run that stops while the slow part is still a few tens of picoseconds shows a mean error
larger than the static one. fit_tail() gives e_static, a and tau from the errors after t0.
"""

import warnings

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

from lockhalfstep.measure import MeasurementError, read_table

MIN_POINTS = 10


def read_errors(path):
    """Reference edge (s) and phase error (s) from a settling run's phase-error table
    (ns and ps, one edge a line, # comments)."""
    table = read_table(path, ["time_ns", "error_ps"])
    times, errors = table["time_ns"] * 1e-9, table["error_ps"] * 1e-12
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{path}: edges are not in time order")
    return times, errors


def fit_tail(times_s, errors_s, start_s):
    """Fit e_static + a exp(-(t - start_s) / tau) to the errors at and after start_s.

    Returns e_static (s), a (s), tau (s) and the rms residual (s). Fails on too few points, a fit
    that does not converge, or a time constant that the span cannot show (beyond ten spans)."""
    times_s = np.asarray(times_s, float)
    errors_s = np.asarray(errors_s, float)
    if times_s.shape != errors_s.shape:
        raise MeasurementError("times and errors differ in length")
    keep = times_s >= start_s
    t, e = times_s[keep] - start_s, errors_s[keep]
    if t.size < MIN_POINTS:
        raise MeasurementError(f"only {t.size} edges after {start_s * 1e6:.3f} us; "
                               f"the tail fit needs {MIN_POINTS}")
    span = t[-1] - t[0]
    if span <= 0:
        raise MeasurementError("the edges after the start span no time")
    if not np.all(np.isfinite(e)):
        raise MeasurementError("an error after the start is not finite")

    # in picoseconds and microseconds, so the fit's parameters are of order one
    tu, ep = t * 1e6, e * 1e12

    def model(x, static, amplitude, tau):
        return static + amplitude * np.exp(-x / tau)

    guess = (ep[-1], ep[0] - ep[-1], span * 1e6 / 3)
    try:
        with warnings.catch_warnings():
            # an error list with no tail left has no covariance; its static value still stands
            warnings.simplefilter("ignore", OptimizeWarning)
            (static, amplitude, tau), _ = curve_fit(model, tu, ep, p0=guess, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise MeasurementError(f"the tail fit did not converge: {error}") from error
    if not (np.isfinite(static) and np.isfinite(amplitude) and np.isfinite(tau)):
        raise MeasurementError("the tail fit gave a value that is not finite")
    if tau <= 0 or tau > 10 * span * 1e6:
        raise MeasurementError(f"the tail's time constant {tau:.3g} us is outside what a "
                               f"{span * 1e6:.3g} us span can show")
    residual = float(np.sqrt(np.mean((ep - model(tu, static, amplitude, tau)) ** 2)))
    return static * 1e-12, amplitude * 1e-12, tau * 1e-6, residual * 1e-12


def tail_start(times_s, errors_s, after_minimum_s):
    """Start of the slow tail: after_minimum_s after the largest error of the opposite sign to
    the step (the undershoot), where the fast part has died."""
    times_s = np.asarray(times_s, float)
    errors_s = np.asarray(errors_s, float)
    if times_s.size == 0:
        raise MeasurementError("no edges")
    step_sign = np.sign(errors_s[0])
    if step_sign == 0:
        raise MeasurementError("the first error is zero, so the step has no sign")
    return float(times_s[np.argmin(step_sign * errors_s)] + after_minimum_s)
