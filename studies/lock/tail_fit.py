"""Static phase error under the slow tail of whole transistor runs."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lockhalfstep import tail  # noqa: E402
from lockhalfstep.measure import MeasurementError  # noqa: E402

AFTER_UNDERSHOOT_S = (0.5e-6, 0.8e-6)


def main(paths):
    if not paths:
        raise SystemExit("tail_fit: give one or more phase-error tables")
    for path in paths:
        try:
            times, errors = tail.read_errors(path)
            for after in AFTER_UNDERSHOOT_S:
                start = tail.tail_start(times, errors, after)
                static, amplitude, tau, residual = tail.fit_tail(times, errors, start)
                print(f"{path}: from {after * 1e6:.1f} us after the undershoot ({start * 1e6:.2f} us): "
                      f"static {static * 1e12:.2f} ps, a {amplitude * 1e12:.1f} ps, "
                      f"tau {tau * 1e6:.2f} us, rms {residual * 1e12:.2f} ps")
        except MeasurementError as error:
            raise SystemExit(f"tail_fit: {path}: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
