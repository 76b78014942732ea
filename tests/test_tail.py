import numpy as np
import pytest

from lockhalfstep.measure import MeasurementError
from lockhalfstep.tail import fit_tail, read_errors, tail_start

CASES = "tests/cases/tail"


def step_response(static_s, amplitude_s, tau_s, step_s=2e-9):
    """A step that falls fast, undershoots at 0.5 us, then the slow tail from 0.6 us."""
    times = np.arange(0, 2.5e-6, 20e-9)
    fast = step_s * np.exp(-times / 0.08e-6) * np.cos(2 * np.pi * times / 1.0e-6)
    slow = static_s + amplitude_s * np.exp(-(times - 0.6e-6) / tau_s)
    errors = np.where(times < 0.6e-6, fast + slow * times / 0.6e-6, slow)
    return times, errors


def test_fit_tail_known_answer():
    times, errors = step_response(-40e-12, -150e-12, 0.5e-6)
    static, amplitude, tau, residual = fit_tail(times, errors, 0.6e-6)
    assert static == pytest.approx(-40e-12, abs=0.5e-12)
    assert amplitude == pytest.approx(-150e-12, abs=1e-12)
    assert tau == pytest.approx(0.5e-6, rel=0.02)
    assert residual < 0.1e-12


def test_fit_tail_keeps_the_sign_and_the_time_constant():
    times, errors = step_response(+40e-12, +150e-12, 0.25e-6)
    static, amplitude, tau, _ = fit_tail(times, errors, 0.6e-6)
    assert static == pytest.approx(+40e-12, abs=0.5e-12)
    assert amplitude > 0
    assert tau == pytest.approx(0.25e-6, rel=0.02)


def test_fit_tail_static_error_under_a_tail_differs_from_the_mean():
    # the run's last 0.5 us still holds the tail, so its mean is well off the static error
    times, errors = step_response(-40e-12, -150e-12, 0.8e-6)
    last = times >= times[-1] - 0.5e-6
    assert np.mean(errors[last]) < -50e-12
    assert fit_tail(times, errors, 0.6e-6)[0] == pytest.approx(-40e-12, abs=0.5e-12)


def test_fit_tail_too_few_points_fails():
    times, errors = step_response(-40e-12, -150e-12, 0.5e-6)
    with pytest.raises(MeasurementError):
        fit_tail(times, errors, times[-5])


def test_fit_tail_with_no_tail_left_gives_the_static_error():
    times = np.arange(0, 2e-6, 20e-9)
    static, amplitude, _, _ = fit_tail(times, np.full(times.size, -40e-12), 0.2e-6)
    assert static == pytest.approx(-40e-12, abs=0.01e-12)
    assert abs(amplitude) < 0.01e-12


def test_fit_tail_garbled_values_fail():
    times = np.arange(0, 2e-6, 20e-9)
    errors = np.full(times.size, -40e-12)
    errors[30] = np.nan
    with pytest.raises(MeasurementError):
        fit_tail(times, errors, 0.2e-6)


@pytest.mark.parametrize("sign", [+1, -1])
def test_tail_start_after_the_undershoot(sign):
    times = np.arange(0, 2e-6, 20e-9)
    errors = sign * (2e-9 * np.exp(-times / 0.1e-6) - 300e-12 * np.exp(-((times - 0.6e-6) / 0.2e-6) ** 2))
    # an overshoot the other way must not be taken: the step's own sign is kept
    start = tail_start(times, errors, 0.5e-6)
    assert start == pytest.approx(0.6e-6 + 0.5e-6, abs=25e-9)


def test_read_errors_known_answer(tmp_path):
    path = tmp_path / "errors.txt"
    path.write_text("# settling run\n113.090 1931.26\n133.090 -206.69\n")
    times, errors = read_errors(path)
    assert times == pytest.approx([113.090e-9, 133.090e-9])
    assert errors == pytest.approx([1931.26e-12, -206.69e-12])


@pytest.mark.parametrize("name", ["garbled.txt", "backwards.txt", "absent.txt"])
def test_read_errors_bad_input_fails(name):
    with pytest.raises(MeasurementError):
        read_errors(f"{CASES}/{name}")
