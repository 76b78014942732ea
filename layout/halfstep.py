"""Layout of the 1/1.5 cell (circuits/halfstep.spice), written to build/layout/halfstep.gds."""

import argparse
from pathlib import Path

import gdstk

# SKY130 layer, datatype
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16)}

PITCH = 0.4
CENTRE = 86
X0 = 1.0

# Each strip is one diffusion on a grid of PITCH: terminal, gate, terminal, ... from its first
# position. A gate is net:width, a terminal a net or "-" for diffusion left without contact.
# "left|right" gives a net that is not the plain mirror image in the right half.
LEFT = [
    # modin sample mc
    ("p", 4, "pfet", "modin cp:0.64 mc cn:0.42 mcf mcb:0.84 vdd mc:0.84 mcb"),
    ("n", 4, "lvt", "modin cn:0.42 mc cp:0.42 mcf mcb:0.42 vss mc:0.42 mcb"),
    # previous sample oc
    ("p", 14, "pfet", "mcb cn:0.64 oc cp:0.42 ocf ocb:0.42 vdd rst|vss:1.68 - oc:1.68 ocb"),
    ("n", 14, "lvt", "mcb cp:0.64 oc cn:0.42 ocf ocb:0.42 vss rst|vss:0.42 ocb oc:0.84 vss"),
    # md's sample held a half period more
    ("p", 28, "pfet", "odf cn:0.42 oe cp:0.42 oef oeb:0.84 vdd oe:0.84 oeb"),
    ("n", 28, "nfet", "odf cp:0.42 oe cn:0.42 oef oeb:0.64 vss oe:0.42 oeb"),
    # swallow select sa, from mc's held sample and the older md sample
    ("p", 38, "pfet", "vdd vss|rst:1.68 sau oef:0.84 sab ocb:0.84 sau half:0.84 sab"),
    ("p", 48, "pfet", "vdd sab:1.68 sa"),
    ("n", 40, "lvt", "vss oef:1.5 - ocb:1.5 - half:1.5 sab vss|rst:0.42 vss sab:0.84 sa"),
    # state latch a, input switches
    ("p", 52, "pfet", "af cn:0.42 an cp:0.84 da sab:0.84 bf"),
    ("p", 60, "pfet", "da sa:0.84 by"),
    ("n", 52, "lvt", "af cp:0.42 an cn:0.64 da"),
    ("n", 58, "lvt", "bf sa:0.84 da sab:0.84 by"),
    # state latch a, output stage
    ("p", 64, "pfet", "vdd rstb:0.42 ay an:1.68 vdd ay:0.84 af"),
    ("n", 64, "lvt", "vss rstb:1.68 - an:1.68 ay"),
    # local clock cp from ckn, two fingers, and the weak inverter from cn of the cross pair
    # cp carries about 23 fF of wire across its half; the cross pair ties each local clock
    # edge to both taps, so a tap's late falling edge moves it by a part only
    ("n", 70, "lvt", "af ay:0.42 vss cn:1 cp ckn:1 vss ckn:1 cp"),
    ("p", 72, "pfet", "vdd cn:2 cp ckn:2 vdd ckn:2 cp"),
    # output switch, latch a side, from the local clocks so that it turns to latch a as it closes
    ("p", 80, "pfet", "ay cn:1.26 x"),
    ("n", 80, "lvt", "ay cp:0.84 x"),
]
MIDDLE = [
    # reset complement, at the left end alone because rst and rstb are static
    ("p", 0, "pfet", "rstb rst:0.84 vdd"),
    ("n", 0, "nfet", "rstb rst:0.42 vss"),
    # output inverter, two fingers each
    ("p", 84, "pfet", "vdd x:1.5 out x:1.5 vdd"),
    ("n", 84, "lvt", "vss x:0.75 out x:0.75 vss"),
]
MIRROR = {}
for a, b in [("mc", "md"), ("mcb", "mdb"), ("mcf", "mdf"), ("oc", "od"), ("ocb", "odb"),
             ("ocf", "odf"), ("oe", "pe"), ("oeb", "peb"), ("oef", "pef"), ("sa", "sb"), ("sab", "sbb"), ("sau", "sbu"), ("da", "db"),
             ("an", "bn"), ("ay", "by"), ("af", "bf"), ("ckp", "ckn"), ("cp", "cn")]:
    MIRROR[a], MIRROR[b] = b, a

