"""Figures of the behavioural loop: lock decision and settling from the 2 ns step."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lockhalfstep import measure  # noqa: E402
from lockhalfstep.loopcommon import REFERENCE_HZ, settling_time  # noqa: E402
from lockhalfstep.spice import read_waves  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_waves(folder / "loop_behavioural_waves.txt", ["ref", "div", "ck", "vctrl"])
    reference = measure.crossings(waves["time"], waves["ref"], vdd / 2, "rise")
    divider = measure.crossings(waves["time"], waves["div"], vdd / 2, "rise")
    output = measure.crossings(waves["time"], waves["ck"], vdd / 2, "rise")
    locked, details = measure.lock_decision(reference, divider, output, 15.5 * REFERENCE_HZ)
    times, errors = measure.phase_errors(reference, divider)
    print(f"locked = {int(locked)}")
    print(f"first_error_ns = {errors[0] * 1e9:.3f}")
    settle = settling_time(times, errors, 100e-12)
    if settle is not None:
        print(f"settle_us = {settle * 1e6:.3f}")
    print(f"worst_error_ps = {details['worst_error_s'] * 1e12:.2f}")


if __name__ == "__main__":
    main()
