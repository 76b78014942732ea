"""Figures of the halfstep bench from the waveforms its deck wrote."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lockhalfstep.halfstep import analyse  # noqa: E402
from lockhalfstep.measure import MeasurementError  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SystemExit("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        figures = analyse(os.path.join(folder, "halfstep.txt"), float(vdd))
    except MeasurementError as error:
        raise SystemExit(f"halfstep bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
