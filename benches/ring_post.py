"""Figures of the ring bench from the tables that the deck wrote."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from lockhalfstep import ring  # noqa: E402

TARGET_MHZ = 775.0


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    curves = ring.read_curves(os.path.join(folder, "ring_curves.txt"))
    figures = ring.coverage(curves)
    starts = [os.path.join(folder, name) for name in ("ring_start_slow.txt", "ring_start_fast.txt")]
    figures["start_ns"] = 1e9 * ring.worst_start(starts)
    code, vctrl, kvco = ring.gain_at(curves, TARGET_MHZ)
    figures["band_775"] = code
    figures["vctrl_775_v"] = vctrl
    figures["kvco_mhz_per_v"] = kvco
    figures["power_775_mw"] = ring.power_at(os.path.join(folder, "ring_power.txt"), code, vctrl)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
