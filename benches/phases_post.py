"""Phase spacing of the ring and its buffers over the window that the deck wrote."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from lockhalfstep import phases  # noqa: E402

TARGET_HZ = 775e6
# the deck stops its secant steps within 0.3 %
TOLERANCE = 0.005


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    start = phases.window_start(os.path.join(folder, "phases_window.txt"))
    error_pct, frequency = phases.spacing_error_pct(os.path.join(folder, "phases_wave.txt"), start)
    phases.check_frequency(frequency, TARGET_HZ, TOLERANCE)
    print(f"spacing_error_pct = {error_pct:.4g}")
    print(f"f_mhz = {frequency / 1e6:.5g}")


if __name__ == "__main__":
    main()
