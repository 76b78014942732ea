"""Transistor loop bench: measure the bands, preset the searched band, close the loop and judge lock."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lockhalfstep import loopbench  # noqa: E402


def parse():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=float, default=15.5,
                        help="divider ratio N the loop runs at (default 15.5)")
    parser.add_argument("--target-ratio", type=float, default=None,
                        help="ratio the band and lock voltage are chosen for (default: --ratio)")
    parser.add_argument("--band", type=int, default=None,
                        help="preset this band code in place of the searched one")
    parser.add_argument("--stop-us", type=float, default=3.0, help="length of the closed-loop run")
    return parser.parse_args()


def main():
    options = parse()
    corner = loopbench.Corner.from_environment()
    corner.check()
    figures = loopbench.run(corner, ratio=options.ratio,
                            target_ratio=options.target_ratio or options.ratio,
                            forced_band=options.band, stop_s=options.stop_us * 1e-6,
                            log=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except loopbench.BenchError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
