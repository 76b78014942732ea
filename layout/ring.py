"""Layout of the ring (circuits/ring.spice), written to build/layout/ring.gds."""

import argparse
import re
from pathlib import Path

import gdstk

NETLIST = Path(__file__).resolve().parent.parent / "circuits" / "ring.spice"

# SKY130 layer, datatype
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, RPM, POLYRES = (93, 44), (94, 20), (86, 20), (66, 13)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Fingers of each device of one node, drawn in rows of one finger width each
N_ROW = {"XM0PN": 2, "XM0XPN": 1, "XMHN0P": 4}
P_ROW = {"XM0PP": 4, "XM0XPP": 2}
SWITCH_ROW = {"XS0_n0p": 1, "XS1_n0p": 2, "XS2_n0p": 4}

# Placement. We use the floorplan of circuits/ring_floorplan.py, with the stages in a 2 x 2
# block (stage 0 bottom right, 1 top right, 2 top left, 3 bottom left), so every hop is one
# tile. A tile holds two halves mirrored about its centre line, the p node left and the n node
# right, with the stage devices next to the middle strip and the bank toward the outer edge.
# The strip is kept free for the phase buffers and carries only the hops, the node taps and
# the straps from row to row.
NODES = ["n0p", "n0n", "n1p", "n1n", "n2p", "n2n", "n3p", "n3n"]
TILES = {0: (1, 0), 1: (1, 1), 2: (0, 1), 3: (0, 0)}        # stage: (column, row)
NEXT = {"n0p": "n1p", "n0n": "n1n", "n1p": "n2p", "n1n": "n2n", "n2p": "n3p", "n2n": "n3n",
        "n3p": "n0n", "n3n": "n0p"}
HOLD = {"n0p", "n3p"}                                        # the others carry a dummy hold device

STRIP = 10.0            # middle strip for the phase buffers
PITCH = 21.0            # tile to tile, leaving 1.5 um between neighbouring banks (capm.11)
U0 = 0.4                # first terminal from the tile's centre line
STEP = 0.5              # terminal to terminal, with the gates halfway
ROW_GAP = 1.5           # capm to capm of another plate (capm.11 with the plate's 0.14)
UNIT_GAP = 0.84         # capm to capm on one plate (capm.2a)
COLUMN0 = U0 + 1.9      # left bank column, with the plate risers passing on its inner side
TAP_LENGTH = 3.0
RUN_DEPTH = 0.5         # shallowest metal3 run of a hop, from the strip edge
ALONG_SPACING = 1.4     # run to run of a pair along the strip
ACROSS_SPACING = 1.0    # run to run of a pair across the strip, whose C overlaps less
ACROSS_EXTRA = 0.83     # added to the length of a C, for the load the runs along pick up
BAND_STRAP = 4.9        # first band strap from the tile's centre line, clear of the hold line
BAND_WIDTH = 0.2        # each band has a strap in both columns
BAND_PITCH = 0.5
STRAP_CLEARANCE = 0.4   # band strap to the inner C
SUPPLY_CLEARANCE = 1.5  # outer C to the supply straps and the hold chain

# Extra route length of each node, in um, set from the extracted node totals
# (build/extracted/ring.spice) so that the eight nodes carry one load
PAD = {"n0p": 0.3, "n0n": 0.0, "n1p": 1.35, "n1n": 2.95, "n2p": 0.0, "n2n": 0.35, "n3p": 0.0, "n3n": 4.0}
RESISTOR_SEGMENTS = 4


def read_sizes(path=NETLIST):
    """w and l of every element of the netlist, by name."""
    sizes = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0][0] in "XC":
                sizes[words[0]] = {key: float(value) for key, value in re.findall(r"\b([wl])=([\d.]+)", line)}
    return sizes


def finger_width(sizes, row):
    widths = {round(sizes[name]["w"] / count, 4) for name, count in row.items()}
    if len(widths) != 1:
        raise SystemExit(f"ring layout: {', '.join(row)} do not share a finger width")
    return widths.pop()


