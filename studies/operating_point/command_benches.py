"""The model and loop benches' decks from a start from zero, set against their plain runs."""

import importlib.util
import re
from pathlib import Path

from lockhalfstep import loopbench, modelbench as model_bench, tworun
from lockhalfstep.loopcommon import Corner
from lockhalfstep.spice import BenchError, cpu_seconds
from lockhalfstep.measure import MeasurementError
from lockhalfstep.crossings import read_printed

import operating_points as points

ROOT = Path(__file__).resolve().parents[2]
# kept before any rerun puts its own in the product's place
PLAIN_RUN = loopbench.run_ngspice

# every deck that each bench writes at ff, where the loop bench takes its two-run form
DECKS = {
    "model": ("passives", "bands", "drift", "pump", "standby", "wake"),
    "loop": ("bands_search", "band_curve", "band_fine", "settling", "preset", "short", "passives",
             "pump"),
}


def has_ic(deck_text):
    return any(line.strip().lower().startswith(".ic ") for line in deck_text.splitlines())


def has_control(deck_text):
    return any(line.strip().lower() == ".control" for line in deck_text.splitlines())


def run_deck(deck_text, folder, name, from_zero):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text, cpu_s = PLAIN_RUN(deck_text, folder, name)
    except BenchError as error:
        raise MeasurementError(str(error)) from None
    if from_zero and not points.started_cleanly(text):
        raise MeasurementError(f"{name}: the operating point did not come from the start from zero; "
                               f"see {folder / (name + '.log')}")
    return text, cpu_s


def bench_decks(bench, folder):
    """{name: deck text} of a plain run's folder, which must hold exactly the bench's decks."""
    found = {path.stem: path.read_text() for path in sorted(folder.glob("*.sp"))}
    expected = set(DECKS[bench])
    if set(found) != expected:
        raise MeasurementError(f"{folder} holds the decks {sorted(found)}, expected {sorted(expected)}")
    return {name: found[name] for name in DECKS[bench]}


def corner_vdd(header_path):
    found = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", header_path.read_text())
    if not found:
        raise MeasurementError(f"{header_path} sets no vdd")
    return float(found[1])


# the benches again from zero

def analyses(deck_text):
    inside, count = False, 0
    for line in deck_text.splitlines():
        word = line.strip().lower()
        inside = (inside or word == ".control") and word != ".endc"
        count += inside and points.is_analysis(word)
    return count


def zero_nodeset(deck_text, folder, name):
    """The deck with a .nodeset of the state that a start from zero reaches with its .ic nodes
    held, and the CPU seconds of that start.

    A start from zero lets .ic go, so a deck with .ic (or one driven through a pipe, whose
    analysis is not in the deck) gets its operating point by Newton's method from there, with
    the .ic nodes held as in a plain run."""
    if analyses(deck_text) > 1:
        raise MeasurementError(f"{name}: a deck with .ic and {analyses(deck_text)} analyses")
    text, cpu_s = run_deck(points.operating_point_deck(deck_text, from_zero=True), Path(folder),
                           f"{name}_start", True)
    return points.with_nodeset(deck_text, points.nodes_of(points.initial_solutions(text)[0])), cpu_s


class Rerun:
    """The product's ngspice calls, each deck from zero, while the bench runs in this study."""

    def __init__(self):
        self.cpu_s = 0.0
        self.plain_run = loopbench.run_ngspice
        self.plain_session = loopbench.Session

    def run(self, deck_text, folder, name):
        if has_ic(deck_text):
            deck_text, cpu_s = zero_nodeset(deck_text, folder, name)
            self.cpu_s += cpu_s
            return self.plain_run(deck_text, folder, name)
        return run_deck(points.started_from_zero(deck_text), Path(folder), name, True)

    def session(self):
        outer = self

        class Session(self.plain_session):
            def __init__(self, deck_text, folder, name):
                deck_text, cpu_s = zero_nodeset(deck_text, folder, name)
                outer.cpu_s += cpu_s
                super().__init__(deck_text, folder, name)

        return Session

    def __enter__(self):
        session = self.session()
        model_bench.run_ngspice = loopbench.run_ngspice = self.run
        loopbench.Session = tworun.Session = session
        return self

    def __exit__(self, *_):
        model_bench.run_ngspice = loopbench.run_ngspice = self.plain_run
        loopbench.Session = tworun.Session = self.plain_session


def rerun_corner(plain_folder, folder, corner_name):
    folder.mkdir(parents=True, exist_ok=True)
    header = plain_folder / "header.spice"
    return Corner(name=corner_name, vdd=corner_vdd(header), header=header,
                  netlist=plain_folder / "cells.spice", folder=folder)


def model_rerun(plain_folder, folder, corner_name, log):
    """Figures of the model bench with every operating point from zero, and the CPU seconds."""
    corner = rerun_corner(plain_folder, folder, corner_name)
    try:
        with Rerun() as rerun:
            params, measured = model_bench.measure(corner, log)
            figures = model_bench.figures(params, measured, log)
    except (BenchError, ValueError) as error:
        raise MeasurementError(f"model bench from zero: {error}") from None
    return figures, sum(measured.cpu_s.values()) + rerun.cpu_s, gmin_decks(folder)


