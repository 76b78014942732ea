from pathlib import Path

import numpy as np
import pytest

from lockhalfstep import jitter, jitterbench
from lockhalfstep.spice import BenchError
from lockhalfstep.measure import MeasurementError
from model import loop

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 776e6


# kick responses

def kicked_edges(response, charge, kicks=32, spacing=5, count=200, drift=1e-5):
    """Edges of two runs with kicks of +charge and -charge, each kick shifting later edges.

    Both runs drift alike, by drift of a period over the run.
    """
    times = jitterbench.kick_times(PERIOD, start_s=10.3 * PERIOD, kicks=kicks, spacing=spacing)
    base = np.arange(count) * PERIOD * (1 + drift * np.arange(count) / count)
    index = np.searchsorted(base, times) - 1
    phases = (times - base[index]) / (base[index + 1] - base[index])
    shift = np.zeros(count)
    for time, phase in zip(times, phases):
        shift[base > time] += charge * response(phase)
    return base + shift, base - shift, times, phases


def test_kick_responses_recover_a_known_sensitivity():
    def response(phase):
        return 1e-12 / 1e-15 * (np.sin(2 * np.pi * phase) - 0.3)

    plus, minus, times, phases = kicked_edges(response, 1e-15)
    found_phases, delays = jitter.kick_responses(plus, minus, times, 1e-15, 20e-12)
    assert found_phases == pytest.approx(phases, abs=1e-3)
    assert delays == pytest.approx(response(phases), rel=1e-3, abs=1e-3)


def test_kick_responses_scale_with_charge_and_sign():
    def response(phase):
        return np.full_like(np.asarray(phase, dtype=float), 0.5e3)

    plus, minus, times, _ = kicked_edges(response, 2e-15)
    _, delays = jitter.kick_responses(plus, minus, times, 2e-15, 20e-12)
    assert delays == pytest.approx(0.5e3, rel=1e-6)
    _, swapped = jitter.kick_responses(minus, plus, times, 2e-15, 20e-12)
    assert swapped == pytest.approx(-0.5e3, rel=1e-6)
    _, halved = jitter.kick_responses(plus, minus, times, 4e-15, 20e-12)
    assert halved == pytest.approx(0.25e3, rel=1e-6)


def test_kick_over_an_edge_is_read_from_the_edge_before():
    # every kick is centred 5 ps after an edge, and its leading half moves that edge by half
    times = 10 * PERIOD + np.arange(8) * 5 * PERIOD + 5e-12
    base = np.arange(60) * PERIOD
    shift = np.zeros(60)
    for time in times:
        shift[base > time] += 1e-15 * 0.4e3
        shift[(base > time - 10e-12) & (base <= time)] += 0.5 * 1e-15 * 0.4e3
    _, delays = jitter.kick_responses(base + shift, base - shift, times, 1e-15, 20e-12)
    assert delays == pytest.approx(0.4e3, rel=1e-6)


def test_kick_responses_refuse_bad_runs():
    def response(phase):
        return np.ones_like(np.asarray(phase, dtype=float)) * 1e3

    plus, minus, times, _ = kicked_edges(response, 1e-15)
    with pytest.raises(MeasurementError):
        jitter.kick_responses(plus, minus, times, 0.0, 20e-12)
    with pytest.raises(MeasurementError):
        jitter.kick_responses(plus + 0.01 * PERIOD, minus, times, 1e-15, 20e-12)
    with pytest.raises(MeasurementError):
        jitter.kick_responses(plus[:12], minus[:12], times, 1e-15, 20e-12)
    with pytest.raises(MeasurementError):
        jitter.kick_responses(plus, minus, times[::-1], 1e-15, 20e-12)


def test_isf_sign_and_scale():
    # a later edge is a phase lag: 1 ps/fC at 1 GHz is -2 pi 1e12 rad/C
    assert jitter.isf_rad_per_c([1e3, -2e3], 1e9) == pytest.approx([-2 * np.pi * 1e12, 4 * np.pi * 1e12])
    with pytest.raises(MeasurementError):
        jitter.isf_rad_per_c([1.0], 0.0)


