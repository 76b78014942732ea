"""Floorplan of the ring, its phase buffers and taps, and the wire loads that follow from it."""

import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RING = os.path.join(ROOT, "circuits", "ring.spice")
PLL = os.path.join(ROOT, "circuits", "pll.spice")
MARK = "from circuits/ring_floorplan.py"

# The wire lines carry the high-capacitance variant (hrhc) of the Magic extraction rules,
# because range_high is tightest at ss, whose corner is cap high. --variant lrlc prints the
# low side for range_low at ff.
VARIANT = "hrhc"

# Layers as the extract section of sky130A.tech names them
LAYERS = {"poly": "*poly", "li": "allli", "m1": "allm1", "m2": "allm2", "m3": "allm3", "m4": "allm4"}

# Drawn widths: the kit's minimum (sky130A.tech, drc section, poly.1a, li.1, met1.1 to met4.1)
# except the bank straps on metal4, drawn 0.5 um wide for the via3 rows.
WIDTH = {"poly": 0.15, "li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.5}

# Hops between tiles run in channels at three times the minimum spacing (met2.2, met3.2) beside
# a quiet line (a vss or vring shield) on one side; the coupling to it counts as load to ground.
SHIELD_SPACING = {"m2": 0.42, "m3": 0.9}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("ring_floorplan: PDK_ROOT is not set")
    return root


def read_extract_rules(path, variant):
    """Area (aF/um^2), fringe (aF/um of edge) and sidewall (aF/um, offset um) for each layer.

    Read from the extract section of the Magic tech file, for the first style's lines that the
    variant falls under (defaultareacap, defaultperimeter and defaultsidewall on field oxide).
    """
    if not os.path.exists(path):
        raise SystemExit(f"ring_floorplan: no tech file at {path}")
    wanted = {magic: name for name, magic in LAYERS.items()}
    rules = {}
    inside = False
    active = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "extract" and len(words) == 1:
                inside = True
                continue
            if not inside:
                continue
            if words[0] == "end":
                break
            if words[0] == "variants":
                names = [word.strip("()") for word in " ".join(words[1:]).split(",")]
                active = words[1] == "*" or variant in names
                continue
            if not active or words[0] not in ("defaultareacap", "defaultperimeter", "defaultsidewall"):
                continue
            if words[1] not in wanted or len(words) < 4:
                continue
            layer = wanted[words[1]]
            entry = rules.setdefault(layer, {})
            key = words[0][len("default"):]
            # a layer's first line of each kind is its own value
            if key in entry:
                continue
            values = [float(word) for word in words[3:5]]
            entry[key] = values if key == "sidewall" else values[0]
    missing = [name for name in LAYERS if set(rules.get(name, {})) != {"areacap", "perimeter", "sidewall"}]
    if missing:
        raise SystemExit(f"ring_floorplan: {path} gives no full rule for {', '.join(missing)} in variant {variant}")
    return rules


def segment_af(rules, layer, length, shielded=False, width=None):
    """A wire's load in aF: area and both fringes to substrate, plus a shield's sidewall."""
    width = WIDTH[layer] if width is None else width
    rule = rules[layer]
    load = length * (rule["areacap"] * width + 2 * rule["perimeter"])
    if shielded:
        cap, offset = rule["sidewall"]
        load += length * cap / (SHIELD_SPACING[layer] + offset)
    return load


def plate_af(rules, width, height):
    """A bank plate of metal3 over field oxide: area and its whole edge."""
    rule = rules["m3"]
    return width * height * rule["areacap"] + 2 * (width + height) * rule["perimeter"]


# Placement
#
# The four stages sit in a 2 x 2 block, stage 0 bottom right, stage 1 top right, stage 2 top
# left, stage 3 bottom left, so every hop is one tile. Each tile holds two mirrored halves, one
# a node, devices toward the block's middle and the bank toward its outer edge. The eight phase
# buffers sit in a strip across the middle, below or above their own half, and the divider's
# 1/1.5 cell and strobe sit to the right of stage 0.
#
# Half-tile frame, in um: x from the tile's centre line outward, y from the half's inner
# (buffer) edge outward.
CHANNEL = 2.0                 # vertical channel between the two tile columns
BUFFER_STRIP = 10.0           # height of the middle strip with the eight buffers

DEVICES = {
    "inverter_n": {"drain": (1.5, 1.75), "gate": (0.8, 1.75)},
    "cross_n": {"drain": (4.0, 1.75), "gate": (4.9, 1.75)},
    "hold": {"drain": (6.5, 1.75)},
    "inverter_p": {"drain": (1.5, 6.0), "gate": (0.8, 6.0)},
    "cross_p": {"drain": (4.0, 6.0), "gate": (4.9, 6.0)},
    "switch": {"drain": [(1.5, 10.0), (3.5, 10.0), (6.0, 10.0)]},
    "keeper": {"node": [(1.5, 12.0), (3.5, 12.0), (6.0, 12.0)], "plate": [(2.0, 12.0), (4.0, 12.0), (6.5, 12.0)]},
}
TRUNK_X = 2.75                # metal2 riser that joins a node's drains
LINK_Y = 3.9                  # height at which a node leaves its tile, between the rows

# Bank: unit 2.45 um, within a plate at 0.84 um (capm.2a), 0.14 um of metal3 around the units
# (capm.3) and 1.34 um from a unit to the next plate (capm.11). Bits from the inner edge out:
# bit 0 one unit, bit 1 two side by side, bit 2 two by two.
UNIT_SPACE = 0.84
SURROUND = 0.14
PLATE_SPACE = 1.34
BANK_Y = 14.0
BANK_X = 0.46


def ring_widths(path=RING):
    """Widths of the devices that set the tile, read from the netlist: stage 0's p node."""
    names = {"XM0PP": "inverter_p", "XM0PN": "inverter_n", "XM0XPP": "cross_p", "XM0XPN": "cross_n",
             "XMHN0P": "hold", "XC0a_n0p": "unit"}
    widths = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] in names:
                match = re.search(r" w=([\d.]+)", line)
                widths[names[words[0]]] = float(match.group(1))
    if len(widths) != len(names):
        raise SystemExit(f"ring_floorplan: {path} lacks {', '.join(sorted(set(names.values()) - set(widths)))}")
    return widths