def heights(widths):
    """Rows of a half, in um from the strip edge outward."""
    h = {"vss": 0.35, "n": 0.9}
    h["head_n"] = h["n"] + widths["n"] + 0.335
    h["head_p"] = h["head_n"] + 0.565
    h["cross"] = (h["head_n"] + 0.285, h["head_n"] + 0.745)
    h["p"] = h["head_p"] + 0.35
    h["vring"] = h["p"] + widths["p"] + 0.525
    h["well_p"] = (h["head_n"] + 0.365, h["vring"] + 0.55)
    h["vss2"] = h["well_p"][1] + 0.545
    h["switch"] = h["vss2"] + 0.505
    h["bands"] = {2: h["switch"] + 0.35, 1: h["switch"] + 1.05, 0: h["switch"] + 1.75}
    top = h["switch"] + widths["switch"]
    h["head_sa"], h["head_sb"] = top + 0.335, top + 0.875
    h["keeper"] = h["head_sb"] + 0.375
    h["vk"] = h["keeper"] + widths["keeper"] / 2
    h["vdd"] = h["keeper"] + widths["keeper"] + 0.53
    h["well_k"] = (top + 0.4, h["vdd"] + 0.5)
    h["bank"] = h["vdd"] + 0.35
    h["nstrap"], h["pstrap"] = h["n"] + 0.7, h["p"] + 1.65
    return h


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y, half=0.07):
    rect(cell, PIN[layer], x - half, y - half, x + half, y + half)
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


class Frame:
    """One half, with u from the tile's centre line outward and v from the strip outward.

    Without a row the frame is the cell's own x and y.
    """

    def __init__(self, cell, centre=0.0, side=1, row=None):
        self.cell, self.centre, self.side, self.row = cell, centre, side, row

    def x(self, u):
        return self.centre + self.side * u

    def y(self, v):
        if self.row is None:
            return v
        return STRIP / 2 + v if self.row else -(STRIP / 2 + v)

    def box(self, layer, u0, v0, u1, v1):
        rect(self.cell, layer, self.x(u0), self.y(v0), self.x(u1), self.y(v1))


# Cuts from li (0) up to met4 (4): cut, its half size, and the half sizes of the pads below and above
METALS = [LI, MET1, MET2, MET3, MET4]
CUTS = [(MCON, 0.085, None, 0.16), (VIA1, 0.075, 0.16, 0.16), (VIA2, 0.1, 0.185, 0.165),
        (VIA3, 0.1, 0.19, 0.165)]


def stack(f, u, v, low, high):
    for level in range(low, high):
        cut, half, below, above = CUTS[level]
        f.box(cut, u - half, v - half, u + half, v + half)
        if below:
            f.box(METALS[level], u - below, v - below, u + below, v + below)
        f.box(METALS[level + 1], u - above, v - above, u + above, v + above)


def snap(value):
    return round(value / 0.005) * 0.005


def contacts(f, u, v0, width, mcon=False):
    """Contacts of one diffusion terminal and the li over them; returns the li's extent."""
    count = int((width - 0.12 + 0.17) / 0.34 + 1e-6)
    start = snap(v0 + (width - (0.34 * count - 0.17)) / 2)
    for i in range(count):
        f.box(LICON, u - 0.085, start + 0.34 * i, u + 0.085, start + 0.34 * i + 0.17)
    low, high = start - 0.1, start + 0.34 * count - 0.07
    f.box(LI, u - 0.085, low, u + 0.085, high)
    if mcon:
        cuts = int((high - low - 0.17) / 0.36 + 1e-6) + 1
        first = snap((low + high) / 2 - 0.18 * (cuts - 1))
        for i in range(cuts):
            v = first + 0.36 * i
            f.box(MCON, u - 0.085, v - 0.085, u + 0.085, v + 0.085)
        f.box(MET1, u - 0.115, first - 0.145, u + 0.115, first + 0.36 * (cuts - 1) + 0.145)
    return low, high


def diffusion(f, first, last, v0, width, implant):
    f.box(DIFF, first - 0.145, v0, last + 0.145, v0 + width)
    f.box(implant, first - 0.27, v0 - 0.125, last + 0.27, v0 + width + 0.125)


def head(f, u, v):
    f.box(POLY, u - 0.135, v - 0.165, u + 0.135, v + 0.165)
    f.box(LICON, u - 0.085, v - 0.085, u + 0.085, v + 0.085)


def li_strap(f, v, positions):
    f.box(LI, min(positions) - 0.165, v - 0.085, max(positions) + 0.165, v + 0.085)


def terminal(i):
    return U0 + STEP * i


def gate(j):
    return U0 + STEP * j + STEP / 2