# Nets on met2 tracks. The zones lie between each row's gate contacts and its rail, the
# channel between the rows. "a|b" is a on the left half and b on the right, and nets that
# share a track are listed together.
# cp and cn swing against each other, so they are kept apart
P_ZONE = ["cp", "sab|sbb", "sa|sb", "ckn|ckp", "cn"]          # from the rail down
N_ZONE = ["cn", "ckp", "sa|sb", "sab|sbb", "ckn", "cp"]       # from the rail up
CHANNEL = ["mc|md oc|od sau|sbu an|bn x", "mcb|mdb ocb|odb da|db", "oe|pe mcf|mdf", "oeb|peb",
           "oef|pef", "rst", "ocf", "odf", "half", "modin", "af", "bf", "ay", "by", "rstb"]  # top down

# Each tie joins every track of its net at that position
TIES = [("sab", 49), ("sa", 50), ("cp", 74), ("ckn", 75)]

PORTS = {"vdd": None, "vss": None, "ckp": "N", "ckn": "N", "modin": "C", "half": "C",
         "rst": "C", "out": None}


def mirrored(strip):
    row, start, flavour, text = strip
    tokens = text.split()
    out = []
    for token in reversed(tokens):
        net, _, width = token.partition(":")
        if "|" in net:
            net = net.split("|")[1]
        else:
            net = MIRROR.get(net, net)
        out.append(net + (":" + width if width else ""))
    return row, 2 * CENTRE - (start + len(tokens) - 1), flavour, " ".join(out)


def left_name(token):
    net = token.partition(":")[0]
    return net.split("|")[0]


STRIPS = ([(r, s, f, " ".join(left_name(t) + (":" + t.partition(":")[2] if ":" in t else "")
                              for t in text.split())) for r, s, f, text in LEFT]
          + MIDDLE + [mirrored(strip) for strip in LEFT])


SPANS = []