def test_kick_times_step_the_phase_evenly():
    times = jitterbench.kick_times(PERIOD, start_s=0.0, kicks=32, spacing=5)
    phases = (times / PERIOD) % 1.0
    assert np.diff(phases[:31]) == pytest.approx(np.full(30, 1 / 32))
    assert np.diff(times) == pytest.approx(np.full(31, (5 + 1 / 32) * PERIOD))


def test_cycle_weights_average_a_periodic_function():
    phases = (np.arange(32) / 32 + 0.37) % 1.0
    weights = jitter.cycle_weights(phases)
    assert weights.sum() == pytest.approx(1.0)
    assert np.cos(2 * np.pi * phases) @ weights == pytest.approx(0.0, abs=1e-12)
    assert (2 + np.sin(2 * np.pi * phases)) @ weights == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        jitter.cycle_weights(np.linspace(0, 0.5, 16))


# rail gain

def test_rail_gain_known_answer_and_order():
    assert jitter.rail_gain(800e6, 760e6, 20e-6) == pytest.approx(1e12)
    with pytest.raises(MeasurementError):
        jitter.rail_gain(760e6, 800e6, 20e-6)
    with pytest.raises(MeasurementError):
        jitter.rail_gain(float("nan"), 800e6, 20e-6)
    with pytest.raises(MeasurementError):
        jitter.rail_gain(800e6, 760e6, 0.0)


def test_rail_phase_noise_known_answer():
    # 1e12 Hz/A and 100 pA/rtHz at 1 MHz give (1e12 * 1e-10 / 1e6)^2
    assert jitter.rail_phase_noise([1e6], [1e-20], 1e12) == pytest.approx([1e-8])


# device noise over the cycle

def test_constant_sensitivity_takes_the_whole_noise():
    phases = np.arange(32) / 32
    weights = jitter.cycle_weights(phases)
    offsets = np.array([1e4, 1e6])
    sensitivity = np.full(32, 1e12)
    low = np.full((2, 32), 1e-22)
    high = np.full(32, 1e-22)
    found = jitter.ring_device_phase_noise(offsets, sensitivity, low, high, weights)
    assert found == pytest.approx(1e24 * 1e-22 / (2 * np.pi * offsets) ** 2)


def test_flicker_reaches_only_through_the_mean():
    phases = np.arange(32) / 32
    weights = jitter.cycle_weights(phases)
    offsets = np.array([1e5])
    white, flicker = 1e-22, 1e-19
    odd = 1e12 * np.sin(2 * np.pi * phases)
    found = jitter.ring_device_phase_noise(offsets, odd, np.full((1, 32), flicker), np.full(32, white), weights)
    assert found == pytest.approx(0.5 * 1e24 * white / (2 * np.pi * 1e5) ** 2, rel=1e-9)
    shifted = odd + 0.2e12
    found = jitter.ring_device_phase_noise(offsets, shifted, np.full((1, 32), flicker), np.full(32, white), weights)
    expected = (0.04e24 * flicker + 0.5e24 * white) / (2 * np.pi * 1e5) ** 2
    assert found == pytest.approx(expected, rel=1e-9)
    with pytest.raises(MeasurementError):
        jitter.ring_device_phase_noise(offsets, odd, np.full((2, 32), flicker), np.full(32, white), weights)


def test_gated_noise_white_and_flicker():
    assert jitter.gated_power(1e-22, 1e-22, 0.02) == pytest.approx(0.02 * 1e-22)
    assert jitter.gated_power(1e-20, 0.0, 0.02) == pytest.approx(4e-4 * 1e-20)
    with pytest.raises(MeasurementError):
        jitter.gated_power(1e-22, 1e-22, 0.0)


def test_spectrum_at_interpolates_a_power_law_and_refuses_outside():
    frequency = np.logspace(3, 9, 61)
    density = 1e-9 / np.sqrt(frequency)
    assert jitter.spectrum_at(frequency, density, [3.3e5]) == pytest.approx([1e-18 / 3.3e5])
    with pytest.raises(MeasurementError):
        jitter.spectrum_at(frequency, density, [1e10])


# loop shaping