def node_half(f, widths, h, hold):
    """A node's stage devices, bank switches, keepers and bank."""
    wn, wp, ws, wk, unit = widths["n"], widths["p"], widths["switch"], widths["keeper"], widths["unit"]
    head_n, head_p, vk = h["head_n"], h["head_p"], h["vk"]

    # n row: vss X node I vss I node H vss H node H vss H node
    diffusion(f, terminal(0), terminal(7), h["n"], wn, NSDM)
    f.box(NSDM, 0, h["n"] - 0.125, terminal(0), h["n"] + wn + 0.125)
    spans = {}
    for i in range(8):
        spans[i] = contacts(f, terminal(i), h["n"], wn, mcon=i % 2 == 1)
        if i % 2 == 0:
            f.box(LI, terminal(i) - 0.085, h["vss"], terminal(i) + 0.085, spans[i][1])
    for j in range(7):
        f.box(POLY, gate(j) - 0.075, h["n"] - 0.13, gate(j) + 0.075, head_n)
        head(f, gate(j), head_n)

    # p row: vring X node X vring I node I vring I node I vring
    diffusion(f, terminal(0), terminal(6), h["p"], wp, PSDM)
    f.box(PSDM, 0, h["p"] - 0.125, terminal(0), h["p"] + wp + 0.125)
    for i in range(7):
        low, high = contacts(f, terminal(i), h["p"], wp, mcon=i % 2 == 1)
        if i % 2 == 0:
            f.box(LI, terminal(i) - 0.085, low, terminal(i) + 0.085, h["vring"])
        else:
            # the node's columns run through both rows
            f.box(MET1, terminal(i) - 0.115, spans[i][0] + 0.05, terminal(i) + 0.115, high - 0.05)
    for j in range(6):
        f.box(POLY, gate(j) - 0.075, head_p, gate(j) + 0.075, h["p"] + wp + 0.13)
        head(f, gate(j), head_p)

    # gate contacts between the rows: cross pair (X), inverter (I), hold (H)
    li_strap(f, head_n, [terminal(0), gate(0)])
    li_strap(f, head_n, [gate(1), gate(2)])
    li_strap(f, head_n, [gate(3), gate(6), terminal(8)])
    li_strap(f, head_p, [gate(0), gate(1)])
    li_strap(f, head_p, [gate(2), gate(5)])
    for j in (0, 2):
        f.box(LI, gate(j) - 0.085, head_n, gate(j) + 0.085, head_p)
    f.box(NPC, terminal(0) - 0.2, head_n - 0.185, terminal(8) + 0.2, head_p + 0.185)
    stack(f, terminal(0), head_n, 0, 1)
    f.box(MET1, terminal(0) - 0.16, head_n - 0.16, terminal(0) + 0.16, h["cross"][1] + 0.16)
    stack(f, terminal(2), head_n, 0, 2)
    stack(f, terminal(8), head_n, 0, 2)

    # hold gate out to the hold line over the switches' vss rail, or to that rail for the dummy
    f.box(MET2, terminal(8) - 0.07, head_n, terminal(8) + 0.07, h["vss2"])
    if hold:
        stack(f, terminal(8), h["vss2"], 2, 3)
    else:
        stack(f, terminal(8), h["vss2"], 1, 2)

    # node straps, the exit and tap vias, the next node's input, and the riser to the bank
    f.box(MET1, terminal(0) - 0.16, h["nstrap"] - 0.15, terminal(7) + 0.115, h["nstrap"] + 0.15)
    f.box(MET1, terminal(1) - 0.115, h["pstrap"] - 0.15, terminal(6) + 0.16, h["pstrap"] + 0.15)
    for u in (terminal(0), terminal(4)):
        stack(f, u, h["nstrap"], 1, 2)
        f.box(MET2, u - 0.07, 0, u + 0.07, h["nstrap"])
    f.box(MET2, terminal(2) - 0.07, 0, terminal(2) + 0.07, head_n)
    stack(f, terminal(6), h["pstrap"], 1, 4)
    f.box(MET3, terminal(6) - 0.25, h["pstrap"] - 0.25, terminal(6) + 0.25, h["pstrap"] + 0.25)

    # switch row: vss S2 b2 S2 vss S2 b2 S2 vss S1 b1 S1 vss S0 b0
    diffusion(f, terminal(0), terminal(7), h["switch"], ws, NSDM)
    f.box(NSDM, 0, h["switch"] - 0.125, terminal(0), h["switch"] + ws + 0.125)
    for i in range(8):
        low, high = contacts(f, terminal(i), h["switch"], ws, mcon=i % 2 == 1)
        if i % 2 == 0:
            f.box(LI, terminal(i) - 0.085, h["vss2"], terminal(i) + 0.085, high)
        elif i > 1:
            # plate columns up to the keepers
            f.box(MET1, terminal(i) - 0.115, low + 0.05, terminal(i) + 0.115, vk)
    middle = h["switch"] + ws / 2
    f.box(MET1, terminal(1) - 0.115, middle - 0.15, terminal(3) + 0.115, middle + 0.15)

    # keepers (node K2 b2, b1 K1 node K0 b0) on the switches' gates
    diffusion(f, terminal(2), terminal(3), h["keeper"], wk, PSDM)
    diffusion(f, terminal(5), terminal(7), h["keeper"], wk, PSDM)
    f.box(PSDM, terminal(3) + 0.27, h["keeper"] - 0.125, terminal(5) - 0.27, h["keeper"] + wk + 0.125)
    for i in (2, 3, 5, 6, 7):
        contacts(f, terminal(i), h["keeper"], wk)
        stack(f, terminal(i), vk, 0, {2: 3, 6: 4}.get(i, 2))
    for j in range(7):
        level = h["head_sb"] if j in (4, 5) else h["head_sa"]
        top = h["keeper"] + wk + 0.13 if j in (2, 5, 6) else level + 0.165
        f.box(POLY, gate(j) - 0.075, h["switch"] - 0.13, gate(j) + 0.075, top)
        head(f, gate(j), level)
    f.box(NPC, terminal(0) - 0.2, h["head_sa"] - 0.185, terminal(7) + 0.2, h["head_sb"] + 0.185)
    li_strap(f, h["head_sa"], [gate(0), gate(3), terminal(2)])
    li_strap(f, h["head_sb"], [terminal(4), gate(4), gate(5)])
    li_strap(f, h["head_sa"], [terminal(6), gate(6)])
    for band, i, v in ((2, 2, h["head_sa"]), (1, 4, h["head_sb"]), (0, 6, h["head_sa"])):
        stack(f, terminal(i), v, 0, 2)
        f.box(MET2, terminal(i) - 0.07, h["bands"][band], terminal(i) + 0.07, v)
        stack(f, terminal(i), h["bands"][band], 2, 3)

    # the node on metal3 along the keepers, where the metal4 riser lands
    f.box(MET3, terminal(2) - 0.19, vk - 0.19, terminal(6) + 0.19, vk + 0.19)

    # bank: bit 0 one unit, bit 1 two side by side, bit 2 two by two, each on its own plate
    columns = [COLUMN0, COLUMN0 + unit + UNIT_GAP]
    rows = [h["bank"]]
    for gap in (ROW_GAP, ROW_GAP, UNIT_GAP):
        rows.append(rows[-1] + unit + gap)
    plates = {0: ([1], [0]), 1: ([0, 1], [1]), 2: ([0, 1], [2, 3])}
    risers = {0: 7, 1: 5, 2: 3}
    for bit, (used_columns, used_rows) in plates.items():
        u0, u1 = columns[used_columns[0]] - 0.14, columns[used_columns[-1]] + unit + 0.14
        v0, v1 = rows[used_rows[0]] - 0.14, rows[used_rows[-1]] + unit + 0.14
        f.box(MET3, u0, v0, u1, v1)
        for column in used_columns:
            for row in used_rows:
                mim_unit(f, columns[column], rows[row], unit)

        # the plate's riser on metal2 from its keeper, onto a metal3 tab clear of the capm
        riser = terminal(risers[bit])
        if riser < u0:
            f.box(MET3, riser - 0.2, v0, u0, v0 + 0.5)
            via = v0 + 0.25
        else:
            f.box(MET3, riser - 0.2, v0 - 0.45, riser + 0.2, v0)
            via = v0 - 0.225
        f.box(MET2, riser - 0.07, vk, riser + 0.07, via)
        stack(f, riser, via, 2, 3)

    # top plates: the riser up over the left column, clear of the plate edges, and a bar
    # through each row's units
    f.box(MET4, terminal(6) - 0.15, h["pstrap"], terminal(6) + 0.15, rows[3] + unit / 2 + 0.15)
    for row in rows:
        f.box(MET4, terminal(6) - 0.15, row + unit / 2 - 0.15, columns[1] + unit / 2, row + unit / 2 + 0.15)


