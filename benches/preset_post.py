"""Figures of the preset bench from the waveforms its deck wrote."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lockhalfstep.preset import analyse, summary  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    results = analyse(folder)
    for r in results:
        settle = "not within the run" if r["settle_s"] is None else f"{r['settle_s'] * 1e9:.0f} ns"
        begin, end = r["window_s"]
        print(f"# {r['name']}: {r['start_v']:.3f} V to a {r['tap_v']:.3f} V tap, mean {r['mean_v']:.4f} V "
              f"over {begin * 1e6:.2f} to {end * 1e6:.2f} us, gap {r['gap_mv']:.1f} mV, 1/e in {settle}")
    for name, value in summary(results).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
