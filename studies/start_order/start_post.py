"""Figures of the start-order deck: the ring's frequency after en, cold start against warm."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lockhalfstep import measure  # noqa: E402
from lockhalfstep.startorder import WINDOWS_S, shares_pct, window_frequencies  # noqa: E402

# en times of the deck's two runs: 10 ns plus the logic's wait (6.4 us) cold, 10 ns warm
COLD_EN_S = 10e-9 + 6.4e-6
WARM_EN_S = 10e-9


def edges(folder, name, vdd):
    waves = measure.read_wrdata(Path(folder) / name, ["out"])
    # the first stage inverts, so its falling edges follow the ring node's rising ones
    return measure.crossings(waves["time"], waves["out"], vdd / 2, "fall")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise SystemExit("SIGNOFF_VDD is not set")
    cold = window_frequencies(edges(folder, "start_cold.txt", vdd), COLD_EN_S)
    warm = window_frequencies(edges(folder, "start_warm.txt", vdd), WARM_EN_S)
    settled = warm[-1]
    for (start, stop), f_cold, f_warm in zip(WINDOWS_S, cold, warm):
        print(f"# {start * 1e9:.0f} to {stop * 1e9:.0f} ns after en: cold {f_cold / 1e6:.3f} MHz, "
              f"warm {f_warm / 1e6:.3f} MHz")
    cold_pct = shares_pct(cold, settled)
    warm_pct = shares_pct(warm, settled)
    print(f"settled_mhz = {settled / 1e6:.4f}")
    print(f"cold_first_pct = {cold_pct[0]:.4f}")
    print(f"cold_last_pct = {cold_pct[-1]:.4f}")
    print(f"warm_first_pct = {warm_pct[0]:.4f}")
    print(f"cold_spread_pct = {cold_pct.max() - cold_pct.min():.4f}")


if __name__ == "__main__":
    main()