def parameters():
    curve_v = np.array([0.6, 0.9, 1.2])
    return loop.Parameters(r_ohm=8.1e3, c1_f=73e-12, c2_f=2.6e-12, i_up_a=35e-6, i_down_a=35e-6,
                           on_time_s=366e-12, curve_v=curve_v, curve_hz=550e6 * curve_v + 265e6,
                           kvco_hz_per_v=550e6, vdd=1.8, ratio=15.5)


def test_loop_shapes_at_the_ends():
    params = parameters()
    shapes = jitter.loop_shapes(params, np.array([1e3, 500e6]))
    assert shapes["ring"][1] == pytest.approx(1.0, rel=0.01)
    assert shapes["ring"][0] < 1e-6
    assert shapes["pump"][0] == pytest.approx((2 * np.pi * 15.5 / 35e-6) ** 2, rel=0.01)
    assert shapes["pump"][1] < 1e-3 * shapes["pump"][0]


def test_resistor_shape_against_its_own_formula():
    params = parameters()
    offset = 2e6
    s = 2j * np.pi * offset
    z1, z2 = 1 / (s * params.c1_f), 1 / (s * params.c2_f)
    gain = params.icp_a * params.kvco_hz_per_v / params.ratio * (1 + s * params.r_ohm * params.c1_f) / (
        s ** 2 * (params.c1_f + params.c2_f) * (1 + s * params.r_ohm * params.c1_f * params.c2_f
                                                / (params.c1_f + params.c2_f)))
    expected = abs(z2 / (params.r_ohm + z1 + z2) * 2 * np.pi * params.kvco_hz_per_v / s / (1 + gain)) ** 2
    assert jitter.loop_shapes(params, np.array([offset]))["resistor"][0] == pytest.approx(expected, rel=1e-6)
    assert jitter.resistor_power(8.1e3, 25) == pytest.approx(4 * 1.380649e-23 * 298.15 * 8.1e3)


# integration

def test_integration_of_flat_and_inverse_square_spectra():
    frequency = np.logspace(3, 8, 51)
    flat = np.full(51, 1e-12)
    assert jitter.integrated(frequency, flat) == pytest.approx(1e-12 * (25e6 - 10e3), rel=1e-9)
    falling = 1e-2 / frequency ** 2
    assert jitter.integrated(frequency, falling) == pytest.approx(1e-2 * (1 / 10e3 - 1 / 25e6), rel=1e-9)
    inverse = 1e-6 / frequency
    assert jitter.integrated(frequency, inverse) == pytest.approx(1e-6 * np.log(2500), rel=1e-9)
    assert jitter.integrated(frequency, np.zeros(51)) == 0.0
    with pytest.raises(MeasurementError):
        jitter.integrated(frequency, -flat)
    with pytest.raises(MeasurementError):
        jitter.integrated(frequency[11:], flat[11:])
    with pytest.raises(MeasurementError):
        jitter.integrated(frequency, np.where(frequency > 1e6, np.nan, flat))


def test_jitter_known_answer():
    # -110 dBc/Hz flat from 10 kHz to 25 MHz at 775 MHz
    frequency = np.logspace(3, 8, 51)
    phase = np.full(51, 2 * 10 ** -11)
    expected = np.sqrt(2e-11 * (25e6 - 10e3)) / (2 * np.pi * 775e6)
    assert jitter.jitter_s(frequency, phase, 775e6) == pytest.approx(expected, rel=1e-9)
    assert jitter.ssb_dbc(2e-11) == pytest.approx(-110.0)


def test_largest_and_total_in_both_orders():
    assert jitter.largest({"ring": 1.0, "rail": 3.0}) == ("rail", 3.0)
    assert jitter.largest({"rail": 3.0, "ring": 1.0}) == ("rail", 3.0)
    assert jitter.total({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)
    assert jitter.total({"b": 4.0, "a": 3.0}) == pytest.approx(5.0)
    with pytest.raises(MeasurementError):
        jitter.total({"a": float("nan")})
    with pytest.raises(MeasurementError):
        jitter.largest({})


# noise run files

RAW = """Title: * noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise.m.xd0_0.msky130_fd_pr__pfet_01v8\tvoltage-density
\t3\tonoise_r.xfeed.xrf.rbody\tvoltage-density
Values:
 0\t1.0e3
\t5.0e-10
\t3.0e-10
\t4.0e-10
 1\t1.0e4
\t5.0e-11
\t4.0e-11
\t3.0e-11
"""


def test_raw_reader_and_contributions(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = jitterbench.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e3, 1e4])
    found = jitterbench.contributions(vectors)
    assert found["xd0_0"] == pytest.approx([3e-10, 4e-11])
    assert found["xfeed.xrf"] == pytest.approx([4e-10, 3e-11])


