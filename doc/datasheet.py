#!/usr/bin/env python3
"""Writes doc/datasheet.rst from one whole sign-off run of every configuration."""

import argparse
import csv
import hashlib
import itertools
import json
import math
import re
import string
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "doc" / "datasheet.rst.in"
GENERATOR = "doc/datasheet.py"

# configurations the datasheet cannot go without; the main one holds the model bench
MAIN = "lockhalfstep"
DRAWN = "halfstep"
REQUIRED = (MAIN, DRAWN)
PLAN_BENCH = "model"

VERDICTS = ("PASS", "OPEN")
TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
REFERENCE_MHZ = 50.0
CODES = [doubled / 2 for doubled in range(16, 32)]

# standby, wake and start-up figures of the model bench: name, words, unit
TIMING = (
    ("standby_droop_mv", "filter droop over 100 us of standby", "mV"),
    ("iso_kicks_mv", "isolation switch kicks, entry and wake together", "mV"),
    ("ring_restart_ns", "ring restart after wake", "ns"),
    ("divider_start_error_ns", "divider's first edge against the reference edge", "ns"),
    ("relock_us", "relock after 100 us of standby, to under 200 ps", "us"),
    ("search_us", "band search", "us"),
    ("acquire_us", "acquisition from mid-window", "us"),
    ("cold_start_us", "cold start, bias wait to lock", "us"),
    ("locked_flag_us", "cold start to the locked flag", "us"),
)

# supply in standby, from the model bench's run of the whole PLL held at its standby pins
STANDBY = (
    ("standby_current_ua", "supply current", "uA"),
    ("standby_power_uw", "power", "uW"),
    ("band", "band kept", ""),
    ("lock_voltage_v", "vctrl held, the lock voltage at N = 15.5", "V"),
)

# what a command bench computes, where the words "its own script" would say too little
COMMAND_WORDS = {
    "model": "model",
    "loop": "transistors, two-run form",
    "logic": "RTL in Icarus",
    "flow": "stock OpenROAD flow",
    "jitter": "estimate from the ISF and .noise",
}

# conditions that a figure holds under only, named in the source of every row that reads it
FIGURE_CONDITIONS = {
    # the model bench's wake run raises div_run exactly at a reference edge, not from the
    # logic's output register
    "model.relock_us": "divider released at the reference edge",
}

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")
SOURCE_LINE = re.compile(r"^# (\w+) \((\w+)\) source: (.+?)\s*$")
STANDBY_SOURCE_LINE = re.compile(r"^# standby source: (.+?)\s*$", re.M)
SCHEMATIC_NOTE = re.compile(r"^(.+): simulated from the SPICE netlist, with no layout extracted$")
COMMIT = re.compile(r"[0-9a-f]{7,40}")
DATE = re.compile(r"\d{4}-\d\d-\d\dT\d\d:\d\d(:\d\d)?Z")


class Refused(Exception):
    """The folder does not hold a whole sign-off run that a datasheet can be made from."""


# reading the tree

class GitTree:
    """Files as committed at one commit of the repository."""

    def __init__(self, repository, commit):
        self.repository, self.commit = repository, commit
        if self._git("cat-file", "-e", f"{commit}^{{commit}}").returncode:
            raise Refused(f"commit {commit} is not in the repository at {repository}")

    def _git(self, *words):
        try:
            return subprocess.run(["git", "-C", str(self.repository), *words], capture_output=True)
        except OSError as error:
            raise Refused(f"git cannot run: {error}") from None

    def read(self, path):
        shown = self._git("show", f"{self.commit}:{path}")
        return shown.stdout if shown.returncode == 0 else None

    def names(self, folder):
        listed = self._git("ls-tree", "--name-only", f"{self.commit}:{folder}")
        if listed.returncode:
            raise Refused(f"{folder}/ is not in commit {self.commit}")
        return listed.stdout.decode().split()


class FolderTree:
    """Files in a folder, for tests."""

    def __init__(self, folder):
        self.folder = Path(folder)

    def read(self, path):
        file = self.folder / path
        return file.read_bytes() if file.is_file() else None

    def names(self, folder):
        if not (self.folder / folder).is_dir():
            raise Refused(f"{folder}/ is not in {self.folder}")
        return sorted(path.name for path in (self.folder / folder).iterdir())


