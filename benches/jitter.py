"""Jitter bench: the random jitter estimate at the lock point from the ISF, the rail gain and .noise."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lockhalfstep import jitterbench  # noqa: E402
from lockhalfstep.loopcommon import Corner, commit  # noqa: E402
from lockhalfstep.spice import BenchError  # noqa: E402
from lockhalfstep.measure import MeasurementError  # noqa: E402
from model import loop  # noqa: E402


def main():
    corner = Corner.from_environment()
    corner.check()
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set; run this bench through signoff") from None

    measured = jitterbench.measure_all(corner, sys.stderr)
    offsets, sources, free = jitterbench.estimate(measured, temperature)
    figures, each = jitterbench.figures(measured, offsets, sources, free)
    run = f"jitter bench at {commit(ROOT)}, corner {corner.name}, schematic ring, bias, pump and filter"
    jitterbench.write_spectra(corner.folder / "phase_noise.txt", offsets, sources, run)

    (group, name), value = max(each.items(), key=lambda item: item[1])
    print(f"# rj_ps is an estimate from the ISF, the rail gain and .noise ({run})")
    print(f"# largest source: {group}, {name}, {value * 1e12:.2f} ps")
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_minutes"] = sum(measured["cpu_s"].values()) / 60
    figures["python_cpu_minutes"] = (own.ru_utime + own.ru_stime) / 60
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, loop.ModelError, ValueError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
