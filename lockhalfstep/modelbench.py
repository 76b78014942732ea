"""The model bench: measure the blocks at the corner, run the loop model, give its figures."""

import re

import numpy as np

from model import loop, rules

from . import blocks
from .spice import BenchError, run_ngspice

RATIO = 15.5

# the plan's first-cut loop: 35 uA, 8.1 kOhm, 510 MHz/V at N = 15.5
TYPICAL_GAIN = 35e-6 * 510e6 * 8.1e3 / 15.5


# parts that set the divider's alternation, as the spur's source names them
SPUR_PARTS = (("1/1.5 cell", "halfstep"), ("strobe", "strobe"), ("taps", "phasebuf"))


def extracted_cells(netlist_text):
    """Cells of a signoff netlist that come from a layout.

    signoff heads an extracted subcircuit with '* NAME, extracted by ...' and a schematic one
    with '* NAME' alone.
    """
    found = set()
    for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text):
        if re.search(rf"(?im)^\*\s*{re.escape(name)}, extracted by\b", netlist_text):
            found.add(name.lower())
    return found


def _joined(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def spur_source(netlist_text):
    """Where spur_half_ref comes from, with what is extracted in this run."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    missing = [cell for _, cell in SPUR_PARTS if cell not in defined]
    if missing:
        raise BenchError(f"the netlist does not define {', '.join(missing)}")
    extracted = extracted_cells(netlist_text)
    drawn = [part for part, cell in SPUR_PARTS if cell in extracted]
    plain = [part for part, cell in SPUR_PARTS if cell not in extracted]
    groups = [f"the extracted {_joined(drawn)}"] if drawn else []
    groups += [f"the schematic {_joined(plain)}"] if plain else []
    return "the model, with " + " and ".join(groups)


class Measured:
    """Everything the bench measured at one corner, with the CPU seconds of each run."""

    def __init__(self):
        self.cpu_s = {}
        self.values = {}


def _run(corner, deck, name, measured, log):
    text, cpu_s = run_ngspice(deck, corner.folder, name)
    measured.cpu_s[name] = cpu_s
    print(f"{name}: {cpu_s / 60:.2f} CPU minutes", file=log)
    return text


def point_times():
    """Middle of the window in which each band point is measured, for the drift correction."""
    return [end - 0.5 * blocks.WINDOW_S for _, end in blocks.segment_times()]


def settled_curves(early, drift):
    """Band points moved to the settled frame by the drift share at the time each was taken."""
    shares = np.interp(point_times(), drift[:, 0], drift[:, 1])
    return {code: np.column_stack([points[:, 0], points[:, 1] / (1 + shares)])
            for code, points in early.items()}


def search_for(curves, vdd, ratio):
    rows = loop.searched_bands(curves, vdd)
    row = next(r for r in rows if r["ratio"] == ratio)
    if row["missed"]:
        raise BenchError(f"the searched band {row['band']} cannot hold N = {ratio} inside the window")
    return row, rows


def measure(corner, log):
    """Block measurements at the corner and the model's parameters at N = 15.5 in the searched band."""
    measured = Measured()
    vdd = corner.vdd
    target = RATIO * loop.REFERENCE_HZ

    # filter passives
    parts = blocks.filter_passives(corner.netlist.read_text())
    text = _run(corner, blocks.passives_deck(corner, parts), "passives", measured, log)
    passives = blocks.read_passives(text, parts)

    # band curves, then drift at the first guess of the lock point
    _run(corner, blocks.bands_deck(corner), "bands", measured, log)
    early = blocks.read_bands(corner.folder, vdd)
    first, _ = search_for(early, vdd, RATIO)
    _run(corner, blocks.drift_deck(corner, first["band"], first["lock_v"], target), "drift", measured, log)
    drift = blocks.read_drift(corner.folder, vdd)
    curves = settled_curves(early, drift)
    chosen, rows = search_for(curves, vdd, RATIO)
    band, lock = chosen["band"], chosen["lock_v"]

    # pump, standby and wake at the lock point
    _run(corner, blocks.pump_deck(corner, lock), "pump", measured, log)
    pump = blocks.read_pump(corner.folder, vdd)
    deck, entry, wake_at = blocks.standby_deck(corner, lock)
    _run(corner, deck, "standby", measured, log)
    standby = blocks.read_standby(corner.folder, entry, wake_at)
    supply = standby_supply(corner, band, lock, measured, log)
    deck, run_s = blocks.wake_deck(corner, band, lock, RATIO)
    _run(corner, deck, "wake", measured, log)
    wake = blocks.read_wake(corner.folder, vdd, run_s)

    ring = loop.Ring(loop.Parameters(1, 1, 1, 1, 1, 0, curves[band][:, 0], curves[band][:, 1], 1, vdd))
    kvco = float(ring.slope(lock))
    params = loop.Parameters(
        r_ohm=passives["r"], c1_f=passives["c1"], c2_f=passives["c2"],
        i_up_a=pump["i_up_a"], i_down_a=pump["i_down_a"], on_time_s=pump["overlap_s"],
        curve_v=curves[band][:, 0], curve_hz=curves[band][:, 1], kvco_hz_per_v=kvco,
        vdd=vdd, ratio=RATIO, drift=drift)
    measured.values = {"passives": passives, "curves": curves, "early": early, "drift": drift,
                       "band": band, "lock_v": lock, "pump": pump, "standby": standby, "supply": supply,
                       "wake": wake, "rows": rows}
    return params, measured


def standby_supply(corner, band, lock, measured, log):
    """Supply current of the whole PLL in standby, and each block's share of it from the split run."""
    deck, _ = blocks.standby_supply_deck(corner, band, lock, RATIO)
    _run(corner, deck, "standby_supply", measured, log)
    whole = blocks.read_standby_supply(corner.folder / "standby_supply.txt", corner.vdd)
    deck, groups = blocks.standby_supply_deck(corner, band, lock, RATIO, split=True)
    _run(corner, deck, "standby_split", measured, log)
    split = blocks.read_standby_supply(corner.folder / "standby_split.txt", corner.vdd, groups)
    blocks.check_split(whole, split)
    return whole | {"blocks_a": split["blocks_a"]}


def standby_source(netlist_text):
    """What the standby figures were simulated on, with what is extracted in this run."""
    extracted = extracted_cells(netlist_text)
    defined = [name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)]
    plain = [name for name in defined if name not in extracted]
    if not defined:
        raise BenchError("the netlist defines no cell")
    groups = [f"the schematic {_joined(plain)}"] if plain else []
    groups += [f"the extracted {_joined(sorted(extracted))}"] if extracted else []
    return (f"the whole PLL (circuits/pll.spice) at transistor level, held at its standby pins with "
            f"vctrl at the lock voltage of N = {RATIO}: {' and '.join(groups)}")


