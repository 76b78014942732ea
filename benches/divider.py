"""Divider bench: every code at 400 MHz, 775 MHz and the ring's fastest setting."""

import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lockhalfstep import divider  # noqa: E402
from lockhalfstep.loopcommon import Corner  # noqa: E402
from lockhalfstep.measure import MeasurementError  # noqa: E402
from lockhalfstep.spice import BenchError, run_ngspice  # noqa: E402

BENCHES = ROOT / "benches"


def deck(corner, body, lines=()):
    """The corner's models and cells, the divider and div_clk levels, the shared part and body."""
    return "\n".join([f"* divider bench at {corner.name}",
                      f".include {corner.header}",
                      f".include {corner.netlist}",
                      f".include {ROOT / 'circuits' / 'divider.spice'}",
                      f".include {ROOT / 'circuits' / 'divclk.spice'}",
                      *lines,
                      (BENCHES / "divider_dut.sp").read_text(),
                      (BENCHES / body).read_text()])


def ring_hz(log_text):
    """The ring's frequency that the ring-driven deck prints as m_ring_hz."""
    found = re.findall(r"^\s*m_ring_hz\s*=\s*(\S+)\s*$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the ring-driven run printed m_ring_hz {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"the ring-driven run printed m_ring_hz = {found[0]}") from None
    if not 100e6 < value < 5e9:
        raise BenchError(f"the ring-driven run gave {value:.4g} Hz, no ring frequency")
    return value


def main():
    corner = Corner.from_environment()
    corner.check()

    # The pulse-driven runs go in a deck of their own because the stopped ring, its bias and
    # its buffers took their CPU from 204 to 256 seconds at tt (scratch runs on the circuits of
    # 1416c59, schematic with the extracted 1/1.5 cell). Leaving them out moved no figure at tt
    # and its two crossings by more than 0.6 uW or 0.001 ps.
    text, ring_cpu_s = run_ngspice(deck(corner, "divider_ring.sp"), corner.folder, "divider_ring")
    fast_hz = ring_hz(text)
    _, pulse_cpu_s = run_ngspice(deck(corner, "divider_pulse.sp", [f".csparam fast_hz={fast_hz:.6e}"]),
                                 corner.folder, "divider_pulse")
    figures = divider.bench_figures(str(corner.folder))
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["ring_run_cpu_minutes"] = ring_cpu_s / 60
    figures["pulse_runs_cpu_minutes"] = pulse_cpu_s / 60
    figures["python_cpu_minutes"] = (own.ru_utime + own.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
