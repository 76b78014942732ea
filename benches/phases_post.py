"""Phase spacing of the ring and its buffers from the waveform that the deck wrote."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from lockhalfstep import phases  # noqa: E402
from lockhalfstep.measure import MeasurementError  # noqa: E402

TARGET_HZ = 775e6
# settled part of the deck's last run
START_S = 22e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    error_pct, frequency = phases.spacing_error_pct(os.path.join(folder, "phases_wave.txt"), START_S)
    if abs(frequency / TARGET_HZ - 1.0) > 0.03:
        raise MeasurementError(f"ran at {frequency / 1e6:.1f} MHz, not near 775 MHz")
    print(f"spacing_error_pct = {error_pct:.4g}")
    print(f"f_mhz = {frequency / 1e6:.5g}")


if __name__ == "__main__":
    main()
