"""Decks patched for a start from zero, and the operating points of their logs read and compared."""

import re

from lockhalfstep.measure import MeasurementError

START = ["option bypass=0", "optran 0 0 0 50n 20u 0"]
HOLD_PREFIX = "vzeroic"
TABLE_TITLE = "Initial Transient Solution"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PRINTED = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER.pattern})\s*$")
GMIN_NOTE = "Starting dynamic gmin stepping"
SOURCE_DONE = "Source stepping completed"


# deck patches

def started_from_zero(deck_text):
    """The deck with a start from zero before its first analysis and after every reset."""
    out, in_control, placed = [], False, False
    for line in deck_text.splitlines():
        word = line.strip().lower()
        if word == ".control":
            in_control = True
        elif in_control and not placed and is_analysis(word):
            out += START
            placed = True
        out.append(line)
        if in_control and word == "reset":
            out += START
            placed = True
    if not in_control:
        raise MeasurementError("the deck has no .control block")
    if not placed:
        raise MeasurementError("the deck runs no analysis in its .control block")
    return "\n".join(out) + "\n"


def held(deck_text):
    """The deck with every .ic node held by a voltage source in place of the .ic line.

    A plain transient operating point holds the .ic nodes, but the optran transient of a start
    from zero lets them go, so a source holds each of them there. Such a deck serves for its
    operating point alone, since the sources stay in the transient."""
    out, count, after_ic = [], 0, False
    for line in deck_text.splitlines():
        word = line.strip().lower()
        if after_ic and word.startswith("+"):
            raise MeasurementError("a .ic line goes on in a continuation line")
        after_ic = False
        if word.startswith(".ic "):
            entries = line.split()[1:]
            for entry in entries:
                match = re.fullmatch(r"v\(([^()\s]+)\)=(\S+)", entry, re.IGNORECASE)
                if not match or not NUMBER.fullmatch(match[2]):
                    raise MeasurementError(f"cannot read the .ic entry {entry!r}")
                out.append(f"{HOLD_PREFIX}{count} {match[1]} 0 {match[2]}")
                count += 1
            after_ic = True
            continue
        out.append(line)
    return "\n".join(out) + "\n"


SETUP_COMMANDS = ("alter", "alterparam", "reset")
SOURCE_STEPPING = ["option noopiter gminsteps=0 srcsteps=1"]


def is_analysis(word):
    return word in ("run", "op") or word.startswith("tran ")


def operating_point_deck(deck_text, analysis=0, from_zero=False, options=(), nodeset=None):
    """The deck cut to the operating point of one of its analyses.

    The .control block keeps the alter, alterparam and reset commands that come before that
    analysis, and the analysis becomes a transient of 2 ps. From zero, the operating point comes
    from the start from zero with the .ic nodes held. options are control lines put before the
    transient, and nodeset is {node: volts} for a .nodeset of every node."""
    lines, setup, inside, ended, found = [], [], False, False, 0
    for line in deck_text.splitlines():
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif word == ".end":
            ended = True
            break
        elif not inside:
            lines.append(line)
        elif is_analysis(word):
            found += 1
        elif found <= analysis and word.split()[:1] and word.split()[0] in SETUP_COMMANDS:
            setup.append(line)
    if inside or not ended:
        raise MeasurementError("the deck has an open .control block or no .end line")
    if analysis >= max(found, 1):
        raise MeasurementError(f"the deck runs {found} analyses, so it has no analysis {analysis}")
    text = "\n".join(lines) + "\n"
    if from_zero:
        text = held(text)
    if nodeset is not None:
        text += nodeset_lines(nodeset)
    control = ([".control"] + setup + (START if from_zero else []) + list(options)
               + ["tran 1p 2p", ".endc", ".end", ""])
    return text + "\n".join(control)


