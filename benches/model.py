"""Model bench: block parameters measured at the corner, then the loop model's figures."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lockhalfstep import modelbench as bench  # noqa: E402
from lockhalfstep.loopcommon import Corner  # noqa: E402
from lockhalfstep.spice import BenchError  # noqa: E402
from model import loop  # noqa: E402


def main():
    corner = Corner.from_environment()
    corner.check()
    params, measured = bench.measure(corner, sys.stderr)
    figures = bench.figures(params, measured, sys.stderr)
    print(f"# spur_25mhz_dbc (spur_half_ref) source: {bench.spur_source(corner.netlist.read_text())}")
    print(f"# standby source: {bench.standby_source(corner.netlist.read_text())}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["python_cpu_minutes"] = (own.ru_utime + own.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.ModelError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
