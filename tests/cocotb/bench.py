"""Closed-loop harness: the control logic, the loop stand-in and the reference rules, cycle by cycle."""

import random
from bisect import bisect_right

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from loop_model import PERIOD_PS, REFERENCE_HZ, Controls, LoopModel, ratio
from model import rules

ADDR_CTRL, ADDR_DIV, ADDR_BAND, ADDR_STATUS = 0, 1, 2, 3

CTRL_ENABLE = 0x01
CTRL_STANDBY = 0x02
CTRL_BAND_MANUAL = 0x04
CTRL_RECALIBRATE = 0x08
CTRL_AUTORECAL = 0x10

STATE_LOAD = 2
STATE_CLOSED = 6
STATE_STANDBY = 8
STATE_CAL_FAIL = 10
STATE_PARKED = 11

# The count that the logic adds on reference edge m holds the divider edges between edges m-3
# and m-2 (two synchroniser stages and the register that takes the difference), so a window
# that ends on edge m holds the edges up to edge m-2.
COUNT_LAG = 2

# preset code of the search's level output, and each level's share of vdd
LEVEL_NAMES = {1: "v_lo", 2: "v_mid", 3: "v_hi"}
LEVEL_SHARES = {"v_lo": rules.V_LO, "v_mid": rules.V_MID, "v_hi": rules.V_HI}

# A divider edge this close to a reference edge lands in the first synchroniser stage's setup
# and hold window, and that stage may settle to the old or the new value of each bit that
# changed.
APERTURE_PS = 50
GRAY_BITS = 5
SEED = 20261222

# wait states an APB access may see, the two reset synchroniser stages among them
APB_WAIT_LIMIT = 2


def gray(count):
    count %= 1 << GRAY_BITS
    return count ^ (count >> 1)


def value(handle):
    return int(handle.value)


