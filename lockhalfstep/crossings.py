"""Run records, printed figures and table lines of the crossings study."""

import csv
import json
import math
import os
import re

from lockhalfstep.measure import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
RING_BENCHES = ("ring", "phases", "divider")
RECORD_KEYS = ("bench", "crossing", "command", "commit", "ring_revision", "changed", "source", "cpu_minutes", "exit")


# run folder contents

def read_record(folder):
    """The study.json that run.py writes beside signoff's output."""
    path = os.path.join(folder, "study.json")
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    if not isinstance(record["cpu_minutes"], (int, float)) or record["cpu_minutes"] < 0:
        raise MeasurementError(f"{path}: cpu_minutes is not a time")
    return record


def read_values(path):
    """{row: value} from signoff's spec/values.csv, one value a row."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise MeasurementError(f"{path} has no row, where and value columns")
            for number, line in enumerate(reader, 2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise MeasurementError(f"{path}:{number}: {error}") from error
                if not math.isfinite(value):
                    raise MeasurementError(f"{path}:{number}: value is not finite")
                if line["row"] in values:
                    raise MeasurementError(f"{path}:{number}: row {line['row']} given twice")
                values[line["row"]] = value
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    return values


def read_printed(path):
    """{name: value} of the lines 'name = number' in a log, as signoff reads them; the last one wins."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def run_figures(folder, bench, crossing):
    """Every figure that the bench printed in this run, deck first, then its post script."""
    logs = os.path.join(folder, "spec", bench, crossing)
    figures = read_printed(os.path.join(logs, "run.log"))
    post = os.path.join(logs, "post.log")
    if os.path.exists(post):
        figures.update(read_printed(post))
    return figures


# judging and table

def judge(value, minimum=None, maximum=None):
    """'met' or 'missed' against a row's limits; a value that is not a finite number is missed."""
    if value is None or not math.isfinite(value):
        return "missed"
    if minimum is not None and value < minimum:
        return "missed"
    if maximum is not None and value > maximum:
        return "missed"
    return "met"


def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f"at least {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def number_text(value):
    return f"{value:.4g}"


def collect(folders):
    """Runs grouped as {(bench, ring_revision, source): {crossing: run}} with figures and rows read."""
    groups = {}
    for folder in sorted(folders):
        record = read_record(folder)
        bench, crossing = record["bench"], record["crossing"]
        run = dict(record, folder=folder)
        if record["exit"] in (0, 1):
            run["rows"] = read_values(os.path.join(folder, "spec", "values.csv"))
            run["figures"] = run_figures(folder, bench, crossing)
        else:
            run["rows"], run["figures"] = {}, {}
        key = (bench, record["ring_revision"] if bench in RING_BENCHES else "", record["source"])
        if crossing in groups.setdefault(key, {}):
            raise MeasurementError(f"two runs of {bench} at {crossing} with the same revision: {folder}")
        groups[key][crossing] = run
    if not groups:
        raise MeasurementError("no runs to table")
    return groups


def bench_table(bench, runs, crossings, rows):
    """Markdown lines for one bench: its rows against their limits, then every other printed figure."""
    header = "| Figure | Limit | " + " | ".join(crossings) + " |"
    lines = [header, "|---|---|" + "---|" * len(crossings)]
    own_rows = [row for row in rows if row["figure"].split(".")[0] == bench]
    shown = set()
    for row in own_rows:
        quantity = row["figure"].split(".", 1)[1].lower()
        shown.add(quantity)
        cells = []
        for crossing in crossings:
            run = runs.get(crossing)
            if run is None:
                cells.append("not run")
            elif row["name"] in run["rows"]:
                value = run["rows"][row["name"]]
                status = judge(value, row.get("min"), row.get("max"))
                cells.append(number_text(value) + ("" if status == "met" else " (missed)"))
            else:
                cells.append("no value (missed)")
        lines.append(f"| {row['name']} ({quantity}, {row.get('unit', '')}) | {limit_text(row)} | " + " | ".join(cells) + " |")
    names = []
    for crossing in crossings:
        for name in runs.get(crossing, {}).get("figures", {}):
            if name not in shown and name not in names:
                names.append(name)
    for name in names:
        cells = []
        for crossing in crossings:
            run = runs.get(crossing)
            if run is None:
                cells.append("not run")
            elif name in run["figures"]:
                cells.append(number_text(run["figures"][name]))
            else:
                cells.append("none")
        lines.append(f"| {name} | | " + " | ".join(cells) + " |")
    return lines
