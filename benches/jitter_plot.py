"""Plot the jitter bench's phase noise estimate by source from its phase_noise.txt into a PNG."""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lockhalfstep import jitter, jitterbench  # noqa: E402
from lockhalfstep.measure import MeasurementError  # noqa: E402


def read_spectra(path):
    """Run line, offsets and L(f) by (group, source) from a phase_noise.txt."""
    with open(path) as handle:
        first = handle.readline()
        second = handle.readline()
    prefix = "# phase noise estimate, L(f) in dBc/Hz by source, "
    if not first.startswith(prefix) or not second.startswith("# columns: offset_hz | "):
        raise MeasurementError(f"{path} does not start as the jitter bench writes it")
    names = [name.strip() for name in second.split("|")[1:]]
    keys = [tuple(part.strip() for part in name.split(":", 1)) for name in names]
    if any(len(key) != 2 for key in keys):
        raise MeasurementError(f"{path}: a column name is not 'group: source'")
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape[1] != 1 + len(keys) or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds {data.shape}, expected {1 + len(keys)} finite columns")
    return first[len(prefix):].strip(), data[:, 0], {key: data[:, k + 1] for k, key in enumerate(keys)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="phase_noise.txt from a jitter bench run")
    parser.add_argument("--out", default="doc/phase_noise.png")
    args = parser.parse_args()

    run, offsets, sources = read_spectra(args.table)
    power = {key: 2 * 10 ** (level / 10) for key, level in sources.items()}
    each = {key: jitter.jitter_s(offsets, value, jitterbench.TARGET_HZ) * 1e12 for key, value in power.items()}
    total = sum(power.values())
    worst = max(each, key=each.get)

    figure, panels = plt.subplots(1, 2, figsize=(10, 6.2), dpi=80, sharey=True)
    for panel, rail in zip(panels, (False, True)):
        for key, level in sources.items():
            if (key[0] == "rail") != rail:
                continue
            style = "-" if key[0] in ("rail", "ring nodes") else "--"
            label = f"{key[1]} ({key[0]}), {each[key]:.2f} ps" if not rail else f"{key[1]}, {each[key]:.2f} ps"
            panel.semilogx(offsets, level, style, linewidth=1.2, label=label)
        panel.semilogx(offsets, jitter.ssb_dbc(total), color="black", linewidth=1.8,
                       label=f"total, {jitter.total(each):.2f} ps")
        panel.axvspan(*jitter.BAND_HZ, color="gray", alpha=0.08, linewidth=0)
        panel.set_xlabel("offset from 775 MHz (Hz)")
        panel.grid(True, which="major", linewidth=0.3)
        panel.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=2)
        panel.set_title("rail sources, through the rail gain" if rail
                        else "ring nodes (ISF), pump and filter resistor", fontsize=9)
    panels[0].set_ylabel("L(f), dBc/Hz (estimate)")
    panels[0].set_ylim(-170, -70)
    figure.suptitle(f"Phase noise estimate at the output, rms jitter 10 kHz to 25 MHz by source; "
                    f"largest: {worst[1]} ({worst[0]})\n{run}", fontsize=9)
    figure.text(0.99, 0.01, "make phase-noise (benches/jitter_plot.py)", fontsize=7, ha="right", color="gray")
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"jitter plot failed: {error}", file=sys.stderr)
        sys.exit(1)