WIDTHS = ring_widths()
UNIT = WIDTHS["unit"]
FINGER = 4.5                  # widest finger drawn


def drain_straps():
    """Metal1 over the drain strips of a node's own devices: fingers of at most FINGER um."""
    total = 0.0
    for name in ("inverter_p", "inverter_n", "cross_p", "cross_n", "hold"):
        width = WIDTHS[name]
        fingers = math.ceil(width / FINGER)
        total += math.ceil(fingers / 2) * width / fingers
    return total


def bank_plates():
    """Each bit's metal3 plate as (x, y, width, height) and its units' count."""
    plates = []
    y = BANK_Y
    for bit, (columns, rows) in enumerate([(1, 1), (2, 1), (2, 2)]):
        width = columns * UNIT + (columns - 1) * UNIT_SPACE + 2 * SURROUND
        height = rows * UNIT + (rows - 1) * UNIT_SPACE + 2 * SURROUND
        plates.append({"bit": bit, "x": BANK_X, "y": y, "width": width, "height": height, "units": columns * rows})
        y += height - SURROUND + PLATE_SPACE
    return plates


# a half is as wide as its bank's two columns and the plate risers beside them
HALF_WIDTH = BANK_X + 2 * UNIT + UNIT_SPACE + 2 * SURROUND + 1.5

# Tiles: (column, row) of each stage. Every p half is on its tile's left, so the two nets of a
# hop run side by side.
TILES = {0: (1, 0), 1: (1, 1), 2: (0, 1), 3: (0, 0)}


def to_global(stage, half, point):
    column, row = TILES[stage]
    side = -1 if half == "p" else 1
    centre = HALF_WIDTH + column * (2 * HALF_WIDTH + CHANNEL)
    x = centre + side * point[0]
    # row 0 lies below the strip and row 1 above it, y = 0 at the strip's middle
    y = -(BUFFER_STRIP / 2 + point[1]) if row == 0 else BUFFER_STRIP / 2 + point[1]
    return x, y


def manhattan(a, b):
    return abs(a[0] - b[0]), abs(a[1] - b[1])


# Ring connectivity: node -> (stage and half of the inverter it drives)
NODES = {
    "n0p": (0, "p"), "n0n": (0, "n"), "n1p": (1, "p"), "n1n": (1, "n"),
    "n2p": (2, "p"), "n2n": (2, "n"), "n3p": (3, "p"), "n3n": (3, "n"),
}
NEXT = {"n0p": (1, "p"), "n0n": (1, "n"), "n1p": (2, "p"), "n1n": (2, "n"),
        "n2p": (3, "p"), "n2n": (3, "n"), "n3p": (0, "n"), "n3n": (0, "p")}

# Phase k's buffer and tap, as circuits/pll.spice wires them
PHASES = ["n0p", "n1n", "n2p", "n3n", "n0n", "n1p", "n2n", "n3p"]
DIVIDER_TAPS = {0: "1/1.5 cell and strobe", 4: "1/1.5 cell and strobe"}
BUFFER_IN = (4.0, -3.0)       # buffer input in its half's frame, in the strip
TAP_OUT = (5.5, -4.5)
DIVIDER_IN = (4 * HALF_WIDTH + CHANNEL + 6.0, None)