def mim_unit(f, u0, v0, size):
    """One capm unit with a 2 x 2 via3 array at its middle and metal4 over it.

    Magic charges every via3 on the capm with wiring to the plate and the substrate (about
    1.3 fF a unit for a full array), so the top plate is contacted at its middle only. The
    metal3 plate is drawn by the caller.
    """
    f.box(CAPM, u0, v0, u0 + size, v0 + size)
    middle_u, middle_v = u0 + size / 2, v0 + size / 2
    for du in (-0.3, 0.1):
        for dv in (-0.3, 0.1):
            f.box(VIA3, middle_u + du, middle_v + dv, middle_u + du + 0.2, middle_v + dv + 0.2)
    f.box(MET4, middle_u - 0.365, middle_v - 0.365, middle_u + 0.365, middle_v + 0.365)


def rail(cell, y, x0, x1, implant):
    rect(cell, MET1, x0, y - 0.3, x1, y + 0.3)
    rect(cell, LI, x0 + 0.1, y - 0.17, x1 - 0.1, y + 0.17)
    rect(cell, TAP, x0 + 0.2, y - 0.205, x1 - 0.2, y + 0.205)
    rect(cell, implant, x0 + 0.075, y - 0.33, x1 - 0.075, y + 0.33)
    x = x0 + 0.3
    while x + 0.17 < x1 - 0.3:
        rect(cell, LICON, x, y - 0.085, x + 0.17, y + 0.085)
        rect(cell, MCON, x, y - 0.085, x + 0.17, y + 0.085)
        x += 0.38


