import control
import numpy as np
import pytest

from model import loop

VDD = 1.8


def plan(**changes):
    """The plan's first-cut loop at N = 15.5 on a straight band curve of 510 MHz/V."""
    v = np.array([0.54, 0.74, 0.94, 1.15])
    values = dict(r_ohm=8.1e3, c1_f=73.5e-12, c2_f=2.6e-12, i_up_a=35e-6, i_down_a=35e-6,
                  on_time_s=0.7e-9, curve_v=v, curve_hz=775e6 + 510e6 * (v - 0.85),
                  kvco_hz_per_v=510e6, vdd=VDD)
    values.update(changes)
    return loop.Parameters(**values)


def test_plan_figures():
    # crossover 1.43 MHz, phase margin 69 deg, bandwidth 2.0 MHz, peaking 1.1 dB
    params = plan()
    margin, crossover = loop.margins(params)
    assert crossover == pytest.approx(1.43e6, rel=0.03)
    assert margin == pytest.approx(69, abs=1.5)
    assert loop.bandwidth_hz(params) == pytest.approx(2.0e6, rel=0.06)
    assert loop.peaking_db(params) == pytest.approx(1.1, abs=0.15)


def test_bandwidth_follows_loop_gain():
    low = loop.bandwidth_hz(plan())
    high = loop.bandwidth_hz(plan(i_up_a=70e-6, i_down_a=70e-6))
    assert 1.6 < high / low < 2.2
    # 1.66 times the typical gain is the top of the usable spread, 3.44 MHz
    top = loop.bandwidth_hz(plan(kvco_hz_per_v=510e6 * 1.66))
    assert top == pytest.approx(3.44e6, rel=0.05)


def test_filter_step_is_exact():
    lpf = loop.Filter(plan())
    state = (0.80, 0.86)
    for current, dt in ((35e-6, 0.3e-9), (-35e-6, 5e-9), (0.0, 40e-9)):
        fast = lpf.step(state, current, dt)
        assert fast == pytest.approx(lpf.exact(state, current, dt), abs=1e-9)


def test_filter_keeps_charge():
    params = plan()
    lpf = loop.Filter(params)
    v1, v2 = lpf.step((0.8, 0.8), 35e-6, 1e-9)
    charge = params.c1_f * (v1 - 0.8) + params.c2_f * (v2 - 0.8)
    assert charge == pytest.approx(35e-15, rel=1e-9)
    # the packet lands on C2 first
    assert v2 - 0.8 > 5 * (v1 - 0.8)


def test_impedance_ends():
    params = plan()
    high = loop.impedance(params, 5e9)
    assert abs(high) == pytest.approx(1 / (2 * np.pi * 5e9 * 2.6e-12), rel=0.01)
    low = loop.impedance(params, 100.0)
    assert abs(low) == pytest.approx(1 / (2 * np.pi * 100 * 76.1e-12), rel=0.01)


def test_fm_spur():
    assert loop.fm_spur_dbc(500e6, 1e-3, 50e6) == pytest.approx(-46.02, abs=0.01)
    with pytest.raises(loop.ModelError):
        loop.fm_spur_dbc(500e6, 0.0, 50e6)


def test_half_reference_spur_scales_with_alternation():
    params = plan()
    one, _ = loop.half_reference_spur_dbc(params, 1e-12)
    two, _ = loop.half_reference_spur_dbc(params, 2e-12)
    negative, _ = loop.half_reference_spur_dbc(params, -2e-12)
    assert two - one == pytest.approx(6.02, abs=0.01)
    assert negative == pytest.approx(two)
    # 30 ps of skew alternates the period by 60 ps: about -58 dBc with this filter
    budget, _ = loop.half_reference_spur_dbc(params, 2 * 30e-12)
    assert budget == pytest.approx(-58, abs=1)


def test_reference_spur_of_a_sine():
    params = plan()
    t = np.linspace(-5e-9, 15e-9, 2001)
    amplitude = 1e-6
    current = amplitude * np.cos(2 * np.pi * 50e6 * t)
    spur, ripple = loop.reference_spur_dbc(params, t, current)
    assert ripple == pytest.approx(amplitude * abs(loop.impedance(params, 50e6)), rel=1e-3)
    # a net charge is cancelled by the loop, so adding one changes nothing
    spur_offset, _ = loop.reference_spur_dbc(params, t, current + 1e-6)
    assert spur_offset == pytest.approx(spur, abs=0.05)
    with pytest.raises(loop.ModelError):
        loop.reference_spur_dbc(params, t[:1000], current[:1000])


def test_open_loop_divider_period():
    params = plan()
    run = loop.simulate(params, 200e-9, 0.85, 5e-9, pump_on=False)
    periods = np.diff(run.divider_s)
    assert periods == pytest.approx(np.full(periods.size, 15.5 / 775e6), rel=1e-6)