def hop(node):
    """Across and along distances from a node's exit to the next stage's inverter gate strap."""
    stage, half = NODES[node]
    next_stage, next_half = NEXT[node]
    start = to_global(stage, half, (TRUNK_X, LINK_Y))
    end = to_global(next_stage, next_half, (DEVICES["inverter_n"]["gate"][0], LINK_Y))
    return manhattan(start, end)


def node_routes(node):
    """Segments (name, layer, length, shielded) of one ring node."""
    stage, half = NODES[node]
    other = "n" if half == "p" else "p"
    routes = []

    def local(name, layer, a, b, shielded=False):
        dx, dy = manhattan(a, b)
        routes.append((name, layer, dx + dy, shielded))

    # own drains: metal1 straps in each row, metal2 riser between the rows
    local("inverter and cross drains, n row", "m1", DEVICES["inverter_n"]["drain"], DEVICES["cross_n"]["drain"])
    local("hold drain", "m1", DEVICES["cross_n"]["drain"], DEVICES["hold"]["drain"])
    local("inverter and cross drains, p row", "m1", DEVICES["inverter_p"]["drain"], DEVICES["cross_p"]["drain"])
    local("riser between the rows", "m2", (TRUNK_X, DEVICES["inverter_n"]["drain"][1]), (TRUNK_X, DEVICES["inverter_p"]["drain"][1]))
    routes.append(("drain finger straps", "m1", drain_straps(), False))

    # keepers and bank top plates
    local("riser to the keepers", "m2", (TRUNK_X, DEVICES["inverter_p"]["drain"][1]), (TRUNK_X, DEVICES["keeper"]["node"][0][1]))
    local("keeper strap", "m1", DEVICES["keeper"]["node"][0], DEVICES["keeper"]["node"][2])
    local("riser to the bank", "m2", (TRUNK_X, DEVICES["keeper"]["node"][0][1]), (TRUNK_X, BANK_Y))
    plates = bank_plates()
    gaps = sum(PLATE_SPACE + SURROUND for _ in plates[1:]) + UNIT_SPACE
    routes.append(("bank top strap between units, two columns", "m4", 2 * gaps + (UNIT + UNIT_SPACE), False))

    # cross pair gates of the other half: metal3 across the centre line
    gate = DEVICES["cross_n"]["gate"]
    start = to_global(stage, half, (TRUNK_X, LINK_Y))
    end = to_global(stage, other, (gate[0], LINK_Y))
    routes.append(("to the other half's cross pair", "m3", abs(start[0] - end[0]), False))
    routes.append(("cross pair gate strap", "m1", DEVICES["cross_p"]["gate"][1] - gate[1], False))
    routes.append(("gate heads, poly", "poly", 4 * 0.6, False))

    # next stage's inverter: metal3 across, metal2 along, both in channels beside a shield; the
    # two nets of a hop are matched in length to the longer, on metal3
    dx, dy = hop(node)
    pair = [other_node for other_node in NODES if NODES[other_node][0] == stage and other_node != node][0]
    longest = max(sum(hop(node)), sum(hop(pair)))
    routes.append(("to the next stage, across", "m3", dx, True))
    routes.append(("to the next stage, along", "m2", dy, True))
    routes.append(("length matching to the pair", "m3", longest - dx - dy, True))
    routes.append(("next inverter's gate strap", "m1", DEVICES["inverter_p"]["gate"][1] - DEVICES["inverter_n"]["gate"][1], False))

    # own phase buffer's input, straight below in the strip
    local("to the phase buffer", "m2", (TRUNK_X, LINK_Y), BUFFER_IN)
    return routes


def plate_routes(bit):
    """Segments of bit's plate node, from the plate's edge to its switch and keeper."""
    plate = bank_plates()[bit]
    switch = DEVICES["switch"]["drain"][bit]
    keeper = DEVICES["keeper"]["plate"][bit]
    riser = plate["y"] - switch[1]
    return [
        ("riser from the plate to the switch", "m2", riser, False),
        ("switch and keeper stub", "m1", abs(keeper[1] - switch[1]) + abs(keeper[0] - switch[0]), False),
    ]


