"""Closed-loop tests of lhs_ctrl around the loop stand-in, held to model/rules.py."""

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge

from bench import (ADDR_BAND, ADDR_CTRL, ADDR_DIV, ADDR_STATUS, CTRL_AUTORECAL, CTRL_BAND_MANUAL, CTRL_ENABLE,
                   CTRL_RECALIBRATE, CTRL_STANDBY, STATE_CAL_FAIL, STATE_CLOSED, STATE_LOAD, STATE_PARKED,
                   STATE_STANDBY, LEVEL_SHARES, Bench, value)
from loop_model import BIAS_SETTLED_S, PERIOD_PS, REFERENCE_HZ, ratio
from model import rules

CORNERS = ["tt", "ss", "ff"]
CODES = list(range(16))
SETTLE_CYCLES = round(rules.SEARCH_SETTLE_S * 1e12 / PERIOD_PS)


async def started(dut, corner, n_code=15, control=None):
    """Bench out of reset, with DIV (and CTRL) written during the bias wait."""
    bench = Bench(dut, corner)
    await bench.start()
    await bench.write(ADDR_DIV, n_code)
    if control is not None:
        await bench.write(ADDR_CTRL, control)
    return bench


async def locked_bench(dut, corner, n_code, control=CTRL_ENABLE):
    bench = await started(dut, corner, n_code, control)
    await bench.until_calibrated()
    await bench.until_locked()
    return bench


def rules_band(bench, n_code):
    """The band rules.py picks from the stand-in's settled curves, without the logic's counts."""
    n = ratio(n_code)

    def count(code, level):
        share = LEVEL_SHARES[level]
        return rules.search_count(bench.model.settled_hz(code, bench.model.window_volts(share)) / n)

    return rules.search_band(count)


def rules_outcomes(bench, n_code):
    """Every (band, cal_fail) that rules.py can give on the settled curves when each count may
    read one more than whole cycles, as a window that starts at an arbitrary phase does."""
    n = ratio(n_code)

    def whole(code, level):
        share = LEVEL_SHARES[level]
        return rules.search_count(bench.model.settled_hz(code, bench.model.window_volts(share)) / n)

    outcomes = set()
    for extras in range(16):
        taken = []

        def count(code, level):
            taken.append((code, level))
            return whole(code, level) + ((extras >> (len(taken) - 1)) & 1)

        result = rules.search_band(count)
        outcomes.add((result.band, result.cal_fail))
    return outcomes


def check_search(bench, n_code, what):
    """The last search against rules.py on the settled curves; returns it or None."""
    search = bench.searches[-1] if bench.searches else None
    if bench.check(search is not None, f"{what}: no band search"):
        bench.check(search["n"] == ratio(n_code), f"{what}: searched at N = {search['n']}")
        outcomes = rules_outcomes(bench, n_code)
        bench.check((search["band"], search["fail"]) in outcomes,
                    f"{what}: band {search['band']} fail {search['fail']}, rules.py {sorted(outcomes)}")
    return search


# every ratio at every corner

@cocotb.test()
@cocotb.parametrize(corner=CORNERS, n_code=CODES)
async def lock_every_code(dut, corner, n_code):
    bench = await locked_bench(dut, corner, n_code)
    search = check_search(bench, n_code, f"N = {ratio(n_code)}")
    bench.check(search is not None and not search["fail"], f"cal_fail at N = {ratio(n_code)}")
    share = bench.check_locked_on_target(f"N = {ratio(n_code)}")
    await bench.cycles(2 * rules.LOCK_CYCLES)
    bench.check(bench.locked == 1, "locked dropped after lock")
    dut._log.info(f"{corner} N = {ratio(n_code)}: band {search and search['band']}, vctrl {share:.3f} of vdd, "
                  f"closed at cycle {bench.closed_cycles[-1]}, windows {bench.lock_windows}")
    bench.finish()


# registers

