"""Transistor loop bench: measure the bands, preset the searched band, close the loop and judge lock."""

import argparse
import fcntl
import os
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from lockhalfstep import blocks, loopbench  # noqa: E402
from lockhalfstep.loopcommon import Corner, commit  # noqa: E402
from lockhalfstep.spice import BenchError, run_ngspice  # noqa: E402
from model import loop as model_loop  # noqa: E402

# figures written to the record, in this order
RECORD_FIGURES = ["locked", "worst_error_ps", "margin_ps", "mean_error_ps", "output_mhz", "first_error_ns",
                  "settle_us", "steady_us", "run_us", "band", "vctrl_preset_v", "vctrl_end_v", "preset_error_mv",
                  "steps_per_cycle", "cpu_minutes", "bench_cpu_minutes"]


def parse():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=float, default=15.5,
                        help="divider ratio N the loop runs at (default 15.5)")
    parser.add_argument("--target-ratio", type=float, default=None,
                        help="ratio the band and lock voltage are chosen for (default: --ratio)")
    parser.add_argument("--band", type=int, default=None,
                        help="preset this band code in place of the searched one")
    parser.add_argument("--step-ns", type=float, default=2.0,
                        help="phase error of the first compared pair, positive with the divider late")
    parser.add_argument("--full-us", type=float, default=None,
                        help="run the closed loop to this time with no early stop")
    parser.add_argument("--max-cycles", type=int, default=None,
                        help="reference cycles after the step at which the run stops unsettled")
    parser.add_argument("--form", choices=[loopbench.WHOLE, loopbench.TWO_RUN], default=None,
                        help="whole transistor loop, or settling run plus short transistor run "
                             "(default: the corner's form)")
    parser.add_argument("--record", type=Path, default=None,
                        help="table in which to record this run's figures with the commit")
    # signoff runs the bench as a fixed command, so make targets pass options through the environment
    arguments = sys.argv[1:] + shlex.split(os.environ.get("LOCKHALFSTEP_LOOP_OPTIONS", ""))
    return parser.parse_args(arguments)


# what a run simulates: a row is of the current circuits when the last commit that changed these
# is the same as for the run that writes the table
CIRCUIT_PATHS = ["circuits", "layout"]


def circuits_commit(root, revision):
    """The last commit at or before revision that changed the circuits, or 'unknown'.

    A dirty tree is 'uncommitted' only where the circuits themselves differ from the commit;
    a change elsewhere (this table, a study) leaves the circuits those of the commit."""
    try:
        if revision.endswith("-dirty"):
            changed = subprocess.run(["git", "status", "--porcelain", "--"] + CIRCUIT_PATHS, cwd=root,
                                     capture_output=True, text=True, check=True)
            if changed.stdout.strip():
                return "uncommitted"
            revision = revision[:-len("-dirty")]
        result = subprocess.run(["git", "log", "-1", "--format=%h", "--abbrev=12", revision, "--"]
                                + CIRCUIT_PATHS, cwd=root, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return result.stdout.strip() or "unknown"


def record(path, corner, options, figures, revision, circuits):
    """Keep one row a corner, ratio, run length and circuits in a generated Markdown table."""
    length = f"{options.full_us} us" if options.full_us else "settled + 0.5 us"
    key = (corner.name, f"{options.ratio:g}", length, circuits)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".lock"), "w") as guard:
        # ss and ff of make lock-corners finish in either order
        fcntl.flock(guard, fcntl.LOCK_EX)
        write_record(path, key, list(key) + [str(figures.get(name, "")) for name in RECORD_FIGURES]
                     + [revision])


COLUMNS = ["corner", "N", "run", "circuits"] + RECORD_FIGURES + ["commit"]