def test_step_response_sign_and_settling():
    params = plan()
    times, errors = loop.step_response(params, 2e-9, 150)
    # the up pulse speeds the ring before the late edge arrives
    assert errors[0] == pytest.approx(2e-9, abs=30e-12)
    assert abs(errors[-1]) < 20e-12
    assert np.all(np.abs(errors) < 2.05e-9)
    _, negative = loop.step_response(params, -2e-9, 150)
    assert negative[0] == pytest.approx(-2e-9, abs=30e-12)
    assert negative[5] < 0 < errors[5]


def test_step_response_follows_pump_current():
    _, slow = loop.step_response(plan(), 2e-9, 20)
    _, fast = loop.step_response(plan(i_up_a=70e-6, i_down_a=70e-6), 2e-9, 20)
    assert fast[5] < 0.8 * slow[5]


def test_relock_grows_with_the_droop():
    params = plan()
    quick = loop.relock_s(params, 0.0, 0.0)
    slow = loop.relock_s(params, 0.02, 5e-9)
    assert quick == pytest.approx(0.06e-6, abs=0.03e-6)
    assert slow > quick + 0.2e-6


def test_settling():
    times = np.arange(6) * 1.0
    assert loop.settling_s(times, [5, 3, 1, 0.5, 0.2, 0.1], 2) == 2.0
    assert loop.settling_s(times, [5, 3, 1, 0.5, 0.2, 3], 2) is None
    assert loop.settling_s(times, [0.1] * 6, 2) == 0.0


def band_curves(spread=1.6, step=1.2):
    """Eight straight bands, code 0 fastest, each spanning spread over the window."""
    v = np.array([0.30, 0.47, 0.64]) * VDD
    curves = {}
    top = 1000e6
    for code in range(8):
        bottom = top / spread
        curves[code] = np.column_stack([v, bottom + (top - bottom) * (v - v[0]) / (v[-1] - v[0])])
        top /= step
    return curves


def test_searched_bands_hold_every_code():
    rows = loop.searched_bands(band_curves(), VDD)
    assert len(rows) == 16
    assert not any(row["missed"] for row in rows)
    for row in rows:
        assert 0.30 * VDD <= row["lock_v"] <= 0.64 * VDD
    assert rows[-1]["band"] == 0 and rows[0]["band"] > 0


def test_searched_bands_miss_a_band_too_short_to_reach():
    # with little overlap the band that is not too fast at v_lo tops out under N = 13
    rows = loop.searched_bands(band_curves(spread=1.4, step=1.25), VDD, margin=0.15, level="v_lo")
    missed = [row["ratio"] for row in rows if row["missed"]]
    assert missed == [13.0]


def test_searched_bands_count_a_target_above_every_band():
    curves = band_curves()
    slow = {code: np.column_stack([c[:, 0], c[:, 1] * 0.7]) for code, c in curves.items()}
    rows = loop.searched_bands(slow, VDD)
    assert rows[-1]["missed"] and rows[-1]["cal_fail"]


def test_searched_bands_need_every_curve():
    curves = band_curves()
    del curves[3]
    with pytest.raises(loop.ModelError):
        loop.searched_bands(curves, VDD)


def test_parameters_are_checked():
    with pytest.raises(loop.ModelError):
        plan(r_ohm=-1)
    with pytest.raises(loop.ModelError):
        plan(curve_hz=np.array([4e8, 3e8, 5e8, 6e8]))


def test_margin_shortfalls():
    rows = [
        {"missed": False, "margin_vdd": 0.10, "allowed_vdd": 0.15},
        {"missed": False, "margin_vdd": 0.05, "allowed_vdd": 0.05},
        {"missed": False, "margin_vdd": 0.07, "allowed_vdd": 0.12},
        {"missed": True, "margin_vdd": None, "allowed_vdd": None},
    ]
    assert loop.margin_shortfalls(rows) == 2
    assert loop.margin_shortfalls(rows[:2]) == 0


def test_model_error_pct():
    model = np.array([2.0, 1.5, 1.0, 0.5]) * 1e-9
    measured = np.array([2.0, 1.3, 1.1, 0.5, 0.2]) * 1e-9
    assert loop.model_error_pct(model, measured, 2e-9) == pytest.approx(10.0)
    assert loop.model_error_pct(measured, model, -2e-9) == pytest.approx(10.0)
    with pytest.raises(loop.ModelError):
        loop.model_error_pct(model[:1], measured, 2e-9)
    with pytest.raises(loop.ModelError):
        loop.model_error_pct(np.array([np.nan, 1e-9]), measured, 2e-9)


def test_sampled_loop_follows_the_continuous_one():
    # at a twentieth of the reference the two agree within a few % of the step
    params = plan(on_time_s=0.0)
    times, errors = loop.step_response(params, 2e-9, 100)
    error_response = control.feedback(1, loop.open_loop(params))
    _, expected = control.step_response(error_response, times - times[0])
    assert np.max(np.abs(errors - 2e-9 * expected)) < 0.1 * 2e-9
    doubled = plan(on_time_s=0.0, i_up_a=70e-6, i_down_a=70e-6)
    _, faster = loop.step_response(doubled, 2e-9, 100)
    assert np.max(np.abs(faster - 2e-9 * expected)) > 0.2 * 2e-9