class Bench:
    """Drives the logic from the loop stand-in and holds it to model/rules.py as it runs.

    Every check that fails is kept in failures with the cycle it happened in, and the test
    asserts at its end that there were none.
    """

    def __init__(self, dut, corner):
        self.dut = dut
        self.corner = corner
        self.model = LoopModel(corner)
        self.failures = []
        self.cycle = -1
        self.edge_ps = []
        self.trace = []
        self.locked_history = []
        self.gate_at_count = []
        self.controls = None
        self.state = 0
        self.locked = 0
        self.lost_lock = 0
        self.reference = rules.LockDetector()
        self.lock_windows = []
        self.searches = []
        self.search_counts = []
        self.count_starts = []
        self.counting_band = None
        self.count_preset = None
        self.preset_leads = []
        self.was_counting = 0
        self.was_calibrating = 0
        self.closed_cycles = []
        self.compare_lost_at = None
        self.running = False
        self.apb_busy = False
        self.apb_waits = []
        self.random = random.Random(SEED)
        self.resolved = set()
        self.gray_fault = False
        self.scales = []

    # set-up

    async def start(self, reset_cycles=5):
        dut = self.dut
        dut.rst_n.value = 0
        dut.div_clk.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        Clock(dut.ref_clk, PERIOD_PS, unit="ps").start()
        for _ in range(reset_cycles):
            await RisingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        self.running = True
        cocotb.start_soon(self.run())

    def fail(self, message):
        text = f"cycle {self.cycle}: {message}"
        self.failures.append(text)
        self.dut._log.error(text)

    def check(self, condition, message):
        if not condition:
            self.fail(message)
        return condition

    def finish(self):
        self.running = False
        assert not self.failures, f"{len(self.failures)} failed checks, first: {self.failures[0]}"

    # cycle loop

    async def run(self):
        dut = self.dut
        search = dut.u_band_search
        lock = dut.u_lock_detect
        while self.running:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            self.cycle += 1
            self.scales.append(self.model.scale)
            now = int(get_sim_time("ps"))
            self.edge_ps.append(now)
            controls = Controls(value(dut.bias_en), value(dut.ring_en), value(dut.band), value(dut.n_code),
                                value(dut.preset), value(dut.iso), value(dut.cp_en), value(dut.div_run))
            self.controls = controls
            self.trace.append(controls)
            self.state = value(dut.u_startup_seq.state)
            self.locked = value(dut.locked)
            self.locked_history.append(self.locked)
            self.lost_lock = value(dut.u_regs.lost_lock)

            if self.compare_lost_at == self.cycle:
                self.check(self.lost_lock == int(self.reference.lost_lock),
                           f"lost_lock {self.lost_lock}, rules.py {int(self.reference.lost_lock)}")
                self.compare_lost_at = None
            counting = value(search.counting)
            if counting:
                self.counting_band = (value(search.band), value(search.level))
                if not self.was_counting:
                    self.count_starts.append(self.cycle)
                    self.count_preset = controls.preset
                    self.gate_at_count.append(self.model.gate)
            self.was_counting = counting
            if value(search.count_done):
                self.search_count_done(value(search.count))
            if value(search.done):
                self.search_done(value(search.band), bool(value(search.fail)))
            if not value(search.busy):
                self.search_counts = []
            calibrating = value(dut.u_startup_seq.calibrating)
            if calibrating and not self.was_calibrating:
                self.reference.calibrate()
            self.was_calibrating = calibrating
            if value(dut.u_startup_seq.loop_start):
                self.reference.start()
                self.closed_cycles.append(self.cycle)
            if value(dut.u_standby_ctrl.release_pulse):
                self.reference.wake()
            if value(lock.window_done):
                self.lock_window_done(value(lock.window_count), bool(value(lock.window_short)))

            crossing = value(dut.u_div_counter.gray)
            counted = gray(bisect_right(self.model.divider_edges, now))
            if crossing != counted and not self.gray_fault:
                self.gray_fault = True
                self.fail(f"crossing bus {crossing:#04x}, Gray code of the divider count {counted:#04x}")

            edges = self.model.step(controls, now)
            elapsed = 0
            sample = self.resolve_sample(now)
            if sample is not None:
                await Timer(1, unit="ps")
                elapsed = 1
                dut.u_div_counter.gray_meta.value = sample
            for offset, rising in edges:
                if offset > elapsed:
                    await Timer(offset - elapsed, unit="ps")
                    elapsed = offset
                dut.div_clk.value = 1 if rising else 0

    # counting, checked edge by edge

    def resolve_sample(self, now):
        """The first synchroniser stage's value when a divider edge falls in its aperture, else None."""
        times = self.model.divider_edges
        before = bisect_right(times, now)
        if before and now - times[before - 1] <= APERTURE_PS:
            low = before - 1
        elif before < len(times) and times[before] - now <= APERTURE_PS:
            low = before
        else:
            return None
        old, new = gray(low), gray(low + 1)
        sample = old
        for bit in range(GRAY_BITS):
            if (old ^ new) >> bit & 1 and self.random.random() < 0.5:
                sample ^= 1 << bit
        self.resolved.add(self.cycle)
        return sample

    def divider_edges_between(self, first_edge, last_edge):
        """Rising divider edges after reference edge first_edge, up to and including last_edge."""
        times = self.model.divider_edges
        return bisect_right(times, self.edge_ps[last_edge]) - bisect_right(times, self.edge_ps[first_edge])

    def counted_edges(self, length):
        """Divider edges that a count over length cycles ending now holds, and by how much it
        may differ where a synchroniser sample at either end was taken in its aperture."""
        last = self.cycle - COUNT_LAG
        first = last - length
        if first < 0:
            return None, 0
        slack = (first in self.resolved) + (last in self.resolved)
        return self.divider_edges_between(first, last), slack

    def search_count_done(self, count):
        band, level_code = self.counting_band
        expected, slack = self.counted_edges(rules.SEARCH_CYCLES)
        self.check(expected is not None and abs(count - expected) <= slack,
                   f"search count {count} at band {band}, divider edges {expected} (+-{slack})")
        level = LEVEL_NAMES.get(level_code)
        if not self.check(level is not None, f"search count at band {band} with preset code {level_code}"):
            return
        self.check(self.count_preset == level_code,
                   f"search count at {level} began with preset code {self.count_preset} driven")
        # the preset bench judges each level over the shortest lead that rules.py gives it
        first = self.cycle - COUNT_LAG - rules.SEARCH_CYCLES
        changed = next((k for k in range(first, 0, -1) if self.trace[k].preset != self.trace[k - 1].preset), None)
        if changed is not None:
            lead = first - changed
            self.preset_leads.append((level, lead))
            self.check(lead * PERIOD_PS * 1e-12 >= rules.count_window_s(level, REFERENCE_HZ)[0] - 1e-12,
                       f"search count at {level} began {lead} cycles after the preset changed")
        vctrl = self.model.window_volts(LEVEL_SHARES[level])
        n = ratio(self.controls.n_code)
        # the band_drift cases may still be scaling the ring while a count runs
        unit_hz = self.model.settled_hz(band, vctrl) / self.model.scale
        last = self.cycle - COUNT_LAG
        scales = self.scales[max(last - rules.SEARCH_CYCLES, 0):last + 1]
        slowest = rules.search_count(unit_hz * min(scales) / n)
        settled = rules.search_count(unit_hz * max(scales) / n)
        self.check(slowest <= count <= settled + 1,
                   f"search count {count} at band {band} {level}, settled ring gives {slowest} to {settled}")
        self.search_counts.append((band, level, count))

    def search_done(self, band, fail):
        taken = list(self.search_counts)
        self.search_counts = []
        replay = iter(taken)

        def count(code, level):
            try:
                rtl_code, rtl_level, rtl_count = next(replay)
            except StopIteration:
                self.fail(f"rules.py asks for a count at {code} {level} that the logic did not take")
                return 0
            self.check((rtl_code, rtl_level) == (code, level),
                       f"logic counted {rtl_code} {rtl_level}, rules.py asks for {code} {level}")
            return rtl_count

        result = rules.search_band(count)
        self.check(len(result.counts) == len(taken),
                   f"logic took {len(taken)} counts, rules.py {len(result.counts)}")
        self.check(band == result.band, f"search ended on band {band}, rules.py {result.band}")
        self.check(fail == result.cal_fail, f"search fail {fail}, rules.py {result.cal_fail} ({result.reason})")
        self.searches.append({"cycle": self.cycle, "band": band, "fail": fail, "counts": taken,
                              "reason": result.reason, "n": ratio(self.controls.n_code)})
        self.dut._log.info(f"search at N = {ratio(self.controls.n_code)}: band {band}, fail {fail}, counts {taken}")

    def lock_window_done(self, count, short):
        length = rules.WAKE_CYCLES if short else rules.LOCK_CYCLES
        expected, slack = self.counted_edges(length)
        self.check(expected is not None and abs(count - expected) <= slack,
                   f"lock window count {count}, divider edges {expected} (+-{slack})")
        self.check(self.reference.next_length == length,
                   f"logic closed a window of {length}, rules.py expects {self.reference.next_length}")
        error = self.reference.window(count)
        self.lock_windows.append((self.cycle, length, count, error))
        self.check(self.locked == int(self.reference.locked),
                   f"locked {self.locked} after a window of {count} of {length}, rules.py {int(self.reference.locked)}")
        self.compare_lost_at = self.cycle + 2

    # APB

    async def write(self, address, data, at_once=False):
        """One APB write. With at_once set the setup phase starts in the current cycle, not at
        the next edge, as a master may start one straight out of reset or after another transfer."""
        await self.access(address, data, True, at_once)
        if address == ADDR_STATUS and data & 0x02:
            self.reference.clear_lost_lock()

    async def read(self, address):
        return await self.access(address, 0, False, False)

    async def access(self, address, data, write, at_once):
        dut = self.dut
        while self.apb_busy:
            await RisingEdge(dut.ref_clk)
        self.apb_busy = True
        if not at_once:
            await RisingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        if write:
            dut.pwdata.value = data
        dut.penable.value = 0
        await RisingEdge(dut.ref_clk)
        dut.penable.value = 1

        # access phase, held while pready is low
        waits = 0
        while True:
            await ReadOnly()
            ready = value(dut.pready)
            read_data = value(dut.prdata)
            await RisingEdge(dut.ref_clk)
            if ready:
                break
            waits += 1
            if waits > APB_WAIT_LIMIT:
                self.fail(f"pready low for {waits} cycles")
                break
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        self.apb_busy = False
        self.apb_waits.append(waits)
        return read_data

    # waiting

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def until(self, condition, limit, what):
        for _ in range(limit):
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            if condition():
                return True
        self.fail(f"{what} not reached within {limit} cycles")
        return False

    async def until_locked(self, windows=14):
        return await self.until(lambda: self.locked == 1 and self.state == STATE_CLOSED,
                                windows * rules.LOCK_CYCLES, "lock")

    async def until_calibrated(self, limit=1200):
        return await self.until(lambda: self.state in (STATE_CLOSED, STATE_CAL_FAIL), limit,
                                "end of calibration")

    # figures of the stand-in

    def vctrl_share(self):
        return self.model.vctrl / self.model.vdd

    def divider_hz(self):
        return self.model.vco_hz(self.controls) / ratio(self.controls.n_code)

    def check_locked_on_target(self, what):
        share = self.vctrl_share()
        error = self.divider_hz() / REFERENCE_HZ - 1
        self.check(abs(error) < 1e-4, f"{what}: divider {100 * error:+.3f} % off the reference")
        self.check(rules.V_LO < share < rules.V_HI, f"{what}: vctrl at {share:.3f} of vdd, outside the window")
        return share