@cocotb.test()
async def registers(dut):
    bench = Bench(dut, "tt")
    await bench.start()
    bench.check(await bench.read(ADDR_CTRL) == CTRL_ENABLE, "CTRL after reset")
    bench.check(await bench.read(ADDR_DIV) == 0x0F, "DIV after reset")
    status = await bench.read(ADDR_STATUS)
    bench.check(status & 0x0F == 0, f"STATUS flags after reset {status:#04x}")
    await bench.write(ADDR_DIV, 0x05)
    bench.check(await bench.read(ADDR_DIV) == 0x05, "DIV read back")
    await bench.write(ADDR_BAND, 0x06)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_AUTORECAL)
    bench.check(await bench.read(ADDR_CTRL) == CTRL_ENABLE | CTRL_AUTORECAL, "CTRL read back")
    bench.check(await bench.read(0x7) == 0, "unused address reads 0")
    bench.finish()


@cocotb.test()
async def div_write_out_of_reset(dut):
    n_code = 4
    bench = Bench(dut, "tt")
    await bench.start()
    await bench.write(ADDR_DIV, n_code, at_once=True)
    written = await bench.read(ADDR_DIV)
    bench.check(written == n_code, f"DIV reads {written:#04x} after a write in the first cycle out of reset")
    await bench.until_calibrated()
    check_search(bench, n_code, "after the first-cycle DIV write")
    await bench.until_locked()
    bench.check_locked_on_target("after the first-cycle DIV write")
    dut._log.info(f"first-cycle DIV write: {bench.apb_waits[0]} wait states")
    bench.finish()


# the first search count on either side of the too-fast threshold

@cocotb.test()
@cocotb.parametrize(count=[rules.too_fast_above(), rules.too_fast_above() + 1])
async def too_fast_threshold(dut, count):
    n_code = 15
    bench = Bench(dut, "tt")
    band = 3
    # A few hundredths of a cycle above the whole count, so a window at any phase but the
    # rarest reads exactly count.
    cycles = count + 0.02
    middle = bench.model.settled_hz(band, bench.model.window_volts(rules.V_MID))
    bench.model.scale = cycles * REFERENCE_HZ * ratio(n_code) / rules.SEARCH_CYCLES / middle
    await bench.start()
    await bench.write(ADDR_DIV, n_code)
    await bench.until_calibrated()
    search = bench.searches[-1] if bench.searches else None
    if bench.check(search is not None and len(search["counts"]) >= 2, "no band search"):
        first, second = search["counts"][:2]
        bench.check(first == (band, "v_mid", count), f"first count {first}, expected {(band, 'v_mid', count)}")
        fast = count > rules.too_fast_above()
        bench.check(second[0] == (5 if fast else 1),
                    f"count {count} at band {band} went on to band {second[0]}")
    dut._log.info(f"count {count} at band {band}: search {search and search['counts']}")
    bench.finish()


# targets that no band reaches

def scale_for_above(bench, n_code):
    """Scale that leaves band 0 at v_hi 4 % short of the target."""
    top = bench.model.settled_hz(0, bench.model.window_volts(rules.V_HI))
    return 0.96 * ratio(n_code) * REFERENCE_HZ / top


def scale_for_below(bench, n_code):
    """Scale that puts band 7 at v_lo 25 % above the target."""
    bottom = bench.model.settled_hz(7, bench.model.window_volts(rules.V_LO))
    return 1.25 * ratio(n_code) * REFERENCE_HZ / bottom


@cocotb.test()
@cocotb.parametrize(reason=["above", "below"])
async def unreachable_target(dut, reason):
    n_code = 15 if reason == "above" else 0
    bench = Bench(dut, "tt")
    bench.model.scale = (scale_for_above if reason == "above" else scale_for_below)(bench, n_code)
    await bench.start()
    await bench.write(ADDR_DIV, n_code)
    await bench.until_calibrated()
    search = bench.searches[-1] if bench.searches else None
    if bench.check(search is not None, "no band search"):
        bench.check(search["fail"] and search["reason"] == reason,
                    f"search fail {search['fail']} ({search['reason']}), expected {reason}")
    status = await bench.read(ADDR_STATUS)
    bench.check(status >> 4 == STATE_CAL_FAIL, f"state {status >> 4}, expected CAL_FAIL")
    bench.check(status & 0x0C == 0x08, f"cal_fail and cal_done read {status:#04x}")
    await bench.cycles(4 * rules.LOCK_CYCLES)
    ended = search["cycle"] if search is not None else 0
    opened = [index for index, controls in enumerate(bench.trace[ended + 2:])
              if controls.cp_en or controls.div_run or (controls.preset == 0 and not controls.iso)]
    bench.check(not opened, f"loop closed after cal_fail at {len(opened)} cycles")
    bench.check(bench.locked == 0, "locked after cal_fail")
    bench.finish()