def plan_name(ratio):
    """Figure prefix of one code of the frequency plan (N = 9.5 gives plan_n09p5)."""
    doubled = round(2 * ratio)
    if abs(doubled - 2 * ratio) > 1e-9 or not 16 <= doubled <= 31:
        raise BenchError(f"N = {ratio} is no code of the plan")
    return f"plan_n{doubled // 2:02d}p{5 * (doubled % 2)}"


def plan_figures(rows):
    """Searched band, lock voltage and margin of every code as figures.

    A code with no lock point inside the window prints reached = 0 and no lock voltage or margin,
    because any number there would read as a lock point.
    """
    ratios = [row["ratio"] for row in rows]
    if sorted(ratios) != [doubled / 2 for doubled in range(16, 32)]:
        raise BenchError(f"the search gave codes {ratios}, not the 16 codes of N = 8 to 15.5")
    figures = {}
    for row in rows:
        name = plan_name(row["ratio"])
        reached = row["lock_v"] is not None and row["margin_vdd"] is not None
        figures[f"{name}_band"] = row["band"]
        figures[f"{name}_cal_fail"] = int(bool(row["cal_fail"]))
        figures[f"{name}_reached"] = int(reached)
        if reached:
            figures[f"{name}_lock_v"] = row["lock_v"]
            figures[f"{name}_margin_vdd"] = row["margin_vdd"]
    return figures


def standby_figures(supply):
    """Each block's supply current in standby, as standby_ring_ua and so on."""
    return {f"standby_{group}_ua": current * 1e6 for group, current in supply["blocks_a"].items()}


