"""The benches at a corner again, each operating point found by a start from zero.

Usage: python3 studies/operating_point/start_from_zero.py OUT.md RUN_NAME CORNER BENCH=FOLDER ...

Each FOLDER is the `signoff sim ... --out` folder of one bench at CORNER. The deck benches (ring,
pump, phases) run again from a copy of their deck with `option bypass=0` and
`optran 0 0 0 50n 20u 0` (a transient from zero with the supplies on, 20 us, in place of gmin
stepping) before the first analysis and after every reset, and their printed figures are set
side by side. The model bench runs again with every deck from zero but its standby one, and
every deck of the model and loop benches is compared node by node at each operating point.
OUT.md is a generated file. A run whose log shows gmin stepping, or no finished transient
operating point, fails the script.
"""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from lockhalfstep.crossings import read_printed  # noqa: E402
from lockhalfstep.spice import SPICEINIT  # noqa: E402
from lockhalfstep.measure import MeasurementError  # noqa: E402

import command_benches  # noqa: E402
from operating_points import START, started_cleanly, started_from_zero  # noqa: E402, F401

DECK_BENCHES = ("ring", "pump", "phases")
COMMAND_BENCHES = ("model", "loop")
WORK = ROOT / "build" / "studies" / "operating_point"


def run_bench(source, folder, bench):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(started_from_zero((source / "run.sp").read_text()))
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"{bench}: ngspice failed; see {folder / 'run.log'}")
    if not started_cleanly(log):
        raise MeasurementError(f"{bench}: an operating point did not come from the start from zero")
    post = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}_post.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise MeasurementError(f"{bench}: the post script failed; see {folder / 'post.log'}")
    return read_printed(folder / "post.log")


def deck_bench_rows(bench, source, corner):
    plain = read_printed(source / "post.log")
    if not plain:
        raise MeasurementError(f"{source}/post.log prints no figure")
    zero = run_bench(source, WORK / bench / corner, bench)
    if set(zero) != set(plain):
        raise MeasurementError(f"{bench}: the two runs print different figures")
    return [f"| {bench} | {name} | {plain[name]:.4g} | {zero[name]:.4g} |" for name in plain]


def millivolts(result):
    return f"{result['difference_v'] * 1e3:+.3g} at {result['node']}"


def nanoamps(result):
    if "branch" not in result:
        return "none"
    return f"{result['difference_a'] * 1e9:+.3g} at {result['branch']}"