def load_configuration(tree, name):
    text = tree.read(f"signoff/{name}.toml")
    if text is None:
        raise Refused(f"signoff/{name}.toml is not in the tree the run was made in")
    settings = tomllib.loads(text.decode())
    includes = settings.pop("include", [])
    for path in [includes] if isinstance(includes, str) else includes:
        included = tree.read(path)
        if included is None:
            raise Refused(f"{path}, included by signoff/{name}.toml, is not in the tree")
        for key, value in tomllib.loads(included.decode()).items():
            if isinstance(value, list) and isinstance(settings.get(key), list):
                settings[key] = value + settings[key]
            else:
                settings.setdefault(key, value)
    return settings


# points of a row

def number_word(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return str(value)
    return str(value) if isinstance(value, int) else f"{value:g}"


def row_corners(row, corners):
    names = [corner["name"] for corner in corners]
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples"):
        typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
        return typical[:1] or names[:1]
    return names


def expected_points(row, corners):
    """Where labels that values.csv holds for the row in a whole run (tt sample 9, ff temp=125 vdd=1.71)."""
    at = row.get("at", {})
    lists = [[(key, value) for value in (values if isinstance(values, list) else [values])]
             for key, values in at.items()]
    conditions = [" ".join(f"{key}={number_word(value)}" for key, value in combination)
                  for combination in itertools.product(*lists)]
    points = []
    for corner in row_corners(row, corners):
        for condition in conditions:
            place = f"{corner} {condition}".strip()
            if row.get("samples"):
                points += [f"{place} sample {sample}" for sample in range(1, row["samples"] + 1)]
            else:
                points.append(place)
    return points


def corner_of(point):
    return point.split()[0]


def margin(row, value):
    bounds = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    return min(bounds, default=0.0)


def worst(row, values):
    """The value nearest to failing the row's limits, as signoff picks it."""
    if not values:
        raise Refused(f"row {row['name']} has no value to pick a worst from")
    return min(values, key=lambda value: margin(row, value))


def limit_words(row):
    words = [f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row]
    return ", ".join(words) or "no limit"


# one configuration's run

@dataclass
class Row:
    settings: dict
    bench: str
    status: str
    points: list
    values: dict = field(default_factory=dict)
    netlist: str = ""
    pending: str = ""
    fault: str = ""

    @property
    def name(self):
        return self.settings["name"]

    def at_corner(self, corner):
        found = [value for point, value in self.values.items() if corner_of(point) == corner]
        return worst(self.settings, found) if found else None


@dataclass
class Run:
    name: str
    folder: Path
    settings: dict
    report: dict
    rows: list
    logs: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)
    standby_sources: dict = field(default_factory=dict)
    open_items: list = field(default_factory=list)

    @property
    def corners(self):
        return [corner["name"] for corner in self.settings.get("corner", [])]

    def bench(self, name):
        return next((bench for bench in self.settings.get("bench", []) if bench["name"] == name), None)

    def cell(self, name):
        return next((cell for cell in self.settings.get("cell", []) if cell["name"] == name), None)


def as_list(value):
    return [value] if isinstance(value, str) else list(value or [])


def read_report(folder, name):
    path = folder / "report.json"
    if not path.is_file():
        raise Refused(f"{path} is missing: the folder holds no signoff run of {name}")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise Refused(f"{path} is not a report signoff wrote: {error}") from None
    for key in ("name", "verdict", "not_run", "figures", "checks", "inputs"):
        if key not in report:
            raise Refused(f"{path} has no {key}")
    if report["name"] != name:
        raise Refused(f"{path} is the run of {report['name']}, not of {name}")
    if report.get("early"):
        raise Refused(f"{name} was run with --early, on an unrouted design")
    if report["not_run"]:
        raise Refused(f"{name} was run with --only: {', '.join(report['not_run'])} not run")
    if report["verdict"] == "PARTIAL":
        raise Refused(f"the verdict of {name} is PARTIAL: not a whole run")
    if report["verdict"] not in VERDICTS:
        raise Refused(f"the verdict of {name} is {report['verdict']!r}; a datasheet takes {' or '.join(VERDICTS)}")
    spec = report["checks"].get("spec")
    if not spec or spec.get("status") not in ("pass", "open") or not spec.get("items"):
        raise Refused(f"the spec check of {name} did not run whole")
    return report