# a band that tops out just short of the target never reads locked

@cocotb.test()
async def slip_short_never_locked(dut):
    n_code = 15
    bench = Bench(dut, "tt")
    band = 1
    top = bench.model.settled_hz(band, bench.model.window_volts(rules.V_HI))
    bench.model.band_scale[band] = 0.997 * ratio(n_code) * REFERENCE_HZ / top
    await bench.start()
    await bench.write(ADDR_DIV, n_code)
    await bench.write(ADDR_BAND, band)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_BAND_MANUAL)
    await bench.until_calibrated()
    await bench.cycles(16 * rules.LOCK_CYCLES)
    bench.check(all(value == 0 for value in bench.locked_history), "read locked while slipping 0.3 % short")
    bench.check(len(bench.lock_windows) >= 12, f"only {len(bench.lock_windows)} windows")
    dut._log.info(f"slipping band {band}: windows {bench.lock_windows}")
    bench.finish()


# a band that misses the target by two counts a window, from either side

@cocotb.test()
@cocotb.parametrize(side=["short", "over"])
async def slip_two_counts(dut, side):
    n_code = 15
    bench = Bench(dut, "tt")
    band = 1
    target = ratio(n_code) * REFERENCE_HZ
    if side == "short":
        edge = bench.model.settled_hz(band, bench.model.window_volts(rules.V_HI))
        bench.model.band_scale[band] = (1 - 2 / rules.LOCK_CYCLES) * target / edge
    else:
        edge = bench.model.settled_hz(band, bench.model.window_volts(rules.V_LO))
        bench.model.band_scale[band] = (1 + 2 / rules.LOCK_CYCLES) * target / edge
    await bench.start()
    await bench.write(ADDR_DIV, n_code)
    await bench.write(ADDR_BAND, band)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_BAND_MANUAL)
    await bench.until_calibrated()
    await bench.write(ADDR_STATUS, 0x02)
    start = len(bench.lock_windows)
    await bench.cycles(8 * rules.LOCK_CYCLES)
    errors = [window[3] for window in bench.lock_windows[start:]]
    bench.check(any(abs(error) == 2 for error in errors), f"no window off by exactly two: {errors}")
    bench.check(bench.lost_lock == 1, "lost_lock clear after windows off by two")
    bench.check(all(value == 0 for value in bench.locked_history), "read locked while two counts off")
    dut._log.info(f"two counts {side}: windows {bench.lock_windows}")
    bench.finish()


# a locked loop whose band drifts short of the target

@cocotb.test()
@cocotb.parametrize(short=[0.001, 0.003])
async def drift_sets_lost_lock(dut, short):
    n_code = 15
    bench = Bench(dut, "tt")
    band = 1
    target = ratio(n_code) * REFERENCE_HZ
    top = bench.model.settled_hz(band, bench.model.window_volts(rules.V_HI))
    bench.model.band_scale[band] = 1.01 * target / top
    await bench.start()
    await bench.write(ADDR_DIV, n_code)
    await bench.write(ADDR_BAND, band)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_BAND_MANUAL)
    await bench.until_calibrated()
    await bench.until_locked()
    await bench.write(ADDR_STATUS, 0x02)
    start = len(bench.lock_windows)

    # the band's top falls from 1 % above the target to just short of it over 20 us
    ramp = 1000
    for step in range(1, ramp + 1):
        bench.model.band_scale[band] = (1.01 + (-short - 0.01) * step / ramp) * target / top
        await bench.cycles(1)
    await bench.until(lambda: bench.lost_lock == 1, 24 * rules.LOCK_CYCLES, "lost_lock")
    dut._log.info(f"{100 * short} % short: windows {bench.lock_windows[start:]}")
    bench.finish()