def point_rows(rows):
    lines = ["| bench | deck | op | nodes | gmin stepping | from zero (mV) | over 1 mV | "
             "Newton from there (mV) | source stepping (mV) | source stepping (nA) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if "printed" in row:
            continue
        name = row["deck"] + (" (.ic held)" if row["held"] else "")
        lines.append(f"| {row['bench']} | {name} | {row['analysis']} | {row['zero']['nodes']} | "
                     f"{'yes' if row['plain_gmin'] else 'no'} | {millivolts(row['zero'])} | "
                     f"{row['zero']['over_limit']} | {millivolts(row['newton'])}"
                     f"{' (after gmin stepping)' if row['newton_gmin'] else ''} | "
                     f"{millivolts(row['source']) if row['source'] else 'failed'} | "
                     f"{nanoamps(row['source']) if row['source'] else 'failed'} |")
    printed = [row for row in rows if "printed" in row]
    if printed:
        lines += ["", "Decks that print values from an operating point and write no table of it, "
                  "run whole from zero:", "",
                  "| bench | deck | value | plain | from zero |", "|---|---|---|---|---|"]
        lines += [f"| {row['bench']} | {row['deck']} | {row['analysis']} | "
                  f"{row['printed'][0]:.6g} | {row['printed'][1]:.6g} |" for row in printed]
    return lines


def parse_folders(words):
    folders = {}
    for word in words:
        bench, _, folder = word.partition("=")
        if bench not in DECK_BENCHES + COMMAND_BENCHES or not folder or bench in folders:
            raise SystemExit(f"{word}: expected BENCH=FOLDER, each of ring, pump, phases, model "
                             f"and loop at most once")
        folders[bench] = Path(folder).resolve()
    if not folders:
        raise SystemExit(__doc__)
    return folders


def fallback(decks):
    if not decks:
        return "Newton's method from the start from zero converged without gmin stepping in every deck."
    return ("Newton's method from the start from zero fell back on gmin stepping in "
            + ", ".join(decks) + ".")


def deck_task(folders, corner):
    """Rows of the deck benches and the model bench's figures, and the CPU seconds."""
    lines, cpu_s = [], 0.0
    decks = [bench for bench in DECK_BENCHES if bench in folders]
    if decks:
        lines += ["", "## Deck benches", "", "| bench | figure | plain | from zero |", "|---|---|---|---|"]
        for bench in decks:
            lines += deck_bench_rows(bench, folders[bench] / "spec" / bench / corner, corner)
    if "model" in folders:
        source = folders["model"] / "spec" / "model" / corner
        figures, cpu_s, gmin = command_benches.model_rerun(source, WORK / "model" / corner, corner,
                                                           sys.stderr)
        lines += ["", "## Model bench", "", fallback(gmin), "",
                  "| figure | plain | from zero |", "|---|---|---|"]
        lines += [f"| {name} | {plain:.6g} | {zero:.6g} |"
                  for name, plain, zero in command_benches.figure_rows(source, figures)]
    return lines, cpu_s


def loop_task(folders, corner):
    """The loop bench's figures, and the CPU seconds."""
    if "loop" not in folders:
        return [], 0.0
    source = folders["loop"] / "spec" / "loop" / corner
    figures, cpu_s, gmin = command_benches.loop_rerun(source, WORK / "loop" / corner, corner, sys.stderr)
    lines = ["", "## Loop bench", "", fallback(gmin), "", "| figure | plain | from zero |", "|---|---|---|"]
    lines += [f"| {name} | {plain:.6g} | {zero:.6g} |"
              for name, plain, zero in command_benches.figure_rows(source, figures)]
    return lines, cpu_s


def point_task(folders, corner):
    """The node by node table of the model and loop benches, and the CPU seconds."""
    rows, cpu_s = [], 0.0
    for bench in COMMAND_BENCHES:
        if bench not in folders:
            continue
        source = folders[bench] / "spec" / bench / corner
        for name, text in command_benches.bench_decks(bench, source).items():
            found, deck_cpu = command_benches.deck_points(
                bench, name, text, source, WORK / bench / corner / "points")
            rows += found
            cpu_s += deck_cpu
    if not rows:
        return [], cpu_s
    lines = ["", "## Operating points node by node", "",
             "Each row is one operating point of a deck, cut to that operating point alone. "
             "Every column gives the largest difference from the plain operating point, and "
             "where it is: the start from zero (and how many nodes it moves by more than "
             "1 mV), Newton's method started from the state that the start from zero reached, "
             "and source stepping. Gmin stepping says whether the plain run needed it.", ""]
    return lines + point_rows(rows), cpu_s


def main(argv):
    if len(argv) < 5:
        raise SystemExit(__doc__)
    out, run_name, corner = argv[1:4]
    folders = parse_folders(argv[4:])
    lines = [f"# Benches at {corner} from a start from zero", "",
             f"Generated by studies/operating_point/start_from_zero.py from {run_name}; do not edit. "
             "Plain: the run as signoff made it (gmin stepping). From zero: each operating point "
             "from a 20 us transient from zero with the supplies on. A start from zero lets .ic "
             "go, so in the model and loop benches a deck with .ic, or one driven through a pipe, "
             "takes its operating point by Newton's method from the state that the start from zero "
             "reached with the .ic nodes held, and keeps .ic as the plain run does."]

    # one ngspice at a time in each of the three
    with ProcessPoolExecutor(max_workers=3) as pool:
        tasks = [pool.submit(task, folders, corner) for task in (deck_task, loop_task, point_task)]
        results = [task.result() for task in tasks]
    for found, _ in results:
        lines += found
    Path(out).write_text("\n".join(lines) + "\n")
    cpu_s = sum(cpu for _, cpu in results)
    print(f"start_from_zero.py: {cpu_s / 60:.2f} CPU minutes of the model and loop runs from zero",
          file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv)