def halves(cell):
    frames = {}
    for node in NODES:
        column, row = TILES[int(node[1])]
        frames[node] = Frame(cell, PITCH * column, -1 if node[2] == "p" else 1, row)
    return frames


def hops(frames):
    """Each node's route to the next stage's gates, as its corners and the length of its pad.

    A route is a metal2 leg from the row, metal3 through the strip and a metal2 leg into the
    next row. A hop along the strip is one straight run, the longer of a pair on the shallow
    level and the other one level deeper, and both take the length of the longest. A hop
    across the strip is a C that turns back toward its tile beyond the band straps, on the
    two levels below the shallow one, which clears the ends of the runs along the strip in
    the corners. The outer C of a pair turns 1.8 um further out than the inner one, which
    gives both one length.
    """
    def depth(level):
        return RUN_DEPTH + level * ALONG_SPACING

    ends = {node: (frames[node], frames[NEXT[node]]) for node in NODES}
    points = {node: (start.x(terminal(0)), end.x(terminal(2))) for node, (start, end) in ends.items()}
    along = [node for node, (start, end) in ends.items() if start.row == end.row]
    spans = {node: abs(points[node][1] - points[node][0]) for node in along}
    levels = {node: 0 if spans[node] >= spans[pair(node)] else 1 for node in along}
    length = max(spans[node] + 2 * depth(levels[node]) for node in along)
    inside = BAND_STRAP + 2 * BAND_PITCH + BAND_WIDTH / 2 + STRAP_CLEARANCE + 0.165
    bend = max(length, 2 * inside + STRIP + terminal(0) + terminal(2)) + ACROSS_EXTRA

    paths = {}
    for node, (start, end) in ends.items():
        x0, x1 = points[node]
        if node in along:
            y = start.y(-depth(levels[node]))
            route = [(x0, start.y(0)), (x0, y), (x1, y), (x1, end.y(0))]
            paths[node] = (route, length + PAD[node] - spans[node] - 2 * depth(levels[node]))
            continue
        outward = 1 if TILES[int(node[1])][0] else -1
        level = depth(1) + (0 if start.side == outward else ACROSS_SPACING)
        x = outward * (bend - STRIP + outward * (x0 + x1)) / 2
        y0, y1 = start.y(-level), end.y(-level)
        paths[node] = ([(x0, start.y(0)), (x0, y0), (x, y0), (x, y1), (x1, y1), (x1, end.y(0))], PAD[node])
    return {node: ([(snap(x), snap(y)) for x, y in route], snap(pad)) for node, (route, pad) in paths.items()}


def pair(node):
    return node[:2] + ("n" if node[2] == "p" else "p")