def figures(params, measured, log):
    values = measured.values
    pump, standby, wake, supply = values["pump"], values["standby"], values["wake"], values["supply"]
    phase_margin, crossover = loop.margins(params)
    spur_ref, ripple_ref = loop.reference_spur_dbc(params, *pump["cycle"])
    spur_half, ripple_half = loop.half_reference_spur_dbc(params, wake["alternation_s"])

    relock_limit_s = 10e-6
    relock = loop.relock_s(params, standby["total_v"], wake["start_error_s"], stop_s=relock_limit_s)
    if relock is None:
        print(f"relock: phase error still over 200 ps {relock_limit_s * 1e6:.0f} us after wake",
              file=log)
        relock = relock_limit_s

    acquire = loop.acquisition_s(params, rules.V_MID * params.vdd)
    if acquire is None:
        raise BenchError("the model does not acquire lock from v_mid within 20 us")
    search = rules.search_time_s()

    rows = values["rows"]
    missed = [row for row in rows if row["missed"]]
    inside = [row["margin_vdd"] for row in rows if row["margin_vdd"] is not None]
    for row in rows:
        lock = "none" if row["lock_v"] is None else f"{row['lock_v']:.3f} V"
        margin = "" if row["margin_vdd"] is None else f", {row['margin_vdd']:.3f} vdd inside"
        print(f"N = {row['ratio']:4.1f}: band {row['band']}, lock {lock}{margin}"
              + (", cal_fail" if row["cal_fail"] else ""), file=log)

    return {
        "bandwidth_mhz": loop.bandwidth_hz(params) / 1e6,
        "peaking_db": loop.peaking_db(params),
        "spur_25mhz_dbc": spur_half,
        "spur_50mhz_dbc": spur_ref,
        "relock_us": relock * 1e6,
        "unreachable_codes": len(missed),
        "least_margin_vdd": min(inside) if inside else 0.0,
        "margin_short_codes": loop.margin_shortfalls(rows),
        "phase_margin_deg": phase_margin,
        "crossover_mhz": crossover / 1e6,
        "kvco_mhz_per_v": params.kvco_hz_per_v / 1e6,
        "icp_ua": params.icp_a * 1e6,
        "pump_mismatch_pct": 100 * (params.i_up_a - params.i_down_a) / params.icp_a,
        "on_time_ps": params.on_time_s * 1e12,
        "loop_gain_ratio": params.icp_a * params.kvco_hz_per_v * params.r_ohm / RATIO / TYPICAL_GAIN,
        "band": values["band"],
        "lock_voltage_v": values["lock_v"],
        "r_kohm": params.r_ohm / 1e3,
        "c1_pf": params.c1_f * 1e12,
        "c2_pf": params.c2_f * 1e12,
        "drift_pct": 100 * (values["drift"][-1, 1] - values["drift"][0, 1]),
        "standby_droop_mv": standby["droop_v"] * 1e3,
        "iso_kicks_mv": (standby["entry_kick_v"] + standby["wake_kick_v"]) * 1e3,
        "ring_restart_ns": wake["restart_s"] * 1e9,
        "divider_start_error_ns": wake["start_error_s"] * 1e9,
        "divider_alternation_ps": wake["alternation_s"] * 1e12,
        "divider_alternation_sigma_ps": wake["alternation_sigma_s"] * 1e12,
        "ripple_50mhz_uv": ripple_ref * 1e6,
        "ripple_25mhz_uv": ripple_half * 1e6,
        "search_us": search * 1e6,
        "acquire_us": acquire * 1e6,
        "cold_start_us": (rules.start_wait_s() + search + acquire) * 1e6,
        "locked_flag_us": (rules.start_wait_s() + search + acquire + rules.lock_time_s()) * 1e6,
        "lock_window_us": rules.LOCK_CYCLES / loop.REFERENCE_HZ * 1e6,
        "standby_current_ua": supply["current_a"] * 1e6,
        "standby_power_uw": supply["power_w"] * 1e6,
        "cpu_minutes": sum(measured.cpu_s.values()) / 60,
    } | standby_figures(supply) | plan_figures(rows)

