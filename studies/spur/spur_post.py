"""Figures of the spur study's deck: the divider's period alternation at N = 15.5."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lockhalfstep.measure import MeasurementError  # noqa: E402
from lockhalfstep.spur import alternation  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SystemExit("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        figures = alternation(Path(folder) / "spur.txt", float(vdd))
    except MeasurementError as error:
        raise SystemExit(f"spur study: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