def test_raw_reader_refuses_garbled_and_missing(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t3.0e-11\n", ""))
    with pytest.raises(MeasurementError):
        jitterbench.read_raw(path)
    path.write_text(RAW.replace("4.0e-10", "nan"))
    with pytest.raises(MeasurementError):
        jitterbench.read_raw(path)
    with pytest.raises(MeasurementError):
        jitterbench.read_raw(tmp_path / "absent.raw")
    path.write_text(RAW.replace("\t4.0e-10\n", "\t1.0e-10\n"))
    with pytest.raises(MeasurementError):
        jitterbench.contributions(jitterbench.read_raw(path))


def test_feed_groups_need_every_named_source():
    found = {f"xfeed.{member}": np.array([1e-12]) for members in jitterbench.FEED_GROUPS.values()
             for member in members}
    found["xbias.xmn1"] = np.array([2e-12])
    found["xfeed.xmck"] = np.array([3e-12])
    groups = jitterbench.feed_groups(found)
    assert groups["bias"] == pytest.approx([4e-24])
    assert groups["other feed devices"] == pytest.approx([9e-24])
    assert groups["fixed source"] == pytest.approx([2e-24])
    del found["xfeed.xrf"]
    with pytest.raises(MeasurementError):
        jitterbench.feed_groups(found)


# netlist

def test_stage_devices_from_the_ring():
    text = (ROOT / "circuits" / "ring.spice").read_text()
    roles = [role for role, *_ in jitterbench.stage_devices(text)]
    assert roles == list(jitterbench.STAGE_ROLES.values())
    with pytest.raises(BenchError):
        jitterbench.stage_devices((ROOT / "circuits" / "vtoi.spice").read_text())
    with pytest.raises(BenchError):
        jitterbench.stage_devices(text.replace("XM0PP n0p n3n", "XM0PP n0p n2n"))
    with pytest.raises(BenchError):
        jitterbench.stage_devices(text.replace("XM0PN n0p n3n vss vss sky130_fd_pr__nfet_01v8 w=6",
                                               "XM0PN n0p n3n vss vss sky130_fd_pr__nfet_01v8 w=six"))


def test_stage_fingers_merge_into_one_device():
    fingers = """.subckt ring vdd vss vring n0p n0n n3p n3n
X1 n0p n3n vring vring sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=1 ps=7 w=4.5 l=0.15
X2 vring n3n n0p vring sky130_fd_pr__pfet_01v8 ad=2 pd=9 as=0.25 ps=1 w=9 l=0.15
X3 n0p n3n vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=6 l=0.15
X4 n0p n0n vring vring sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=6.75 l=0.15
X5 n0p n0n vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15
X6 n0p b0_n0p sky130_fd_pr__cap_mim_m3_1 l=3.2 w=3.2
.ends ring
"""
    devices = {role: rest for role, *rest in jitterbench.stage_devices(fingers)}
    # X2 has drain and source exchanged: its as and ps are the node side
    assert devices["inverter PMOS"] == ["pfet", "sky130_fd_pr__pfet_01v8",
                                        "w=13.5 l=0.15 ad=0.75 as=3 pd=4 ps=16"]
    assert devices["inverter NMOS"][2].startswith("w=6 l=0.15")
    with pytest.raises(BenchError):
        jitterbench.stage_devices(fingers.replace("w=9 l=0.15", "w=9 l=0.3"))


# the whole combination on made-up runs

def made_up_runs(rail_density=100e-12, pump_density=10e-12):
    frequency = np.logspace(3, 10, 71)
    kicks = 32
    phases = np.arange(kicks) / kicks
    devices = [(role, "pfet" if "PMOS" in role else "nfet", "model", "")
               for role in jitterbench.STAGE_ROLES.values()]
    device_noise = {"frequency": frequency}
    for p in range(kicks):
        for d, (_, kind, _, _) in enumerate(devices):
            device_noise[f"onoise.m.xd{p}_{d}.msky130_fd_pr__{kind}_01v8"] = np.full(71, 1e-12)
    device_noise["onoise_spectrum"] = np.full(71, 1e-12 * np.sqrt(kicks * len(devices)))
    members = [member for group in jitterbench.FEED_GROUPS.values() for member in group]
    feed = {"frequency": frequency}
    for member in members:
        feed[f"onoise.m.xfeed.{member}.msky130_fd_pr__pfet_01v8"] = np.full(71, 1e-30)
    feed["onoise.m.xfeed.xmvo.msky130_fd_pr__pfet_01v8"] = np.full(71, rail_density)
    feed["onoise_spectrum"] = np.sqrt(sum(value ** 2 for key, value in feed.items() if key != "frequency"))
    pump = {"frequency": frequency, "onoise_spectrum": np.full(71, pump_density)}
    return {"params": parameters(), "band": 1, "lock": 0.9, "vring": 1.3, "devices": devices,
            "rail": {"gain": 4e11, "resistance": 240.0, "frequency": 776e6},
            "isf": {"phases": phases, "delays": np.zeros(kicks), "frequency": 776e6},
            "device_noise": device_noise, "feed_noise": feed, "pump_noise": pump, "cpu_s": {}}


def test_estimate_takes_a_rail_source_through_the_rail_gain_and_the_loop():
    from scipy.integrate import quad

    measured = made_up_runs()
    offsets, sources, free = jitterbench.estimate(measured, 25.0)
    figures, _ = jitterbench.figures(measured, offsets, sources, free)

    params = measured["params"]

    def phase(offset):
        return (4e11 / offset) ** 2 * 1e-20 * jitter.loop_shapes(params, np.array([offset]))["ring"][0]

    integral = sum(quad(phase, low, high, limit=200)[0] for low, high in ((1e4, 1e5), (1e5, 1e6), (1e6, 25e6)))
    expected = np.sqrt(integral) / (2 * np.pi * 775e6) * 1e12
    assert figures["rj_rail_v_to_i_output_mirror_ps"] == pytest.approx(expected, rel=0.01)
    assert figures["free_ring_rail_1mhz_dbc"] == pytest.approx(10 * np.log10(0.5 * (4e11 / 1e6) ** 2 * 1e-20),
                                                              abs=0.05)

    # twice the density is twice the jitter, and the total is the rms sum
    doubled = made_up_runs(rail_density=200e-12)
    offsets, sources, free = jitterbench.estimate(doubled, 25.0)
    twice, _ = jitterbench.figures(doubled, offsets, sources, free)
    assert twice["rj_rail_v_to_i_output_mirror_ps"] == pytest.approx(2 * expected, rel=0.01)
    parts = [figures[name] for name in ("rj_ring_nodes_ps", "rj_rail_ps", "rj_pump_ps", "rj_filter_ps")]
    assert figures["rj_ps"] == pytest.approx(np.sqrt(np.sum(np.square(parts))), rel=1e-9)


def test_estimate_charges_a_pmos_with_the_rail_it_draws_from():
    # with a flat node ISF of zero only the PMOS see a sensitivity, 2 pi times the rail gain
    measured = made_up_runs()
    offsets, sources, free = jitterbench.estimate(measured, 25.0)
    figures, _ = jitterbench.figures(measured, offsets, sources, free)
    assert figures["rj_ring_nodes_inverter_nmos_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["rj_ring_nodes_inverter_pmos_ps"] > 0
    pmos = free["ring nodes"][np.argmin(np.abs(offsets - 1e6))]
    assert pmos == pytest.approx(2 * 8 * (2 * np.pi * 4e11) ** 2 * 1e-24 / (2 * np.pi * 1e6) ** 2, rel=0.02)
