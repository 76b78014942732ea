"""Figures of the divider bench from the waveforms its deck wrote."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lockhalfstep.divider import ALL_CODES, analyse_run  # noqa: E402
from lockhalfstep.measure import MeasurementError  # noqa: E402

# label, file, codes it must hold
RUNS = (("ring", "divider_ring.dat", (0,)),
        ("400 MHz", "divider_400.dat", ALL_CODES),
        ("775 MHz", "divider_775.dat", ALL_CODES),
        ("fastest", "divider_fast.dat", ALL_CODES))


def figures(folder):
    results = {}
    for label, name, required in RUNS:
        result = analyse_run(os.path.join(folder, name), required)
        results[label] = result
        bad = sorted({code for code, length in result["periods"]
                      if abs(length - (8 + code / 2)) > 0.25})
        start = result["start_periods"]
        print(f"# {label}: input {1e-6 / result['period']:.1f} MHz, {result['errors']} wrong, "
              f"codes with errors {bad}, first edge "
              f"{'none' if start is None else f'{start:.2f}'} periods after run, "
              f"setup {result['setup'] * 1e12:.0f} ps, hold {result['hold'] * 1e12:.0f} ps")

    # the pulse-driven fastest run must sit at the ring's own frequency
    ring_hz = 1 / results["ring"]["period"]
    fast_hz = 1 / results["fastest"]["period"]
    if abs(fast_hz / ring_hz - 1) > 0.01:
        raise MeasurementError(f"fastest run at {fast_hz / 1e6:.1f} MHz, ring at {ring_hz / 1e6:.1f} MHz")
    alternation = results["775 MHz"]["alternation"]
    if alternation is None:
        raise MeasurementError("the 775 MHz run holds no pair of periods at N = 15.5")
    starts = [r["start_periods"] for r in results.values() if r["start_periods"] is not None]
    if not starts:
        raise MeasurementError("no run produced a divider edge")
    return {
        "ratio_errors": sum(r["errors"] for r in results.values()),
        "ring_fast_mhz": ring_hz / 1e6,
        "setup_slack_ps": min(results[k]["setup"] for k in ("ring", "fastest")) * 1e12,
        "hold_slack_ps": min(results[k]["hold"] for k in ("ring", "fastest")) * 1e12,
        "alternation_ps": alternation * 1e12,
        "delay_ps": max(r["delay"] for r in results.values()) * 1e12,
        "start_min_periods": min(starts),
        "start_max_periods": max(starts),
        "power_uw": results["775 MHz"]["power"] * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