# standby

def first_cycle(trace, start, condition):
    for index in range(start, len(trace)):
        if condition(trace[index]):
            return index
    return None


@cocotb.test()
async def standby_mid_window(dut):
    bench = await locked_bench(dut, "tt", 15)
    await bench.write(ADDR_STATUS, 0x02)
    last_window = bench.lock_windows[-1][0]
    await bench.until(lambda: bench.cycle >= last_window + 100, 2 * rules.LOCK_CYCLES, "mid-window")
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_STANDBY)
    entry = bench.cycle
    await bench.until(lambda: bench.state == STATE_STANDBY, 10, "standby")
    await bench.cycles(2500)
    await bench.write(ADDR_CTRL, CTRL_ENABLE)
    wake = bench.cycle
    await bench.cycles(6 * rules.LOCK_CYCLES)

    trace = bench.trace
    pump_off = first_cycle(trace, entry, lambda c: not c.cp_en)
    ring_off = first_cycle(trace, entry, lambda c: not c.ring_en)
    bench.check(pump_off is not None and ring_off == pump_off + 1,
                f"pump off at {pump_off}, ring off at {ring_off}: expected one cycle apart")
    if ring_off is not None:
        held = trace[ring_off]
        bench.check(held.iso and not held.div_run and held.preset == 0,
                    "filter isolated, divider held and no preset in standby")
    ring_on = first_cycle(trace, wake, lambda c: c.ring_en)
    released = first_cycle(trace, wake, lambda c: c.div_run)
    if bench.check(ring_on is not None and released is not None, "no wake"):
        bench.check(released == ring_on + 2, f"ring on at {ring_on}, run released at {released}")
        bench.check(trace[released].cp_en and not trace[released].iso and not trace[released - 1].cp_en,
                    "pump and filter released on the edge that releases the divider")
    short = [window for window in bench.lock_windows if window[1] == rules.WAKE_CYCLES]
    bench.check(len(short) == 1, f"{len(short)} wake windows")
    bench.check(bench.lost_lock == 0, "lost_lock after standby")
    bench.check(bench.locked == 1, "not locked after wake")
    bench.check_locked_on_target("after wake")
    dut._log.info(f"standby: windows {bench.lock_windows[-6:]}")
    bench.finish()


# DIV writes

@cocotb.test()
async def div_write_while_locked(dut):
    bench = await locked_bench(dut, "tt", 15)
    searches = len(bench.searches)
    leads = len(bench.preset_leads)
    await bench.write(ADDR_DIV, 4)
    write = bench.cycle
    await bench.until(lambda: len(bench.searches) > searches, 1000, "recalibration")
    opened = first_cycle(bench.trace, write, lambda c: not c.cp_en)
    bench.check(opened is not None and opened - write <= 6, "loop not opened for the recalibration")

    # from lock the first count has the shortest lead of all, the one the preset bench uses
    first_lead = bench.preset_leads[leads] if len(bench.preset_leads) > leads else None
    shortest = round(rules.count_window_s(rules.SEARCH_LEVEL, REFERENCE_HZ)[0] * REFERENCE_HZ)
    bench.check(first_lead == (rules.SEARCH_LEVEL, shortest),
                f"first count after the recalibration: {first_lead}, rules.py {shortest} cycles")
    await bench.until_locked()
    check_search(bench, 4, "after the DIV write")
    bench.check(bench.controls.n_code == 4, "n_code not applied")
    bench.check_locked_on_target("after the DIV write")
    bench.finish()