def gmin_decks(folder):
    """Decks of a rerun whose Newton's method from the start from zero fell back on gmin stepping."""
    return sorted(path.stem for path in folder.glob("*.log") if points.gmin_steps(path.read_text()))


def loop_rerun(plain_folder, folder, corner_name, log):
    """Figures of the loop bench as CI runs it, every operating point from zero, and the CPU seconds."""
    corner = rerun_corner(plain_folder, folder, corner_name)
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    loop_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop_bench)
    before = cpu_seconds()
    try:
        with Rerun() as rerun:
            figures = loopbench.run(corner, max_cycles=loopbench.max_cycles(corner_name),
                                    form=loopbench.corner_form(corner_name), log=log)
            errors = figures.pop("step_errors_s")
            loop_bench.run_ngspice = loopbench.run_ngspice
            figures["model_error_pct"] = loop_bench.model_agreement(corner, figures, errors, 15.5)
    except (BenchError, ValueError) as error:
        raise MeasurementError(f"loop bench from zero: {error}") from None
    return figures, cpu_seconds() - before, gmin_decks(folder)


def figure_rows(plain_folder, zero_figures):
    """(figure, plain, from zero) for every figure of a command bench but its CPU counts."""
    plain = read_printed(plain_folder / "command.log")
    keep = [name for name in plain if not name.endswith("cpu_minutes")]
    if not keep:
        raise MeasurementError(f"{plain_folder}/command.log prints no figure")
    missing = [name for name in keep if name not in zero_figures]
    if missing:
        raise MeasurementError(f"the run from zero gives no {', '.join(missing)}")
    rows = []
    for name in keep:
        try:
            rows.append((name, plain[name], float(zero_figures[name])))
        except (TypeError, ValueError):
            raise MeasurementError(f"the run from zero gives {name} = {zero_figures[name]!r}") from None
    return rows


# node by node

def point_checks(deck_text, analysis, folder, name, own_table=None):
    """One operating point of a deck: plain, from zero, Newton from the state reached from zero,
    and source stepping, each against the plain one. Returns the row and the CPU seconds.

    The plain run must give the bench's own operating point where its log has one."""
    def run(label, **patch):
        text, cpu_s = run_deck(points.operating_point_deck(deck_text, analysis, **patch), folder,
                               f"{name}_{analysis}_{label}", patch.get("from_zero", False))
        return text, points.initial_solutions(text)[0], cpu_s

    plain_log, plain, cpu_s = run("plain")
    if own_table is not None:
        check = points.compare_solutions(own_table, plain)
        if abs(check["difference_v"]) > 1e-6:
            raise MeasurementError(f"{name} {analysis}: the cut deck's operating point differs from "
                                   f"the bench's own by {check['difference_v'] * 1e3:.3f} mV at "
                                   f"{check['node']}")
    _, zero, more = run("zero", from_zero=True)
    cpu_s += more
    newton_log, newton, more = run("newton", nodeset=points.nodes_of(zero))
    cpu_s += more
    source_log, source, more = run("source", options=points.SOURCE_STEPPING)
    cpu_s += more
    # a failed source stepping still prints a table, which is not compared
    stepped = points.source_stepped(source_log)
    return {"plain_gmin": points.gmin_steps(plain_log),
            "newton_gmin": points.gmin_steps(newton_log),
            "zero": points.compare_solutions(plain, zero),
            "newton": points.compare_solutions(plain, newton),
            "source": points.compare_solutions(plain, source) if stepped else None}, cpu_s


def deck_points(bench, name, deck_text, plain_folder, folder):
    """Rows comparing every operating point of one deck, and the CPU seconds.

    A deck that only prints from its analyses runs whole from zero and its printed values are
    compared. A deck that the bench drives through a pipe has one operating point, and the
    pipe's log is compared where it shows it."""
    folder.mkdir(parents=True, exist_ok=True)
    own = plain_folder / f"{name}.log"
    own_text = own.read_text() if own.is_file() else ""
    if has_control(deck_text) and points.TABLE_TITLE not in own_text:
        zero_text, cpu_s = run_deck(points.started_from_zero(deck_text), folder, name, True)
        plain, zero = points.printed_values(own_text), points.printed_values(zero_text)
        if not plain or set(plain) != set(zero):
            raise MeasurementError(f"{name}: no operating point table, and the printed values "
                                   f"{sorted(plain)} and {sorted(zero)} do not pair")
        return [{"bench": bench, "deck": name, "analysis": value, "printed": (plain[value], zero[value])}
                for value in plain], cpu_s
    if has_control(deck_text) or points.TABLE_TITLE in own_text:
        tables = points.initial_solutions(own_text)
    else:
        tables = [None]
    rows, cpu_s = [], 0.0
    for analysis, table in enumerate(tables):
        row, more = point_checks(deck_text, analysis, folder, name, table)
        row.update({"bench": bench, "deck": name, "analysis": str(analysis), "held": has_ic(deck_text)})
        rows.append(row)
        cpu_s += more
    return rows, cpu_s