def pads(routes):
    """Each pad as its layer and two ends, placed where it adds nothing to the pair's coupling.

    The shallow run of a pair along the strip overshoots its first via on metal3. The deep run
    continues its last leg into the strip, and the inner C its first leg, on metal2.
    """
    shapes = {}
    for node, (route, pad) in routes.items():
        if not pad:
            continue
        (xa, y), (xb, _) = route[1], route[-2]
        deeper = abs(y - route[0][1]) > abs(routes[pair(node)][0][1][1] - route[0][1])
        if len(route) == 4 and not deeper:
            away = 1 if xa > xb else -1
            shapes[node] = (MET3, (xa, y), (xa + away * pad, y))
        else:
            (x, y), edge = (route[-2], route[-1]) if len(route) == 4 else (route[1], route[0])
            toward = 1 if edge[1] < 0 else -1
            shapes[node] = (MET2, (x, y), (x, y + toward * pad))
    return shapes


def route_lengths(route):
    """Metal2 and metal3 lengths of a route without its pad."""
    def span(a, b):
        return abs(b[0] - a[0]) + abs(b[1] - a[1])

    metal2 = span(route[0], route[1]) + span(route[-2], route[-1])
    return metal2, sum(span(a, b) for a, b in zip(route[1:-2], route[2:-1]))