@cocotb.test()
async def div_write_in_standby(dut):
    bench = await locked_bench(dut, "tt", 15)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_STANDBY)
    await bench.until(lambda: bench.state == STATE_STANDBY, 10, "standby")
    searches = len(bench.searches)
    await bench.write(ADDR_DIV, 9)
    await bench.cycles(500)
    bench.check(bench.state == STATE_STANDBY, f"state {bench.state} after a DIV write in standby")
    bench.check(bench.controls.n_code == 15 and not bench.controls.ring_en, "DIV write acted in standby")
    bench.check(len(bench.searches) == searches, "searched in standby")
    await bench.write(ADDR_CTRL, CTRL_ENABLE)
    wake = bench.cycle
    await bench.until(lambda: len(bench.searches) > searches, 1200, "search after wake")
    closed_early = first_cycle(bench.trace, wake, lambda c: c.cp_en)
    bench.check(closed_early is None, f"loop closed at {closed_early} before the search ended")
    await bench.until_locked()
    check_search(bench, 9, "after wake")
    bench.check_locked_on_target("after wake")
    bench.finish()


# A recalibration asked for in standby, with the write that ends it, or while the ring restarts
# must keep the pump off until its search has ended.

STANDBY_PHASES = {"standby": 2, "wake": 2, "waking": 3}


@cocotb.test()
@cocotb.parametrize(timing=["standby", "wake", "waking"])
async def recalibrate_on_wake(dut, timing):
    n_code = 15
    bench = await locked_bench(dut, "tt", n_code)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_STANDBY)
    await bench.until(lambda: bench.state == STATE_STANDBY, 10, "standby")
    asleep = bench.cycle
    searches = len(bench.searches)
    await bench.cycles(200)

    if timing == "standby":
        await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_STANDBY | CTRL_RECALIBRATE)
    elif timing == "wake":
        await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_RECALIBRATE)
    else:
        await bench.write(ADDR_CTRL, CTRL_ENABLE)
        await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_RECALIBRATE, at_once=True)

    # the standby phase on the edge that hands the request to the sequencer
    await ReadOnly()
    phase = int(dut.u_standby_ctrl.phase.value)
    bench.check(int(dut.u_regs.recal_request.value) == 1 and phase == STANDBY_PHASES[timing],
                f"request met standby phase {phase}, expected {STANDBY_PHASES[timing]}")
    if timing == "standby":
        await bench.cycles(100)
        await bench.write(ADDR_CTRL, CTRL_ENABLE)

    await bench.until(lambda: len(bench.searches) > searches, 1500, "search after wake")
    ended = bench.searches[-1]["cycle"] if len(bench.searches) > searches else bench.cycle
    pumped = [index for index in range(asleep, ended + 1) if bench.trace[index].cp_en]
    bench.check(not pumped, f"pump on at cycles {pumped[:4]} between standby and the end of the search")
    await bench.until_locked()
    check_search(bench, n_code, f"recalibration {timing}")
    bench.check_locked_on_target(f"recalibration {timing}")
    bench.finish()


# calibrated cold, running hot: the band moves up to 12 % after calibration

def lock_share(bench, n_code, band):
    """Where in the window the stand-in's band reaches the target, as a share of vdd."""
    target = ratio(n_code) * REFERENCE_HZ
    low, high = bench.model.window_volts(rules.V_LO), bench.model.window_volts(rules.V_HI)
    for _ in range(40):
        middle = (low + high) / 2
        if bench.model.settled_hz(band, middle) < target:
            low = middle
        else:
            high = middle
    return low / bench.model.vdd


def tightest_code(bench, move):
    """The ratio whose lock voltage sits nearest the window edge that the move pushes it to."""
    def room(n_code):
        share = lock_share(bench, n_code, rules_band(bench, n_code).band)
        return rules.V_HI - share if move < 1 else share - rules.V_LO
    return min(CODES, key=room)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, move=[0.88, 1.12])