def write_record(path, key, row):
    rows = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            if not line.startswith("|"):
                continue
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if cells[0] in ("corner", "---") or set(cells[0]) <= {"-"}:
                continue
            if len(cells) != len(COLUMNS) + 1:
                raise BenchError(f"{path}: a row of {len(cells)} cells, not {len(COLUMNS) + 1}: {line}")
            rows[tuple(cells[:4])] = cells[:-1]
    rows[key] = row
    current = key[3]

    def standing(cells):
        return "those of the latest run" if cells[3] == current else "earlier circuits"

    lines = ["# Transistor loop runs",
             "",
             "Generated by benches/loop.py --record; do not edit. Schematic netlists, one row a corner,",
             "ratio, run length and set of circuits, from the latest run of each. `circuits` is the last",
             "commit that changed `circuits/` or `layout/` at or before the run's own commit. Rows of",
             f"circuits earlier than those of the latest recorded run ({current}) stay, marked as such.",
             "`make lock` and `make lock-corners` write it.",
             "",
             "| " + " | ".join(COLUMNS + ["circuits are"]) + " |",
             "|" + "---|" * (len(COLUMNS) + 1)]
    order = sorted(rows, key=lambda name: (rows[name][3] != current, name))
    lines += ["| " + " | ".join(rows[name] + [standing(rows[name])]) + " |" for name in order]
    path.write_text("\n".join(lines) + "\n")


def model_agreement(corner, figures, errors, ratio):
    """The model's step response against the transistor loop's, with the same blocks at this corner.

    The model takes the filter as drawn, the pump's currents and on-time at the preset
    voltage, and the band curve and Kvco that this bench measured.
    """
    parts = blocks.filter_passives(corner.netlist.read_text())
    text, _ = run_ngspice(blocks.passives_deck(corner, parts), corner.folder, "passives")
    passives = blocks.read_passives(text, parts)
    run_ngspice(blocks.pump_deck(corner, figures["vctrl_preset_v"]), corner.folder, "pump")
    pump = blocks.read_pump(corner.folder, corner.vdd)
    curve = np.loadtxt(corner.folder / "band_curve.txt", ndmin=2)
    try:
        params = model_loop.Parameters(
            r_ohm=passives["r"], c1_f=passives["c1"], c2_f=passives["c2"],
            i_up_a=pump["i_up_a"], i_down_a=pump["i_down_a"], on_time_s=pump["overlap_s"],
            curve_v=curve[:, 1], curve_hz=curve[:, 2], kvco_hz_per_v=figures["kvco_mhz_per_v"] * 1e6,
            vdd=corner.vdd, ratio=ratio)
        _, expected = model_loop.step_response(params, errors[0], len(errors))
        share = model_loop.model_error_pct(expected, errors, errors[0])
    except model_loop.ModelError as error:
        raise BenchError(f"model comparison: {error}") from None
    print("loop.py: model phase errors of the same cycles (ps): "
          + " ".join(f"{error * 1e12:.1f}" for error in expected), file=sys.stderr)
    return round(share, 2)


def main():
    options = parse()
    revision = commit(ROOT)
    corner = Corner.from_environment()
    corner.check()
    figures = loopbench.run(corner, ratio=options.ratio,
                            target_ratio=options.target_ratio or options.ratio,
                            forced_band=options.band, step_error_s=options.step_ns * 1e-9,
                            full_s=options.full_us * 1e-6 if options.full_us else None,
                            max_cycles=options.max_cycles or loopbench.max_cycles(corner.name),
                            form=options.form or loopbench.corner_form(corner.name),
                            log=sys.stderr)
    errors = figures.pop("step_errors_s")
    print("loop.py: phase errors of the first reference cycles (ps): "
          + " ".join(f"{error * 1e12:.1f}" for error in errors), file=sys.stderr)
    figures["model_error_pct"] = model_agreement(corner, figures, errors, options.ratio)
    for name, value in figures.items():
        print(f"{name} = {value}")
    if options.record:
        record(ROOT / options.record, corner, options, figures, revision,
               circuits_commit(ROOT, revision))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