def build():
    sizes = read_sizes()
    widths = {"n": finger_width(sizes, N_ROW), "p": finger_width(sizes, P_ROW),
              "switch": finger_width(sizes, SWITCH_ROW), "keeper": sizes["XK0_n0p"]["w"],
              "unit": sizes["XC0a_n0p"]["w"]}
    h = heights(widths)
    cell = gdstk.Cell("ring")
    centres = {0: 0.0, 1: PITCH}
    half_width = COLUMN0 + 2 * widths["unit"] + UNIT_GAP + 0.14

    # the eight halves
    frames = halves(cell)
    for node, f in frames.items():
        node_half(f, widths, h, node in HOLD)

    # cross pair links over each tile's centre line
    for stage in range(4):
        p, n = frames[f"n{stage}p"], frames[f"n{stage}n"]
        for own, other, v in ((p, n, h["cross"][0]), (n, p, h["cross"][1])):
            stack(own, terminal(1), v, 1, 2)
            stack(other, terminal(0), v, 1, 2)
            rect(cell, MET2, own.x(terminal(1)), own.y(v) - 0.07, other.x(terminal(0)), own.y(v) + 0.07)

    # hops through the strip
    routes = hops(frames)
    for route, _ in routes.values():
        for a, b in (route[:2], route[-2:]):
            rect(cell, MET2, a[0] - 0.07, a[1], b[0] + 0.07, b[1])
        for x, y in (route[1], route[-2]):
            rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            rect(cell, MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        for (x0, y0), (x1, y1) in zip(route[1:-1], route[2:-1]):
            rect(cell, MET3, min(x0, x1) - 0.165, min(y0, y1) - 0.165, max(x0, x1) + 0.165, max(y0, y1) + 0.165)
    for layer, (x0, y0), (x1, y1) in pads(routes).values():
        if layer == MET3:
            rect(cell, layer, min(x0, x1), y0 - 0.165, max(x0, x1) + 0.165, y0 + 0.165)
        else:
            rect(cell, layer, x0 - 0.07, min(y0, y1), x0 + 0.07, max(y0, y1))

    # node taps into the strip, each ending in its port
    for node, f in frames.items():
        x, end = f.x(terminal(4)), f.y(-TAP_LENGTH)
        rect(cell, MET2, x - 0.07, f.y(0), x + 0.07, end)
        label(cell, MET2, node, x, end + (0.07 if f.row else -0.07))

    # straps from row to row, the bands through the C of each hop across the strip and the
    # supplies beyond the hops on the right. The channel between the tile columns stays empty,
    # because a strap there loaded only the hops along the strip.
    reach = [min(x for route, _ in routes.values() for x, _ in route) - 0.165,
             max(x for route, _ in routes.values() for x, _ in route) + 0.165]
    straps = []
    for column, outward in ((0, -1), (1, 1)):
        for k in range(3):
            straps.append((f"band{k}", PITCH * column + outward * (BAND_STRAP + BAND_PITCH * k), BAND_WIDTH, [h["bands"][k]]))
    edge = reach[1] + SUPPLY_CLEARANCE
    for net, levels in (("vss", [h["vss"], h["vss2"]]), ("vring", [h["vring"]]), ("vdd", [h["vdd"]])):
        straps.append((net, edge + 0.5, 1.0, levels))
        edge += 1.5

    # hold chain left of the tiles, where the rails, wells and band lines of both rows start
    right_edge = min(centres[0] - half_width - 1.2, reach[0] - SUPPLY_CLEARANCE)
    left = hold_chain(cell, sizes, h, right_edge, frames["n0p"].x(terminal(8)))
    right = max(centres[1] + half_width + 0.3, edge - 0.2)
    for row in (0, 1):
        f = Frame(cell, row=row)
        for v, implant in ((h["vss"], PSDM), (h["vring"], NSDM), (h["vss2"], PSDM), (h["vdd"], NSDM)):
            rail(cell, f.y(v), left, right, implant)
        for low, high in (h["well_p"], h["well_k"]):
            rect(cell, NWELL, left, f.y(low), right, f.y(high))
        for v in h["bands"].values():
            rect(cell, MET3, left, f.y(v) - 0.165, right, f.y(v) + 0.165)

    for net, x, width, levels in straps:
        top = STRIP / 2 + max(levels) + 0.3
        rect(cell, MET2, x - width / 2, -top, x + width / 2, top)
        for row in (0, 1):
            f = Frame(cell, x, 1, row)
            for v in levels:
                if net.startswith("band"):
                    stack(f, 0, v, 2, 3)
                else:
                    for u in (-0.25, 0.25):
                        stack(f, u, v, 1, 2)

        # pins on the right-hand straps
        if x > 0:
            label(cell, MET2, net, x, 0.0, width / 2 - 0.05)
    return cell


def hold_chain(cell, sizes, h, right_edge, x_hold):
    """From en to hold, the delay inverter into its resistor and capacitor, then two inverters.

    Returns the left end of the rails, which the chain's own devices use.
    """
    flat = Frame(cell)
    y_vss = -(STRIP / 2 + h["vss"])
    y_vss_top, y_vdd_top = STRIP / 2 + h["vss"], STRIP / 2 + h["vdd"]

    # inverter columns, sources left and drains right: en to hdly (its n drain is hdlyr, below
    # the resistor), hdly to holdb, holdb to hold
    pairs = (("XMHDN", "XMHDP"), ("XMHBN", "XMHBP"), ("XMHLN", "XMHLP"))
    columns = [(sizes[n]["w"], sizes[p]["w"]) for n, p in pairs]
    x_strap = right_edge - 0.5
    gates = [x_strap - 1.2 - 1.2 * (2 - k) for k in range(3)]
    left = gates[0] - 1.0
    n0 = y_vss + 0.55
    y_head = n0 + max(wn for wn, _ in columns) + 0.335
    p0 = y_head + 0.365
    y_vdd = p0 + max(wp for _, wp in columns) + 0.505

    for x, (wn, wp) in zip(gates, columns):
        for y0, width, implant, rail_y in ((n0, wn, NSDM, y_vss), (p0, wp, PSDM, y_vdd)):
            diffusion(flat, x - 0.25, x + 0.25, y0, width, implant)
            low, high = contacts(flat, x - 0.25, y0, width)
            rect(cell, LI, x - 0.335, min(low, rail_y), x - 0.165, max(high, rail_y))
            contacts(flat, x + 0.25, y0, width, mcon=True)
        rect(cell, POLY, x - 0.075, n0 - 0.13, x + 0.075, p0 + wp + 0.13)
        head(flat, x, y_head)
        li_strap(flat, y_head, [x - 0.5, x])
        stack(flat, x - 0.5, y_head, 0, 1)
    rect(cell, NPC, gates[0] - 0.7, y_head - 0.185, gates[2] + 0.2, y_head + 0.185)
    for y0, width, implant in ((n0, y_head - 0.335 - n0, NSDM), (p0, y_vdd - 0.505 - p0, PSDM)):
        rect(cell, implant, gates[0] - 0.52, y0 - 0.125, gates[2] + 0.52, y0 + width + 0.125)
    rect(cell, NWELL, left, p0 - 0.35, x_strap + 0.5, y_vdd + 0.4)
    rail(cell, y_vdd, left, x_strap + 0.5, NSDM)
    label(cell, MET1, "en", gates[0] - 0.5, y_head)

    # hdly from the first p drain to the second gate, holdb from the second drains to the third
    drains = [x + 0.25 for x in gates]
    rect(cell, MET1, drains[0] - 0.115, y_head - 0.16, drains[0] + 0.115, p0 + 0.2)
    rect(cell, MET1, drains[0] - 0.115, y_head - 0.16, gates[1] - 0.5, y_head + 0.16)
    for k in (1, 2):
        rect(cell, MET1, drains[k] - 0.115, n0 + 0.1, drains[k] + 0.115, p0 + columns[k][1] - 0.1)
    rect(cell, MET1, drains[1], y_head - 0.16, gates[2] - 0.5, y_head + 0.16)

    # hold down to the hold line, which runs over the bottom row's second vss rail, away from
    # the hops in the strip, to both hold devices
    y_low, y_line = n0 + 0.4, -(STRIP / 2 + h["vss2"])
    stack(flat, drains[2], y_low, 1, 2)
    rect(cell, MET2, drains[2] - 0.07, y_line, drains[2] + 0.07, y_low)
    stack(flat, drains[2], y_line, 2, 3)
    rect(cell, MET3, drains[2] - 0.165, y_line - 0.165, x_hold + 0.165, y_line + 0.165)

    # vdd from the top row's rail
    rect(cell, MET2, x_strap - 0.25, y_vdd, x_strap + 0.25, y_vdd_top)
    for y in (y_vdd, y_vdd_top):
        stack(flat, x_strap, y, 1, 2)

    # resistor of straight segments joined in series at their heads, both ends at the bottom
    res_w, res_l = sizes["XRHD"]["w"], sizes["XRHD"]["l"]
    half, length = res_w / 2, snap(res_l / RESISTOR_SEGMENTS)
    xs = [gates[0] - 3.0 - (res_w + 0.45) * (RESISTOR_SEGMENTS - 1 - i) for i in range(RESISTOR_SEGMENTS)]
    y0 = p0 + 0.65
    for x in xs:
        rect(cell, POLY, x - half, y0 - 2.08, x + half, y0 + length + 2.08)
        rect(cell, POLYRES, x - half, y0, x + half, y0 + length)
        for low in (y0 - 2.0, y0 + length):
            rect(cell, LICON, x - 0.095, low, x + 0.095, low + 2.0)
    rect(cell, PSDM, xs[0] - half - 0.11, y0 - 2.19, xs[-1] + half + 0.11, y0 + length + 2.19)
    rect(cell, NPC, xs[0] - half - 0.095, y0 - 2.175, xs[-1] + half + 0.095, y0 + length + 2.175)
    rect(cell, RPM, xs[0] - half - 0.46, y0 - 2.28, xs[-1] + half + 0.46, y0 + length + 2.28)
    last = RESISTOR_SEGMENTS - 1
    joins = [(0, 0, True), (last, last, True)] + [(i, i + 1, i % 2 == 1) for i in range(last)]
    for a, b, bottom in joins:
        y_low = y0 - 2.08 if bottom else y0 + length - 0.08
        rect(cell, LI, xs[a] - half, y_low, xs[b] + half, y_low + 2.16)

    # hdlyr from the first n drain to the last segment, hdly from the first p drain to the first
    y_hdlyr, y_hdly = n0 + 0.4, p0 + 0.3
    for x_end, y in ((xs[-1], y_hdlyr), (xs[0], y_hdly)):
        stack(flat, drains[0], y, 1, 2)
        stack(flat, x_end, y, 0, 2)
        rect(cell, MET2, x_end, y - 0.07, drains[0], y + 0.07)

    # hold capacitor above the inverters, hdly on its metal4 top and vss on its plate
    size = sizes["XCHD"]["w"]
    x_cap, y_cap = gates[0] - 0.6, y_vss_top - 0.35 - size
    rect(cell, MET3, x_cap - 0.14, y_cap - 0.14, x_cap + size + 0.14, y_vss_top + 0.3)
    mim_unit(flat, x_cap, y_cap, size)
    stack(flat, x_cap + size / 2, y_vss_top, 1, 3)
    x_via = xs[-1] + 1.4
    stack(flat, x_via, y_hdly, 2, 4)
    rect(cell, MET3, x_via - 0.25, y_hdly - 0.25, x_via + 0.25, y_hdly + 0.25)
    rect(cell, MET4, x_via - 0.15, y_hdly, x_via + 0.15, y_cap + size / 2 + 0.15)
    rect(cell, MET4, x_via - 0.15, y_cap + size / 2 - 0.15, x_cap + size / 2, y_cap + size / 2 + 0.15)
    return left


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/ring.gds")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(build())
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