async def band_drift(dut, corner, move):
    probe = Bench(dut, corner)
    n_code = tightest_code(probe, move)
    bench = await locked_bench(dut, corner, n_code, CTRL_ENABLE | CTRL_AUTORECAL)
    await bench.write(ADDR_STATUS, 0x02)
    calibrated = bench.searches[-1]["band"]
    searches = len(bench.searches)
    ramp = 2000
    for step in range(1, ramp + 1):
        bench.model.scale = 1 + (move - 1) * step / ramp
        await bench.cycles(1)
    await bench.cycles(4 * rules.LOCK_CYCLES)
    recalibrated = len(bench.searches) > searches
    if recalibrated:
        bench.check(bench.lost_lock == 1, "recalibrated without a lost lock")
        await bench.until_calibrated()
        search = check_search(bench, n_code, "after the drift")
        if search is not None and search["fail"]:
            await bench.cycles(rules.LOCK_CYCLES)
            bench.check(bench.state == STATE_CAL_FAIL and not bench.controls.cp_en,
                        "loop not left open after cal_fail")
        else:
            await bench.until_locked()
    else:
        bench.check(bench.lost_lock == 0, "lost_lock without a recalibration")
        bench.check(bench.controls.band == calibrated, "band changed without a search")
    answer = "held"
    if recalibrated:
        result = bench.searches[-1]
        answer = f"lost lock, recalibrated: {'cal_fail (' + result['reason'] + ')' if result['fail'] else 'band ' + str(result['band'])}"
    if not (recalibrated and bench.searches[-1]["fail"]):
        bench.check(bench.locked == 1, "not locked after the drift")
        share = bench.check_locked_on_target("after the drift")
        answer += f", vctrl {share:.3f} of vdd"
    dut._log.info(f"{corner} N = {ratio(n_code)} band {calibrated}, curves x{move}: {answer}")
    bench.finish()


# start order

@cocotb.test()
async def start_order(dut):
    bench = await locked_bench(dut, "ss", 15)
    trace = bench.trace
    bias_on = first_cycle(trace, 0, lambda c: c.bias_en)
    ring_on = first_cycle(trace, 0, lambda c: c.ring_en)
    if bench.check(None not in (bias_on, ring_on) and bench.count_starts, "no start-up"):
        bench.check((ring_on - bias_on) * PERIOD_PS * 1e-12 >= BIAS_SETTLED_S,
                    f"ring started {ring_on - bias_on} cycles after the bias")
        first = bench.count_starts[0] - 2
        bench.check(first - ring_on >= SETTLE_CYCLES,
                    f"first count {first - ring_on} cycles after the ring started")
        bench.check(abs(bench.gate_at_count[0] - 1) < 1e-3,
                    f"ring's filtered bias at {bench.gate_at_count[0]:.4f} of its final value at the first count")
        bench.check(not any(c.cp_en for c in trace[:bench.searches[0]["cycle"]]), "pump on before the search ended")
    bench.finish()


# register misuse and the other controls

async def until_counting(bench, counts):
    await bench.until(lambda: len(bench.count_starts) >= counts and bench.state == 4, 1500, "search count")


@cocotb.test()
async def band_write_mid_search(dut):
    bench = await started(dut, "tt", 15)
    await until_counting(bench, 2)
    await bench.write(ADDR_BAND, 6)
    await bench.until_calibrated()
    await bench.until_locked()
    bench.check(len(bench.searches) == 1, f"{len(bench.searches)} searches")
    check_search(bench, 15, "after the misuse")
    bench.finish()


@cocotb.test()
async def div_write_mid_search(dut):
    bench = await started(dut, "tt", 15)
    await until_counting(bench, 2)
    await bench.write(ADDR_DIV, 2)
    await bench.until(lambda: bench.state == STATE_LOAD, 10, "restart of the search")
    await bench.until_calibrated()
    await bench.until_locked()
    bench.check(len(bench.searches) == 1, f"{len(bench.searches)} searches")
    check_search(bench, 2, "after the restart")
    bench.check_locked_on_target("after the restart")
    bench.finish()


@cocotb.test()
async def standby_mid_search(dut):
    bench = await started(dut, "tt", 15)
    await until_counting(bench, 2)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_STANDBY)
    await bench.until(lambda: bench.state == STATE_PARKED, 5, "parked")
    await bench.cycles(300)
    parked = bench.controls
    bench.check(not parked.ring_en and not parked.cp_en and not parked.div_run and parked.iso,
                f"parked with {parked}")
    await bench.write(ADDR_CTRL, CTRL_ENABLE)
    await bench.until_calibrated()
    await bench.until_locked()
    bench.check(len(bench.searches) == 1, f"{len(bench.searches)} searches")
    check_search(bench, 15, "after the misuse")
    bench.finish()


