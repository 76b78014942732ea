"""Top and bottom of the ring's range on its extracted netlist, its schematic with estimated wires and its bare schematic."""

import argparse
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "ring.toml"
CORNERS = ["tt", "ss", "ff", "ss_cold"]
FIGURES = ["fmax_mhz", "fmin_mhz"]

# form: signoff sim's extra arguments; the estimated form is the schematic with the wire loads
# that the floorplan gave before the ring was drawn
FORMS = {"extracted": [], "estimated": ["--schematic"], "bare": ["--schematic"]}


def parse(text, corner):
    """fmax_mhz and fmin_mhz from signoff sim's line for one corner."""
    line = re.search(rf"^ring {re.escape(corner)}: (.*)$", text, re.M)
    if not line:
        raise ValueError(f"no line for corner {corner}")
    values = {}
    for name in FIGURES:
        found = re.search(rf"\b{name}=([-+0-9.eE]+)(?:,|$)", line.group(1))
        if not found:
            raise ValueError(f"corner {corner} printed no {name}")
        values[name] = float(found.group(1))
        if not values[name] > 0:
            raise ValueError(f"corner {corner} printed {name}={values[name]}")
    return values


def estimated_netlist(scratch):
    """circuits/ring.spice with the floorplan's wire load on every node and bank plate."""
    spec = importlib.util.spec_from_file_location("ring_floorplan", ROOT / "circuits" / "ring_floorplan.py")
    floorplan = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(floorplan)
    lines = floorplan.ring_lines(floorplan.loads())
    text = (ROOT / "circuits" / "ring.spice").read_text()
    if text.count(".ends ring") != 1:
        raise SystemExit("ratios: circuits/ring.spice must hold one .ends ring")
    path = scratch / "ring_estimated.spice"
    path.write_text(text.replace(".ends ring", "\n".join(lines) + "\n.ends ring"))
    return path


def config_for(scratch):
    """The ring configuration with the estimated netlist as its schematic, written beside the build."""
    netlist = estimated_netlist(scratch)
    text = CONFIG.read_text()
    text, count = re.subn(r'^schematic = ".*"$', f'schematic = "{netlist}"', text, flags=re.M)
    if count != 1:
        raise SystemExit("ratios: signoff/ring.toml must name one schematic")
    path = scratch / "ring_estimated.toml"
    path.write_text(text)
    return path


def run(form, corner, scratch):
    config = config_for(scratch) if form == "estimated" else CONFIG
    command = ["signoff", "sim", str(config), "ring", "--corner", corner] + FORMS[form]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"ratios: {' '.join(command)} exited {result.returncode}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse(result.stdout, corner)


def table(results):
    lines = ["| corner | band | extracted (MHz) | estimated (MHz) | bare (MHz) | extracted / estimated | extracted / bare |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for band, name in (("0 at 0.64 vdd", "fmax_mhz"), ("7 at 0.30 vdd", "fmin_mhz")):
            extracted, estimated, bare = (results[form][corner][name] for form in ("extracted", "estimated", "bare"))
            lines.append(f"| {corner} | {band} | {extracted:.1f} | {estimated:.1f} | {bare:.1f} "
                         f"| {extracted / estimated:.3f} | {extracted / bare:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--scratch", default=str(ROOT / "build" / "ring_ratios"))
    args = parser.parse_args(argv)
    scratch = Path(args.scratch)
    scratch.mkdir(parents=True, exist_ok=True)
    results = {form: {corner: run(form, corner, scratch) for corner in CORNERS} for form in FORMS}
    print(table(results))


if __name__ == "__main__":
    sys.exit(main())
