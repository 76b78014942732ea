"""Figures of the divider bench from the waveforms its deck wrote."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lockhalfstep.divider import analyse_run  # noqa: E402
from lockhalfstep.measure import MeasurementError  # noqa: E402

RUNS = (("400 MHz", "divider_400.dat"), ("775 MHz", "divider_775.dat"),
        ("fastest", "divider_fast.dat"))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    results = {}
    for label, name in RUNS:
        result = analyse_run(os.path.join(folder, name))
        results[label] = result
        bad = [r["code"] for r in result["spans"] if r["errors"]]
        print(f"# {label}: input {1e-6 / result['period']:.0f} MHz, {result['errors']} wrong, "
              f"codes with errors {bad}, setup {result['setup'] * 1e12:.0f} ps, "
              f"hold {result['hold'] * 1e12:.0f} ps, power {result['power'] * 1e6:.0f} uW")

    skews = [r["skew"] for r in results.values() if r["skew"] is not None]
    if not skews:
        raise MeasurementError("no half-step code gave a clean run to measure skew on")
    starts = [r[key] for r in results.values() for key in ("start_min", "start_max")
              if r[key] is not None]
    if not starts:
        raise MeasurementError("no span produced a divider edge")
    figures = {
        "ratio_errors": sum(r["errors"] for r in results.values()),
        "setup_slack_ps": min(r["setup"] for r in results.values()) * 1e12,
        "hold_slack_ps": min(r["hold"] for r in results.values()) * 1e12,
        "edge_skew_ps": max(skews) * 1e12,
        "delay_ps": max(r["delay"] for r in results.values()) * 1e12,
        "start_min_periods": min(starts),
        "start_max_periods": max(starts),
        "power_uw": results["775 MHz"]["power"] * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