def nodeset_lines(nodeset):
    if not nodeset:
        raise MeasurementError("a nodeset needs at least one node")
    return "".join(f".nodeset v({node})={value:.9g}\n" for node, value in nodeset.items())


def with_nodeset(deck_text, nodeset):
    """The deck whole, with a .nodeset of every given node before its .control block or .end."""
    lines = deck_text.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() in (".control", ".end"):
            return "\n".join(lines[:index]) + "\n" + nodeset_lines(nodeset) + "\n".join(lines[index:]) + "\n"
    raise MeasurementError("the deck has no .control block and no .end line")


def nodes_of(solution):
    """The node voltages of an operating point, without branch currents or hold sources."""
    return {name: value for name, value in solution.items() if "#" not in name}


# logs

def initial_solutions(log_text):
    """Every initial transient solution of an ngspice log, in order, as {name: value}."""
    lines = log_text.splitlines()
    tables, index = [], 0
    while index < len(lines):
        if lines[index].strip() != TABLE_TITLE:
            index += 1
            continue
        heading = lines[index + 3].split() if index + 3 < len(lines) else []
        if heading != ["Node", "Voltage"]:
            raise MeasurementError(f"log line {index + 1}: the table has no Node and Voltage heading")
        table = {}
        index += 5
        while index < len(lines) and lines[index].strip():
            fields = lines[index].split()
            if len(fields) != 2 or not NUMBER.fullmatch(fields[1]):
                raise MeasurementError(f"log line {index + 1}: cannot read {lines[index].strip()!r}")
            name = fields[0].lower()
            if name in table:
                raise MeasurementError(f"log line {index + 1}: {name} is given twice")
            table[name] = float(fields[1])
            index += 1
        if not table:
            raise MeasurementError("an initial transient solution lists no node")
        tables.append(table)
    if not tables:
        raise MeasurementError("the log holds no initial transient solution")
    return tables


def printed_values(log_text):
    """{name: value} of every line 'name = number', for the decks that only print."""
    found = {}
    for line in log_text.splitlines():
        match = PRINTED.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def gmin_steps(log_text):
    """How many operating points of a log needed gmin stepping."""
    return log_text.count(GMIN_NOTE)


def source_stepped(log_text):
    """True when a run's operating point came from source stepping alone."""
    return (SOURCE_DONE in log_text and GMIN_NOTE not in log_text
            and "Transient op" not in log_text)


def started_cleanly(log_text):
    """True when a start from zero found its operating point, with no gmin stepping."""
    return GMIN_NOTE not in log_text and "Transient op finished" in log_text


# comparison

def compare_solutions(plain, zero, limit_v=1e-3):
    """The start from zero's operating point against the plain one, node by node.

    Every node and branch must be in both (the hold sources aside). Returns the node with the
    largest voltage difference (from zero minus plain), the branch with the largest current
    difference, and how many nodes differ by more than limit_v."""
    zero = {name: value for name, value in zero.items() if not name.startswith(HOLD_PREFIX)}
    missing = sorted(set(plain) ^ set(zero))
    if missing:
        raise MeasurementError(f"the two operating points differ in their names: {', '.join(missing[:5])}")
    nodes = sorted(name for name in plain if not name.endswith("#branch"))
    branches = sorted(name for name in plain if name.endswith("#branch"))
    if not nodes:
        raise MeasurementError("the operating points have no node")
    node = max(nodes, key=lambda name: abs(zero[name] - plain[name]))
    result = {
        "nodes": len(nodes),
        "over_limit": sum(abs(zero[name] - plain[name]) > limit_v for name in nodes),
        "node": node,
        "plain_v": plain[node],
        "zero_v": zero[node],
        "difference_v": zero[node] - plain[node],
    }
    if branches:
        branch = max(branches, key=lambda name: abs(zero[name] - plain[name]))
        result.update({"branch": branch, "plain_a": plain[branch], "zero_a": zero[branch],
                       "difference_a": zero[branch] - plain[branch]})
    return result
