"""Preset bench: vctrl stepped onto each preset tap, judged over the band search's first count."""

import argparse
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import rules

from .measure import MeasurementError, read_table, read_wrdata, time_average

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "preset.sp"

REFERENCE_HZ = 50e6
STEP_S = 20e-9                 # the preset code changes here
TAIL_S = 20e-9                 # run on past the count's end
MAX_STEP_S = 2e-9
EDGE_S = 100e-12

# The search keeps a lock voltage 0.08 vdd inside either window edge at the corners it was
# sized for, and the window edges (equal to v_lo and v_hi) bound a loop that lost lock.
LOCK_MARGIN = 0.08

TAPS = {"v_lo": rules.V_LO, "v_mid": rules.V_MID, "v_hi": rules.V_HI}
STARTS = {"v_lo": rules.V_LO, "lock_low": rules.V_LO + LOCK_MARGIN, "v_mid": rules.V_MID,
          "lock_high": rules.V_HI - LOCK_MARGIN, "v_hi": rules.V_HI}

# preset[1:0] as the logic drives it: 01 v_lo, 10 v_mid, 11 v_hi, 00 none
CODES = {"v_lo": (1, 0), "v_mid": (0, 1), "v_hi": (1, 1)}
NO_PRESET = (0, 0)

WAVE_NAMES = ["vctrl", "zc"]
TABLE = "preset_steps.txt"


@dataclass(frozen=True)
class Step:
    target: str
    start: str

    @property
    def name(self):
        return f"{self.target}_from_{self.start}"

    @property
    def target_share(self):
        return TAPS[self.target]

    @property
    def start_share(self):
        return STARTS[self.start]

    @property
    def codes_before(self):
        """The preset driven before the step: the start's own tap, or none from a lock voltage."""
        return CODES.get(self.start, NO_PRESET)

    @property
    def codes_after(self):
        return CODES[self.target]

    @property
    def window_s(self):
        """The first count after the step, in the run's time."""
        begin, end = rules.count_window_s(self.target, REFERENCE_HZ)
        return STEP_S + begin, STEP_S + end

    @property
    def stop_s(self):
        return self.window_s[1] + TAIL_S


STEPS = tuple(Step(target, start) for target in TAPS for start in STARTS if start != target)


# deck

def _time(seconds):
    return f"{seconds * 1e9:.6g}n"


def deck_text():
    """benches/preset.sp, written from the steps and the logic's timing in model/rules.py."""
    lines = [
        "* preset bench: vctrl stepped onto each preset tap with the band search's timing",
        "* Written by lockhalfstep/preset.py from model/rules.py (python -m lockhalfstep.preset); do not edit.",
        ".include circuits/pfd.spice",
        ".include circuits/chargepump.spice",
        ".include circuits/loopfilter.spice",
        ".include circuits/bias.spice",
        "",
        ".param start=0.47 before0=0 before1=1 after0=1 after1=1",
        "",
        "Vdd vdd 0 {vdd}",
        "Vdd_bias vdd_bias 0 {vdd}",
        "",
        "* bias as in the pump bench, the ring's diode on ibn",
        "Xbias vdd_bias 0 vdd_bias ib ibn bias",
        "XMring ibn ibn vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "",
        f"* preset code from the logic's output register, changed at {_time(STEP_S)}; 100 ps edges through 1 kOhm",
    ]
    for bit in (0, 1):
        lines.append(f"Vpre{bit} pre{bit}_src 0 pwl(0 {{before{bit}*vdd}} {_time(STEP_S)} {{before{bit}*vdd}} "
                     f"{_time(STEP_S + EDGE_S)} {{after{bit}*vdd}})")
    lines += [
        "Rpre0 pre0_src pre0 1k",
        "Rpre1 pre1_src pre1 1k",
        "Cw_pre0 pre0 0 2f",
        "Cw_pre1 pre1 0 2f",
        "",
        "* pump held off as in the search: PFD inputs and cp_en low, filter not isolated",
        "Vlow low 0 0",
        "Xpfd vdd 0 low low low up upb dn dnb pfd",
        "Xcp vdd 0 up upb dn dnb low ib cp chargepump",
        "Xlf vdd 0 cp vctrl pre0 pre1 low loopfilter",
        "",
        "* the ring's V-to-I pair's gates on vctrl",
        "XMvn 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "XMvp vdd vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "Cw_vctrl vctrl 0 2f",
        "",
        "* the filter starts at the step's start level",
        ".ic v(vctrl)={start*vdd} v(cp)={start*vdd} v(xlf.zc)={start*vdd}",
        "",
        "* Each step runs to the end of the first count that follows it in the logic's sequence.",
        ".control",
        "set noaskquit",
        f"echo \"# step vdd\" > {TABLE}",
    ]
    for index, step in enumerate(STEPS, 1):
        before, after = step.codes_before, step.codes_after
        lines += [
            f"* {step.target} from {step.start}, count from {_time(step.window_s[0])} to {_time(step.window_s[1])}",
            f"alterparam start = {step.start_share:.4g}",
            f"alterparam before0 = {before[0]}",
            f"alterparam before1 = {before[1]}",
            f"alterparam after0 = {after[0]}",
            f"alterparam after1 = {after[1]}",
            "reset",
            f"tran {_time(MAX_STEP_S)} {_time(step.stop_s)}",
            f"wrdata preset_step_{index} v(vctrl) v(xlf.zc)",
            "let vddv = v(vdd)[0]",
            f"echo \"{index} $&vddv\" >> {TABLE}",
        ]
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