def x_of(position):
    return X0 + PITCH * position


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def build():
    cell = gdstk.Cell("halfstep")

    # device list
    devices = []      # (row, flavour, gate position, gate net, width, left net, right net)
    terminals = {}    # (row, position) -> (net, contact height)
    for row, start, flavour, text in STRIPS:
        tokens = text.split()
        for index in range(1, len(tokens), 2):
            net, width = tokens[index].split(":")
            devices.append((row, flavour, start + index, net, float(width),
                            tokens[index - 1], tokens[index + 1]))
        for index in range(0, len(tokens), 2):
            widths = [float(tokens[i].split(":")[1]) for i in (index - 1, index + 1)
                      if 0 < i < len(tokens)]
            terminals[(row, start + index)] = (tokens[index], max(widths))

    width_p = max(d[4] for d in devices if d[0] == "p")
    width_n = max(d[4] for d in devices if d[0] == "n")

    # heights, from the vss rail up
    y_vss = 0.0
    zone_n = [0.62 + 0.42 * i for i in range(len(N_ZONE))]
    pad_n = zone_n[-1] + 0.5
    top_n = pad_n + 0.335 + width_n
    channel = [top_n + 0.36 + 0.42 * i for i in range(len(CHANNEL))][::-1]
    bottom_p = channel[0] + 0.36
    pad_p = bottom_p + width_p + 0.335
    zone_p = [pad_p + 0.5 + 0.42 * i for i in range(len(P_ZONE))][::-1]
    y_vdd = zone_p[0] + 0.62
    left, right = 0.0, x_of(2 * CENTRE) + X0
    across = {"p": top_n - 0.145, "n": bottom_p + 0.145}

    tracks = {}   # net -> list of (y, group, half of a shared track)
    split = set()
    for group, names in (("p", P_ZONE), ("n", N_ZONE), ("c", CHANNEL)):
        heights = zone_p if group == "p" else zone_n if group == "n" else channel
        for y, entry in zip(heights, names):
            for name in entry.split():
                for index, net in enumerate(name.split("|")):
                    half = None if "|" not in name else index
                    tracks.setdefault(net, []).append((y, group, half))
                    if half is not None:
                        split.add((round(y, 4), net))

    def track(net, group, position):
        for y, g, half in tracks.get(net, []):
            if g == group and (half is None or half == (position > CENTRE)):
                return y
        return None

    # diffusion, poly and contacts
    verticals = []   # (position, y from, y to, net)
    vias = []        # (position, y, net)
    for row, flavour, position, net, width, _, _ in devices:
        x = x_of(position)
        if row == "p":
            y0, y1, pad = bottom_p, bottom_p + width, pad_p
            rect(cell, POLY, x - 0.075, y0 - 0.13, x + 0.075, pad)
        else:
            y0, y1, pad = top_n - width, top_n, pad_n
            rect(cell, POLY, x - 0.075, pad, x + 0.075, y1 + 0.13)
        rect(cell, DIFF, x - PITCH - 0.145, y0, x + PITCH + 0.145, y1)
        rect(cell, POLY, x - 0.135, pad - 0.165, x + 0.135, pad + 0.165)
        rect(cell, LICON, x - 0.085, pad - 0.085, x + 0.085, pad + 0.085)
        rect(cell, LI, x - 0.085, pad - 0.185, x + 0.085, pad + 0.185)
        rect(cell, MCON, x - 0.085, pad - 0.085, x + 0.085, pad + 0.085)
        rect(cell, MET1, x - 0.115, pad - 0.145, x + 0.115, pad + 0.145)
        connect(verticals, row, "gate", position, net, pad, track, y_vss, across)

    for (row, position), (net, height) in terminals.items():
        if net == "-":
            continue
        x = x_of(position)
        count = int((height - 0.1 + 0.17) / 0.34)
        if row == "p":
            ys = [bottom_p + 0.06 + 0.34 * i for i in range(count)]
        else:
            ys = [top_n - 0.06 - 0.17 - 0.34 * i for i in range(count)]
        for y in ys:
            rect(cell, LICON, x - 0.085, y, x + 0.085, y + 0.17)
        low, high = min(ys) - 0.1, max(ys) + 0.27
        if net == "vdd":
            high = y_vdd
        elif net == "vss":
            low = y_vss
        rect(cell, LI, x - 0.085, low, x + 0.085, high)
        if net not in ("vdd", "vss"):
            y = ys[0] + 0.085
            rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            rect(cell, MET1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)
            connect(verticals, row, "sd", position, net, y, track, y_vss, across)

    for net, position in TIES + [(MIRROR.get(n, n), 2 * CENTRE - p) for n, p in TIES]:
        ys = [track(net, g, position) for g in "pnc"]
        ys = [y for y in ys if y is not None]
        verticals.append((position, min(ys), max(ys), net))

    # met1 verticals and the vias where they meet their tracks
    spans = {}
    for position, y0, y1, net in verticals:
        x = x_of(position)
        rect(cell, MET1, x - 0.07, min(y0, y1), x + 0.07, max(y0, y1))
        for y, group, _ in tracks.get(net, []):
            if min(y0, y1) - 1e-6 <= y <= max(y0, y1) + 1e-6 and track(net, group, position) == y:
                vias.append((position, y, net))
    for position, y, net in set(vias):
        x = x_of(position)
        rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        rect(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        rect(cell, MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        key = (net, y, position > CENTRE if (round(y, 4), net) in split else None)
        low, high = spans.get(key, (position, position))
        spans[key] = (min(low, position), max(high, position))
    check(verticals)
    SPANS[:] = [(net, y, low, high) for (net, y, _), (low, high) in spans.items()]

    # met2 tracks
    ends = sorted((y, low, high, net) for (net, y, _), (low, high) in spans.items())
    for (y, _, high, net), (y_next, low, _, net_next) in zip(ends, ends[1:]):
        if y == y_next and low - high < 2:
            raise SystemExit(f"{net} and {net_next} meet on their track")
    for (net, y, _), (low, high) in spans.items():
        rect(cell, MET2, x_of(low) - 0.16, y - 0.07, x_of(high) + 0.16, y + 0.07)
    # via pads one pitch apart leave a notch under the spacing rule, so they are joined
    for position, y, net in set(vias):
        if (position + 1, y, net) in vias:
            rect(cell, MET2, x_of(position), y - 0.13, x_of(position + 1), y + 0.13)

    # rails, taps and wells
    for y, tap, implant in ((y_vss, TAP, PSDM), (y_vdd, TAP, NSDM)):
        rect(cell, MET1, left, y - 0.24, right, y + 0.24)
        rect(cell, LI, left + 0.2, y - 0.17, right - 0.2, y + 0.17)
        rect(cell, tap, left + 0.3, y - 0.205, right - 0.3, y + 0.205)
        rect(cell, implant, left + 0.175, y - 0.33, right - 0.175, y + 0.33)
        x = left + 0.42
        while x + 0.17 < right - 0.42:
            rect(cell, LICON, x, y - 0.085, x + 0.17, y + 0.085)
            rect(cell, MCON, x, y - 0.085, x + 0.17, y + 0.085)
            x += 0.38
    rect(cell, NWELL, left, bottom_p - 0.4, right, y_vdd + 0.5)

    # implants over each row, npc over the gate contacts, lvtn over the lvt strips
    for row, implant, y0, y1, pad in (("p", PSDM, bottom_p, bottom_p + width_p, pad_p),
                                      ("n", NSDM, top_n - width_n, top_n, pad_n)):
        xs = [x_of(p) for (r, p) in terminals if r == row]
        rect(cell, implant, min(xs) - 0.27, y0 - 0.125, max(xs) + 0.27, y1 + 0.125)
        rect(cell, NPC, min(xs), pad - 0.185, max(xs), pad + 0.185)
    boxes = sorted((x_of(s) - 0.145 - 0.18, x_of(s + len(t.split()) - 1) + 0.145 + 0.18)
                   for r, s, f, t in STRIPS if f == "lvt")
    merged = [list(boxes[0])]
    for x0, x1 in boxes[1:]:
        if x0 - merged[-1][1] < 0.4:
            merged[-1][1] = max(merged[-1][1], x1)
        else:
            merged.append([x0, x1])
    for x0, x1 in merged:
        rect(cell, LVTN, x0, top_n - width_n - 0.18, x1, top_n + 0.18)

    # port labels
    for net in PORTS:
        if net in ("vdd", "vss"):
            y = y_vdd if net == "vdd" else y_vss
            label(cell, MET1, net, (left + right) / 2, y, 0.2)
        elif net == "out":
            label(cell, MET1, net, x_of(CENTRE), (top_n + bottom_p) / 2, 0.07)
        else:
            key = [k for k in spans if k[0] == net][0]
            low, high = spans[key]
            label(cell, MET2, net, (x_of(low) + x_of(high)) / 2, key[1], 0.07)
    return cell, devices


def connect(verticals, row, kind, position, net, y, track, y_vss, y_across):
    """Adds the met1 vertical from a gate or diffusion contact to its net's track."""
    own, other = ("p", "n") if row == "p" else ("n", "p")
    if kind == "gate":
        order = [own, "c", other]
    else:
        order = ["c", own, other]
    for group in order:
        target = track(net, group, position)
        if target is not None:
            verticals.append((position, y, target, net))
            return
    if net == "vss":
        verticals.append((position, y, y_vss, net))
        return
    if kind == "sd":
        # a net of one position only, such as out, joins the drains straight across
        verticals.append((position, y, y_across[row], net))
        return
    raise SystemExit(f"no track for {net} at {position}")


def check(verticals):
    """Stops on two met1 verticals of different nets that meet."""
    by_position = {}
    for position, y0, y1, net in verticals:
        by_position.setdefault(position, []).append((min(y0, y1) - 0.16, max(y0, y1) + 0.16, net))
    for position, items in by_position.items():
        for i, (a0, a1, net_a) in enumerate(items):
            for b0, b1, net_b in items[i + 1:]:
                if net_a != net_b and a0 < b1 + 0.14 and b0 < a1 + 0.14:
                    raise SystemExit(f"met1 {net_a} meets {net_b} at position {position}")


def label(cell, layer, text, x, y, half):
    rect(cell, PIN[layer], x - half, y - half, x + half, y + half)
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/halfstep.gds")
    parser.add_argument("--devices", action="store_true", help="print the drawn devices")
    args = parser.parse_args()
    cell, devices = build()
    if args.devices:
        for device in devices:
            print(*device)
        for net, y, low, high in SPANS:
            print(net, round(y, 3), low, high)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
