"""Plot the ring's band curves from a ring_curves.txt table into a PNG."""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from lockhalfstep import ring  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="ring_curves.txt from a ring bench run")
    parser.add_argument("--out", default="doc/tuning_curves.png")
    parser.add_argument("--title", default="Ring band curves")
    args = parser.parse_args()

    curves = ring.read_curves(args.table)
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=80)
    for code in range(ring.CODES):
        vctrl, f_mhz = curves[code]
        axes.plot(vctrl, f_mhz, marker="o", markersize=3, label=f"code {code}")
    for limit in (400, 775):
        axes.axhline(limit, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(args.title)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
