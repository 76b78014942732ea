"""Closed-loop tests of lhs_ctrl around the loop stand-in, held to model/rules.py."""

import cocotb

from bench import (ADDR_BAND, ADDR_CTRL, ADDR_DIV, ADDR_STATUS, CTRL_AUTORECAL, CTRL_BAND_MANUAL, CTRL_ENABLE,
                   CTRL_RECALIBRATE, CTRL_STANDBY, STATE_CAL_FAIL, STATE_CLOSED, STATE_LOAD, STATE_PARKED,
                   STATE_STANDBY, Bench)
from loop_model import BIAS_SETTLED_S, PERIOD_PS, ratio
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
        share = rules.V_HI if level == "v_hi" else rules.V_LO
        return rules.search_count(bench.model.settled_hz(code, bench.model.window_volts(share)) / n)

    return rules.search_band(count)


# every ratio at every corner

@cocotb.test()
@cocotb.parametrize(corner=CORNERS, n_code=CODES)
async def lock_every_code(dut, corner, n_code):
    bench = await locked_bench(dut, corner, n_code)
    expected = rules_band(bench, n_code)
    search = bench.searches[-1] if bench.searches else None
    if bench.check(search is not None, "no band search"):
        bench.check(not search["fail"], f"cal_fail at N = {ratio(n_code)}")
        bench.check(search["band"] == expected.band,
                    f"band {search['band']}, rules.py on the settled curves {expected.band}")
    share = bench.check_locked_on_target(f"N = {ratio(n_code)}")
    await bench.cycles(2 * rules.LOCK_CYCLES)
    bench.check(bench.locked == 1, "locked dropped after lock")
    bench.check(bench.lost_lock == 0 or len(bench.lock_windows) > 0, "lost_lock")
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