def tap_routes(phase):
    """Segments of tap k: from its buffer to the divider, or to a dummy load on a matched route."""
    node = PHASES[phase]
    stage, half = NODES[node]
    start = to_global(stage, half, TAP_OUT)
    lengths = {}
    for other in DIVIDER_TAPS:
        s, h = NODES[PHASES[other]]
        a = to_global(s, h, TAP_OUT)
        lengths[other] = abs(DIVIDER_IN[0] - a[0])
    longest = max(lengths.values())
    if phase in DIVIDER_TAPS:
        across = abs(DIVIDER_IN[0] - start[0])
        # both divider inputs of the tap, 1/1.5 cell and strobe, a branch of 4 um
        return [
            ("to the divider, across the strip", "m3", across, True),
            ("branch to the strobe", "m2", 4.0, False),
            ("length matching to the longer tap", "m3", longest - across, True),
        ]
    # the dummy sits at the end of a route of the same length and layers
    return [
        ("to the dummy load, matched", "m3", longest, True),
        ("branch, matched", "m2", 4.0, False),
    ]


def total_ff(rules, routes):
    return sum(segment_af(rules, layer, length, shielded) for _, layer, length, shielded in routes) / 1000


def loads(variant=VARIANT, tech=None):
    """Wire loads in fF: ring nodes, bank plates (bit, node) and taps."""
    tech = tech or os.path.join(pdk_root(), "sky130A", "libs.tech", "magic", "sky130A.tech")
    rules = read_extract_rules(tech, variant)
    nodes = {node: total_ff(rules, node_routes(node)) for node in NODES}
    plates = {}
    for plate in bank_plates():
        own = plate_af(rules, plate["width"], plate["height"]) / 1000
        plates[plate["bit"]] = own + total_ff(rules, plate_routes(plate["bit"]))
    taps = {phase: total_ff(rules, tap_routes(phase)) for phase in range(8)}
    return {"nodes": nodes, "plates": plates, "taps": taps}


# Netlist lines
def ring_lines(values):
    lines = []
    for node in NODES:
        lines.append(f"Cw_{node} {node} vss {values['nodes'][node]:.2f}f $ wire, {MARK}")
        for bit in range(3):
            lines.append(f"Cw_b{bit}_{node} b{bit}_{node} vss {values['plates'][bit]:.2f}f $ plate and riser, {MARK}")
    return lines


def tap_lines(values):
    return [f"Cw_tap{phase} tap{phase} vss {values['taps'][phase]:.2f}f $ wire, {MARK}" for phase in range(8)]


PATTERN_RING = re.compile(r"^Cw_(n\d[pn]|b\d_n\d[pn]) ")
PATTERN_TAP = re.compile(r"^Cw_tap\d ")


def committed(path, pattern):
    """The generated lines of a netlist, by element name."""
    found = {}
    with open(path) as handle:
        for line in handle:
            if pattern.match(line):
                found[line.split()[0]] = line.rstrip("\n")
    return found


def rewrite(path, pattern, lines):
    """Put each generated line in place of the line of the same element name."""
    wanted = {line.split()[0]: line for line in lines}
    with open(path) as handle:
        text = handle.read().splitlines()
    seen = set()
    out = []
    for line in text:
        name = line.split()[0] if line.strip() else ""
        if pattern.match(line) and name in wanted:
            out.append(wanted[name])
            seen.add(name)
        elif pattern.match(line):
            raise SystemExit(f"ring_floorplan: {path} holds {name}, which the floorplan does not make")
        else:
            out.append(line)
    missing = sorted(set(wanted) - seen)
    if missing:
        raise SystemExit(f"ring_floorplan: {path} has no line for {', '.join(missing)}")
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


def report(values, variant):
    print(f"# wire loads from circuits/ring_floorplan.py, Magic extraction rules, variant {variant}")
    print("| net | route (um) | load (fF) |")
    print("|---|---|---|")
    for node in NODES:
        length = sum(length for _, _, length, _ in node_routes(node))
        print(f"| {node} | {length:.1f} | {values['nodes'][node]:.2f} |")
    for bit in range(3):
        length = sum(length for _, _, length, _ in plate_routes(bit))
        print(f"| bank plate, bit {bit} | {length:.1f} and the plate | {values['plates'][bit]:.2f} |")
    for phase in range(8):
        length = sum(length for _, _, length, _ in tap_routes(phase))
        print(f"| tap{phase} | {length:.1f} | {values['taps'][phase]:.2f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--variant", default=VARIANT, help="Magic extraction variant: hrhc, lrlc, or '' for nominal")
    parser.add_argument("--write", action="store_true", help="rewrite the tap wire lines in pll.spice")
    args = parser.parse_args(argv)
    values = loads(args.variant)
    if args.write:
        if args.variant != VARIANT:
            raise SystemExit(f"ring_floorplan: the netlists carry variant {VARIANT}")
        rewrite(PLL, PATTERN_TAP, tap_lines(values))
    report(values, args.variant)


if __name__ == "__main__":
    sys.exit(main())
