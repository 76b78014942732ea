"""Parallel fingers of one subcircuit merged into one device each, for the CPU study only."""

import argparse
import re
from collections import Counter

PARAMETER = re.compile(r"\b(ad|as|pd|ps|w|l)=([-+\d.eE]+)")


class MergeError(Exception):
    pass


def parse_device(line):
    """(drain, gate, source, bulk, model, parameters) of a kit MOS line."""
    words = line.split()
    if len(words) < 6:
        raise MergeError(f"a device line with too few nodes: {line.strip()}")
    parameters = {key: float(value) for key, value in PARAMETER.findall(line)}
    missing = {"ad", "as", "pd", "ps", "w", "l"} - parameters.keys()
    if missing:
        raise MergeError(f"{', '.join(sorted(missing))} missing in: {line.strip()}")
    if re.search(r"\bm=", line):
        raise MergeError(f"a device that already has m=: {line.strip()}")
    return words[1], words[2], words[3], words[4], words[5], parameters


def merge(lines, subckt):
    out, groups, inside, seen = [], {}, False, False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside, seen = True, True
        elif inside and words and words[0].lower() == ".ends":
            out += merged_lines(groups)
            groups, inside = {}, False
        elif inside and words and words[0][0] in "XxMm" and "fet" in words[5 if len(words) > 5 else -1]:
            drain, gate, source, bulk, model, p = parse_device(line)
            key = (tuple(sorted((drain, source))), gate, bulk, model, p["w"], p["l"])
            groups.setdefault(key, []).append((drain, source, p))
            continue
        out.append(line.rstrip("\n"))
    if not seen:
        raise MergeError(f"no subcircuit {subckt}")
    if inside:
        raise MergeError(f"subcircuit {subckt} has no .ends")
    return out


def merged_lines(groups):
    # each node keeps the junction area and perimeter it had
    lines = []
    for index, (key, fingers) in enumerate(groups.items()):
        (first, second), gate, bulk, model, width, length = key
        area, perimeter = Counter(), Counter()
        for drain, source, p in fingers:
            area[drain] += p["ad"]
            area[source] += p["as"]
            perimeter[drain] += p["pd"]
            perimeter[source] += p["ps"]
        count = len(fingers)
        if first == second:          # a device with drain and source on one node
            area[first] /= 2
            perimeter[first] /= 2
        line = (f"XMERGED{index} {first} {gate} {second} {bulk} {model} "
                f"ad={area[first] / count:.6g} pd={perimeter[first] / count:.6g} "
                f"as={area[second] / count:.6g} ps={perimeter[second] / count:.6g} "
                f"w={width:g} l={length:g}")
        lines.append(line + (f" m={count}" if count > 1 else ""))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells_in")
    parser.add_argument("cells_out")
    parser.add_argument("--subckt", default="ring")
    args = parser.parse_args()
    with open(args.cells_in) as handle:
        lines = merge(handle.readlines(), args.subckt)
    with open(args.cells_out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