def read_table(path, rows):
    if not path.is_file():
        raise Refused(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != TABLE_HEAD:
        raise Refused(f"{path} does not begin with the table head that signoff writes")
    body = [line for line in lines[2:] if line.strip()]
    if len(body) != len(rows):
        raise Refused(f"{path} has {len(body)} rows where the configuration has {len(rows)}")
    statuses = []
    for line, row in zip(body, rows):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise Refused(f"{path}: a row that cannot be read: {line}")
        if cells[0] != row.get("about", row["name"]):
            raise Refused(f"{path}: row {row['name']} is not where the configuration puts it")
        statuses.append(cells[7].removesuffix(" (stretch)"))
    return statuses


def read_values(path):
    if not path.is_file():
        raise Refused(f"{path} is missing")
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != VALUES_HEAD:
        raise Refused(f"{path} does not begin with the head that signoff writes")
    values = {}
    for line in table[1:]:
        if len(line) != len(VALUES_HEAD):
            raise Refused(f"{path}: a line that cannot be read: {','.join(line)}")
        name, point, text, _, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise Refused(f"{path}: {name} at {point} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise Refused(f"{path}: {name} at {point} is {text}")
        if point in values.setdefault(name, {}):
            raise Refused(f"{path}: {name} at {point} is given twice")
        values[name][point] = (value, netlist)
    return values


def schematic_notes(report):
    """Each note of the spec check that lists cells simulated from the schematic: names shown, and how many."""
    found = []
    for note in report["checks"]["spec"].get("notes", []):
        if match := SCHEMATIC_NOTE.match(note):
            words, unnamed = match.group(1), 0
            if more := re.search(r" and (\d+) more$", words):
                unnamed, words = int(more.group(1)), words[:more.start()]
            names = {part.strip() for piece in words.split(", ") for part in piece.split(" and ") if part.strip()}
            found.append((names, len(names) + unnamed))
    return found


def check_layouts(run):
    """A run must simulate every drawn cell from its extracted layout."""
    drawn = {cell["name"] for cell in run.settings.get("cell", []) if cell.get("layout")}
    plain = {cell["name"] for cell in run.settings.get("cell", []) if not cell.get("layout")}
    for names, count in schematic_notes(run.report):
        if hit := sorted(names & drawn):
            raise Refused(f"{run.name} simulated the schematic of the drawn {', '.join(hit)} (a --schematic run)")
        if count > len(plain):
            raise Refused(f"{run.name} simulated {count} cells from the schematic, and only {len(plain)} have"
                          " no layout (a --schematic run)")
    if schematic := [name for name in run.report["figures"] if name.endswith(".schematic")]:
        raise Refused(f"{run.name} judged {', '.join(schematic)} on the schematic")
    if run.settings.get("kind") != "models":
        for row in run.rows:
            if row.values and row.netlist != "layout":
                raise Refused(f"{run.name}: row {row.name} was simulated on the {row.netlist} netlist, not the layout")


def read_run(folder, name, settings):
    folder = Path(folder)
    report = read_report(folder, name)
    rows_settings = settings.get("spec", [])
    if not rows_settings:
        raise Refused(f"signoff/{name}.toml has no [[spec]] row")
    statuses = read_table(folder / "spec" / "table.md", rows_settings)
    values = read_values(folder / "spec" / "values.csv")
    benches = {bench["name"] for bench in settings.get("bench", [])}
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    corners = settings.get("corner", [])

    rows = []
    for row_settings, status in zip(rows_settings, statuses):
        row_name = row_settings["name"]
        bench = row_settings.get("figure", "").split(".")[0]
        row = Row(row_settings, bench, status, expected_points(row_settings, corners))
        item = items.get(row_name, {})
        row.pending = item.get("pending", "")
        found = values.pop(row_name, {})
        unprinted = bench in benches and not found and status == "not measured" and row.pending
        if unprinted:
            # a pending row that its bench does not print yet, such as a fractional-mode row of the
            # model bench: listed as pending with the run's reason, as a row with no bench is
            row.fault = item.get("text", "")
        elif bench in benches:
            missing = [point for point in row.points if point not in found]
            extra = [point for point in found if point not in row.points]
            if missing:
                raise Refused(f"{name}: row {row_name} of bench {bench} has no value at {', '.join(missing[:4])}"
                              + f" and {len(missing) - 4} more" * (len(missing) > 4))
            if extra:
                raise Refused(f"{name}: row {row_name} has values at {', '.join(extra[:4])}, which a whole run does not take")
            row.values = {point: found[point][0] for point in row.points}
            row.netlist = found[row.points[0]][1]
            figure = report["figures"].get(f"spec.{row_name}")
            if figure is None:
                raise Refused(f"{name}: the report gives no figure for row {row_name}")
            chosen = worst(row_settings, list(row.values.values()))
            if not math.isclose(figure, chosen, rel_tol=1e-4, abs_tol=1e-9):
                raise Refused(f"{name}: row {row_name} reads {figure:g} in the report and {chosen:g} in values.csv"
                              " (values.csv is from another run)")
        else:
            if found:
                raise Refused(f"{name}: row {row_name} has values but its bench {bench} is not in the configuration")
            if status != "not measured":
                raise Refused(f"{name}: row {row_name} reads {status!r} with no bench {bench}")
            if not row_settings.get("stretch") and not row.pending:
                raise Refused(f"{name}: row {row_name} is not measured and not on the pending list")
            row.fault = item.get("text", "")
        if not row_settings.get("stretch") and row_name not in items:
            raise Refused(f"{name}: the report's spec check has no item {row_name}")
        rows.append(row)
    if values:
        raise Refused(f"{name}: values.csv holds rows that the configuration has not: {', '.join(sorted(values))}")

    run = Run(name, folder, settings, report, rows)
    check_layouts(run)
    return run


# bench logs

def command_figures(path):
    if not path.is_file():
        raise Refused(f"{path} is missing")
    figures, sources = {}, {}
    for line in path.read_text(errors="replace").splitlines():
        if found := FIGURE_LINE.match(line):
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                continue
        elif found := SOURCE_LINE.match(line):
            sources[found.group(2)] = found.group(3)
    return figures, sources


def plan_prefix(ratio):
    doubled = round(2 * ratio)
    return f"plan_n{doubled // 2:02d}p{5 * (doubled % 2)}"


def read_plan_bench(run):
    """The plan bench's printed plan and timing figures at every corner of its rows."""
    corners = sorted({corner_of(point) for row in run.rows if row.bench == PLAN_BENCH for point in row.points},
                     key=run.corners.index)
    if not corners:
        raise Refused(f"{run.name} has no row of bench {PLAN_BENCH}, which prints the frequency plan")
    for corner in corners:
        path = run.folder / "spec" / PLAN_BENCH / corner / "command.log"
        figures = command_figures(path)[0]
        wanted = [name for name, _, _ in TIMING + STANDBY]
        for ratio in CODES:
            prefix = plan_prefix(ratio)
            wanted += [f"{prefix}_band", f"{prefix}_cal_fail", f"{prefix}_reached"]
            if figures.get(f"{prefix}_reached") == 1:
                wanted += [f"{prefix}_lock_v", f"{prefix}_margin_vdd"]
        if missing := [name for name in wanted if name not in figures]:
            raise Refused(f"bench {PLAN_BENCH} at {corner} printed no {', '.join(missing[:3])}"
                          + f" and {len(missing) - 3} more" * (len(missing) > 3)
                          + ", so the run cannot give the frequency plan" * any(name.startswith("plan_") for name in missing))
        if broken := [name for name in wanted if not math.isfinite(figures[name])]:
            raise Refused(f"bench {PLAN_BENCH} at {corner} printed {', '.join(broken)} as no number")
        for ratio in CODES:
            if figures[f"{plan_prefix(ratio)}_reached"] not in (0, 1):
                raise Refused(f"bench {PLAN_BENCH} at {corner}: {plan_prefix(ratio)}_reached is neither 0 nor 1")
        run.logs[corner] = figures
        stated = STANDBY_SOURCE_LINE.findall(path.read_text(errors="replace"))
        if len(stated) != 1:
            raise Refused(f"bench {PLAN_BENCH} at {corner} states the source of its standby figures"
                          f" {len(stated)} times, not once")
        run.standby_sources[corner] = stated[0]


def read_stated_sources(run):
    """Rows whose command bench states their source in its log, as the model bench does for the spur."""
    for row in run.rows:
        bench = run.bench(row.bench)
        if not row.values or bench is None or "deck" in bench:
            continue
        for corner in dict.fromkeys(corner_of(point) for point in row.points):
            path = run.folder / "spec" / row.bench / corner / "command.log"
            if path.is_file() and (text := command_figures(path)[1].get(row.name)):
                run.sources.setdefault(row.name, {})[corner] = text


# the commit

def check_inputs(run, tree):
    """Every committed input that the report hashes must be as at the commit."""
    for path, digest in run.report["inputs"].items():
        if path.startswith("build/"):
            continue
        content = tree.read(path)
        if content is None:
            raise Refused(f"{run.name} read {path}, which is not in the commit given")
        if hashlib.sha256(content).hexdigest() != digest:
            raise Refused(f"{run.name} read another {path} than the commit given holds: the run was made in another tree")


def read_open_items(tree):
    """The project's own rows of signoff/pending at the commit (keys without a colon), as (key, reason)."""
    text = tree.read("signoff/pending")
    items = []
    for line in (text or b"").decode().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if ":" not in key:
            if not reason.strip():
                raise Refused(f"the pending row {key} gives no reason")
            items.append((key, reason.strip()))
    return items


def configurations(tree):
    """Every configuration in signoff/ at the commit, as make signoff runs them, the required ones first."""
    names = [name.removesuffix(".toml") for name in tree.names("signoff")
             if name.endswith(".toml") and not name.endswith(".limits.toml")]
    if missing := [name for name in REQUIRED if name not in names]:
        raise Refused(f"signoff/ at the commit has no configuration {', '.join(missing)}")
    return [*REQUIRED, *sorted(set(names) - set(REQUIRED))]


def read_release(folder, tree):
    folder = Path(folder)
    if not folder.is_dir():
        raise Refused(f"{folder} is missing; make signoff writes it")
    names = configurations(tree)
    runs = {}
    for name in names:
        if not (folder / name).is_dir():
            raise Refused(f"{folder / name} is missing: the release holds no run of {name}")
        runs[name] = read_run(folder / name, name, load_configuration(tree, name))
    read_plan_bench(runs[MAIN])
    for run in runs.values():
        read_stated_sources(run)
    for run in runs.values():
        check_inputs(run, tree)
    runs[MAIN].open_items = read_open_items(tree)
    return runs


# text

def number(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e5:
        return str(int(value))
    return f"{value:.5g}"


def list_table(head, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [head, *body]:
        for index, cell in enumerate(row):
            text = str(cell) if str(cell) else " "
            lines.append(f"   {'* -' if index == 0 else '  -'} {text}")
    return "\n".join(lines)


def simple_table(head, body):
    """An RST simple table; the last column may run long."""
    rows = [[str(cell) for cell in row] for row in [head, *body]]
    for row in rows:
        if not row[0]:
            raise ValueError("a simple table's first column cannot be empty")
    widths = [max(len(row[index]) for row in rows) for index in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule]
    for position, row in enumerate(rows):
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
        if position == 0:
            lines.append(rule)
    lines.append(rule)
    return "\n".join(lines)


def joined(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def bench_source(run, row):
    """Where a row's figure comes from (model, schematic or extracted layout), and its condition."""
    condition = FIGURE_CONDITIONS.get(row.settings.get("figure"))
    if row.name in run.sources:
        texts = set(run.sources[row.name].values())
        if len(texts) == 1:
            stated = texts.pop()
        else:
            stated = "; ".join(f"{corner}: {text}" for corner, text in run.sources[row.name].items())
        return f"{stated}; {condition}" if condition else stated
    bench = run.bench(row.bench)
    if bench is None:
        return f"{row.bench} bench, not built yet"
    cells = as_list(bench.get("cell"))
    drawn = [cell for cell in cells if (run.cell(cell) or {}).get("layout")]
    if run.settings.get("kind") != "models" and row.netlist == "layout" or drawn and len(drawn) == len(cells):
        netlist = "extracted layout"
    elif drawn:
        netlist = f"schematic with the extracted {joined(drawn)}"
    elif cells:
        netlist = "schematic"
    else:
        netlist = ""
    what = f"{COMMAND_WORDS.get(row.bench, 'transistors' if 'deck' in bench else 'own script')} ({row.bench} bench)"
    if condition:
        what += f", {condition}"
    if bench.get("no_corners"):
        return f"{what}, no transistor corner"
    if row.bench == PLAN_BENCH and netlist:
        return f"{what}, parameters from the {netlist}"
    return f"{what}, {netlist}" if netlist else what


def row_status(row):
    stretch = " (stretch)" if row.settings.get("stretch") else ""
    if row.status.startswith("met"):
        return "met" + stretch
    if row.status.startswith("measured"):
        return "measured" + stretch
    words = "unmet" + stretch
    if row.pending:
        words += f", pending ({row.pending})"
    elif row.fault:
        words += f" ({row.fault})"
    return words


def rows_table(runs, corners):
    body = []
    for run in runs.values():
        for row in run.rows:
            settings = row.settings
            about = settings.get("about", "")
            label = f"``{row.name}``" + (f" ({run.name})" if run.name != MAIN else "")
            name = f"{label}: {about}" if about else label
            cells = [number(row.at_corner(corner)) if corner in run.corners else "" for corner in corners]
            body.append([name, limit_words(settings), *cells, settings.get("unit", ""),
                         bench_source(run, row), row_status(row)])
    return list_table(["Row", "Limit", *corners, "Unit", "Source", "Status"], body,
                      [34, 10, *[6] * len(corners), 6, 22, 14])


def plan_table(run):
    corners = list(run.logs)
    head = ["N", "Output (MHz)"]
    for corner in corners:
        head += [f"{corner} band", f"{corner} lock (V)", f"{corner} margin (vdd)"]
    body = []
    for ratio in CODES:
        prefix = plan_prefix(ratio)
        line = [f"{ratio:.1f}", number(ratio * REFERENCE_MHZ)]
        for corner in corners:
            figures = run.logs[corner]
            band = number(figures[f"{prefix}_band"]) + " (cal_fail)" * bool(figures[f"{prefix}_cal_fail"])
            if figures[f"{prefix}_reached"] == 1:
                line += [band, f"{figures[f'{prefix}_lock_v']:.3f}", f"{figures[f'{prefix}_margin_vdd']:.3f}"]
            else:
                line += [band, "no lock point", ""]
        body.append(line)
    return simple_table(head, body)


JITTER_BENCH = "jitter"
JITTER_GROUPS = ("ring_nodes", "rail", "pump", "filter")


def jitter_table(run):
    """The jitter bench's estimate by source group and by source, at each corner it ran."""
    rows = [row for row in run.rows if row.bench == JITTER_BENCH]
    if not rows:
        raise Refused(f"{run.name} has no row of bench {JITTER_BENCH}")
    if not any(row.values for row in rows):
        return "This run has no jitter estimate: its rows were not measured and stand on the pending list."
    corners = sorted({corner_of(point) for row in rows for point in row.points}, key=run.corners.index)
    body = []
    for corner in corners:
        figures = command_figures(run.folder / "spec" / JITTER_BENCH / corner / "command.log")[0]
        wanted = ["rj_ps"] + [f"rj_{group}_ps" for group in JITTER_GROUPS]
        if missing := [name for name in wanted if name not in figures]:
            raise Refused(f"bench {JITTER_BENCH} at {corner} printed no {', '.join(missing)}")
        for group in JITTER_GROUPS:
            label = group.replace("_", " ")
            body.append([f"{label}, in all", label, f"{figures[f'rj_{group}_ps']:.2f}", corner])
            parts = [(name, value) for name, value in figures.items()
                     if name.startswith(f"rj_{group}_") and name.endswith("_ps") and name != f"rj_{group}_ps"]
            for name, value in sorted(parts, key=lambda item: -item[1]):
                body.append([name[len(f"rj_{group}_"):-len("_ps")].replace("_", " "), label, f"{value:.2f}", corner])
        body.append(["total (estimate)", "all", f"{figures['rj_ps']:.2f}", corner])
    return simple_table(["Source", "Group", "rms jitter, 10 kHz to 25 MHz (ps)", "Corner"], body)


def timing_table(run):
    corners = list(run.logs)
    body = [[words, *[number(run.logs[corner][name]) for corner in corners], unit]
            for name, words, unit in TIMING]
    return simple_table(["Figure", *corners, "Unit"], body)


def standby_table(run):
    corners = list(run.logs)
    body = [[words, *[number(run.logs[corner][name]) for corner in corners], unit]
            for name, words, unit in STANDBY]
    return simple_table(["Figure", *corners, "Unit"], body)


def standby_words(run):
    """What the standby figures were simulated on, once when every corner says the same."""
    texts = set(run.standby_sources.values())
    if len(texts) == 1:
        return texts.pop()
    return "; ".join(f"at {corner}, {text}" for corner, text in run.standby_sources.items())


def named_row(runs, name):
    for run in runs.values():
        for row in run.rows:
            if row.name == name:
                return run, row
    raise Refused(f"no configuration has the row {name}")


def power_table(runs, names=("power", "logic_power")):
    body = []
    for name in names:
        run, row = named_row(runs, name)
        place = row_corners(row.settings, run.settings.get("corner", []))
        value = " / ".join(number(row.at_corner(corner)) for corner in place)
        body.append([f"``{name}``: {row.settings.get('about', '')}", limit_words(row.settings),
                     f"{value} ({', '.join(place)})" if row.values else "not measured",
                     row.settings.get("unit", ""), bench_source(run, row), row_status(row)])
    return list_table(["Row", "Limit", "Figure", "Unit", "Source", "Status"], body)


def area_table(runs):
    body = []
    for run in runs.values():
        figures = run.report["figures"]
        for cell in sorted({name.split(".")[0] for name in figures if name.endswith(".area_um2")}):
            wiring = figures.get(f"{cell}.wiring_fF")
            if wiring is None:
                raise Refused(f"the run of {run.name} reports no wiring of {cell}")
            body.append([cell, f"{figures[f'{cell}.area_um2']:.1f}", f"{wiring:.1f}"])
    if not any(name.endswith(".area_um2") for name in runs[DRAWN].report["figures"]):
        raise Refused(f"the run of {DRAWN} reports no area")
    return simple_table(["Cell", "Area (um2)", "Extracted wiring (fF)"], body)


def open_table(run):
    if not run.open_items:
        return "No item of the project is open."
    return list_table(["Item", "Reason"], [[f"``{key}``", reason] for key, reason in run.open_items])


def netlist_words(run):
    drawn = [cell["name"] for cell in run.settings.get("cell", []) if cell.get("layout")]
    plain = [cell["name"] for cell in run.settings.get("cell", []) if not cell.get("layout")]
    benches = [bench["name"] for bench in run.settings.get("bench", [])
               if set(as_list(bench.get("cell"))) & set(drawn)
               and any(row.bench == bench["name"] and row.values for row in run.rows)]
    if not drawn:
        return f"Every block is simulated from its schematic ({joined(plain)})."
    return (f"The {joined(benches)} benches simulate the extracted layout of {joined(drawn)}. "
            f"The other blocks stay schematic ({joined(plain)}), with junction areas and estimated wire loads.")


def verdicts(runs):
    return joined(f"SIGNOFF {run.report['verdict']} for {name}" for name, run in runs.items())


def render(runs, commit, date, template=TEMPLATE):
    main = runs[MAIN]
    corners = list(dict.fromkeys(corner for run in runs.values() for corner in run.corners))
    fields = {
        "generator": GENERATOR,
        "commit": commit,
        "date": date,
        "version": main.report.get("version", "unknown"),
        "verdicts": verdicts(runs),
        "open_words": (" OPEN means that everything that failed stands on the pending list, and those rows are"
                       " marked pending below." if any(run.report["verdict"] == "OPEN" for run in runs.values()) else ""),
        "netlists": netlist_words(main),
        "plan_table": plan_table(main),
        "rows_table": rows_table(runs, corners),
        "timing_table": timing_table(main),
        "jitter_table": jitter_table(main),
        "power_table": power_table(runs),
        "standby_table": standby_table(main),
        "standby_source": standby_words(main),
        "area_table": area_table(runs),
        "open_table": open_table(main),
        "plan_corners": joined(main.logs),
    }
    return string.Template(Path(template).read_text()).substitute(fields)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet from one whole sign-off run")
    parser.add_argument("release", help="folder with one signoff run of each configuration (build/release)")
    parser.add_argument("--commit", required=True, help="git rev-parse HEAD of the tree the run was made in")
    parser.add_argument("--date", required=True, help="UTC start of the run, as 2026-12-23T21:02Z")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--repository", default=str(ROOT))
    args = parser.parse_args(argv)
    try:
        if args.commit.endswith("-dirty"):
            raise Refused(f"the run was made in a tree with uncommitted changes ({args.commit})")
        if not COMMIT.fullmatch(args.commit):
            raise Refused(f"--commit {args.commit!r} is no commit hash")
        if not DATE.fullmatch(args.date):
            raise Refused(f"--date {args.date!r} is not a UTC time such as 2026-12-23T21:02Z")
        runs = read_release(args.release, GitTree(args.repository, args.commit))
        text = render(runs, args.commit[:12], args.date)
    except Refused as error:
        print(f"datasheet: refused: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"datasheet: {args.out} from the run at commit {args.commit}, started {args.date} ({verdicts(runs)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
