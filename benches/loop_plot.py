"""Lock transient plot from a loop bench run folder: phase error and control voltage."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lockhalfstep import measure  # noqa: E402
from lockhalfstep.loopcommon import WAVE_NAMES  # noqa: E402
from lockhalfstep.spice import read_waves  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of the loop bench")
    parser.add_argument("--out", type=Path, default=Path("doc/lock_transient.png"))
    parser.add_argument("--title", default="")
    options = parser.parse_args()

    errors = measure.read_table(options.folder / "phase_errors.txt", ["time_ns", "error_ps"])
    waves = read_waves(options.folder / "loop_waves.txt", WAVE_NAMES)
    keep = slice(None, None, max(1, waves["time"].size // 4000))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(errors["time_ns"] / 1e3, errors["error_ps"], ".-", markersize=3)
    top.axhline(100, color="grey", linewidth=0.6, linestyle="--")
    top.axhline(-100, color="grey", linewidth=0.6, linestyle="--")
    top.set_ylabel("phase error (ps)")
    bottom.plot(waves["time"][keep] * 1e6, waves["vctrl"][keep])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    top.set_title(options.title, fontsize=9)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(options.out)
    print(f"wrote {options.out} from {np.size(errors['time_ns'])} reference edges")


if __name__ == "__main__":
    main()