@cocotb.test()
async def manual_band(dut):
    bench = Bench(dut, "tt")
    band = rules_band(bench, 15).band
    await bench.start()
    await bench.write(ADDR_BAND, band)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_BAND_MANUAL)
    await bench.until_calibrated()
    await bench.until_locked()
    bench.check(not bench.searches, "searched with band_manual_en set")
    bench.check(bench.controls.band == band, f"band {bench.controls.band}, written {band}")
    bench.check(await bench.read(ADDR_BAND) == band, "BAND reads another band")
    bench.check_locked_on_target("manual band")
    bench.finish()


@cocotb.test()
async def recalibrate_and_disable(dut):
    bench = await locked_bench(dut, "tt", 12)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_RECALIBRATE)
    await bench.until(lambda: len(bench.searches) == 2, 1000, "recalibration")
    await bench.until_locked()
    await bench.write(ADDR_CTRL, 0)
    await bench.cycles(3)
    off = bench.controls
    bench.check(not (off.bias_en or off.ring_en or off.cp_en or off.div_run or off.preset or off.iso),
                f"controls after disable {off}")
    bench.check(bench.locked == 0 and bench.state == 0, "locked or state after disable")
    await bench.write(ADDR_CTRL, CTRL_ENABLE)
    enabled = bench.cycle
    await bench.until_calibrated()
    ring_on = first_cycle(bench.trace, enabled, lambda c: c.ring_en)
    bench.check(ring_on is not None and (ring_on - enabled) * PERIOD_PS * 1e-12 >= BIAS_SETTLED_S,
                "ring started before the bias wait after enable")
    await bench.until_locked()
    bench.check_locked_on_target("after enable")
    bench.finish()


@cocotb.test()
async def lost_lock_without_autorecal(dut):
    bench = await locked_bench(dut, "tt", 15)
    await bench.write(ADDR_STATUS, 0x02)
    searches = len(bench.searches)
    band = bench.controls.band
    top = bench.model.settled_hz(band, bench.model.window_volts(rules.V_HI))
    bench.model.band_scale[band] = 0.97 * ratio(15) * REFERENCE_HZ / top
    await bench.until(lambda: bench.lost_lock == 1, 8 * rules.LOCK_CYCLES, "lost_lock")
    await bench.cycles(4 * rules.LOCK_CYCLES)
    bench.check(len(bench.searches) == searches and bench.state == STATE_CLOSED,
                "recalibrated with autorecal clear")
    bench.finish()


# clock gates in lock

@cocotb.test()
async def clocks_stopped_in_lock(dut):
    bench = await locked_bench(dut, "tt", 15)
    idle = {"band search": dut.u_band_search.clock_enable, "registers": dut.u_regs.clock_enable,
            "sequencer": dut.u_startup_seq.clock_enable, "standby": dut.u_standby_ctrl.clock_enable,
            "output register": dut.output_enable}
    opened = {name: 0 for name in idle}
    lock = dut.u_lock_detect
    window_cycles, stray, ended = 0, 0, 0
    span = 4 * rules.LOCK_CYCLES
    for _ in range(span):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        for name, enable in idle.items():
            opened[name] += value(enable)
        if value(lock.window_enable):
            window_cycles += 1
            stray += not (value(lock.last_cycle) or value(lock.window_done))
        ended += value(lock.window_done)
    for name, cycles in opened.items():
        bench.check(cycles == 0, f"{name} clock enabled on {cycles} of {span} cycles in lock")

    # the window registers take the last cycle of each window and the cycle that ends its pulse
    bench.check(ended >= 3 and stray == 0 and window_cycles <= 2 * ended + 1,
                f"window clock enabled on {window_cycles} cycles ({stray} outside window ends) for {ended} windows")
    bench.check(bench.locked == 1, "locked dropped")
    bench.finish()