# figures

def settle_s(time, value, start_s, target_v):
    """Time after start_s from which vctrl stays within 1/e of its first distance from the tap,
    or None when it does not within the run."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    bound = abs(float(np.interp(start_s, time, value)) - target_v) / math.e
    outside = time[(time >= start_s) & (np.abs(value - target_v) > bound)]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= time[-1]:
        return None
    return float(outside[-1] - start_s)


def step_figures(step, time, vctrl, vdd):
    tap = step.target_share * vdd
    begin, end = step.window_s
    if time[0] > STEP_S or time[-1] < end:
        raise MeasurementError(f"{step.name}: the run covers {time[0]:.3g} to {time[-1]:.3g} s, "
                               f"the count ends at {end:.3g} s")
    start_v = float(np.interp(STEP_S, time, vctrl))
    if abs(start_v - step.start_share * vdd) > 0.02 * vdd:
        raise MeasurementError(f"{step.name}: vctrl starts at {start_v:.4f} V, not at "
                               f"{step.start_share:.3f} of {vdd:.3f} V")
    mean = time_average(time, vctrl, begin, end)
    return {"name": step.name, "tap_v": tap, "start_v": start_v, "mean_v": mean,
            "gap_mv": abs(mean - tap) * 1e3, "window_s": (begin, end),
            "settle_s": settle_s(time, vctrl, STEP_S, tap)}


def analyse(folder, steps=STEPS):
    """Figures of every step of a preset bench run, in the order of steps."""
    table = read_table(os.path.join(folder, TABLE), ["step", "vdd"])
    numbers = [int(round(n)) for n in table["step"]]
    if sorted(numbers) != list(range(1, len(steps) + 1)):
        raise MeasurementError(f"{TABLE} lists steps {numbers}, the bench has {len(steps)}")
    vdd_of = dict(zip(numbers, table["vdd"]))
    results = []
    for index, step in enumerate(steps, 1):
        vdd = float(vdd_of[index])
        if not 1.0 < vdd < 2.5:
            raise MeasurementError(f"step {index}: vdd {vdd} V")
        waves = read_wrdata(os.path.join(folder, f"preset_step_{index}"), WAVE_NAMES)
        results.append(step_figures(step, waves["time"], waves["vctrl"], vdd))
    return results


def summary(results):
    """shortfall_mv: the largest gap over every step; settle_ns: the slowest 1/e settling, where every
    step reaches it."""
    if not results:
        raise MeasurementError("no steps")
    figures = {"shortfall_mv": max(r["gap_mv"] for r in results)}
    settles = [r["settle_s"] for r in results]
    if all(s is not None for s in settles):
        figures["settle_ns"] = max(settles) * 1e9
    for r in results:
        figures[f"gap_{r['name']}_mv"] = r["gap_mv"]
    return figures


def main():
    parser = argparse.ArgumentParser(description="write benches/preset.sp from model/rules.py")
    parser.add_argument("deck", nargs="?", default=str(DECK))
    args = parser.parse_args()
    Path(args.deck).write_text(deck_text())


if __name__ == "__main__":
    main()
