import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = [None, (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIA = [None, (19, 0), (29, 0), (49, 0), (66, 0)]
PIN = 2
TEXT = 25

# RULES USED BY THE PLACEMENT
RING = 0.36                 # tap ring width, one row of contacts
WELL_GAP = 0.84             # well ring to substrate ring; keeps unlike wells 1.8u apart
BLOCK_GAP = 0.4             # between the substrate rings of neighbouring blocks (pSD.b)

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001
LAYOUT.technology_name = "sg13g2"


# HELPERS

def box(cell, layer, x1, y1, x2, y2):
    index = LAYOUT.layer(*layer)
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(cell, level, x1, x2, y, width):
    box(cell, METAL[level], x1, y - width / 2, x2, y + width / 2)


def vwire(cell, level, x, y1, y2, width):
    box(cell, METAL[level], x - width / 2, y1, x + width / 2, y2)


def via(cell, x, y, bottom, top):
    for level in range(bottom, top):
        box(cell, VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if bottom == 1:
        box(cell, METAL[1], x - 0.16, y - 0.145, x + 0.16, y + 0.145)      # 0.09 um2 (M1.d), 0.05u end caps
    for level in range(max(bottom, 2), top + 1):
        box(cell, METAL[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(cell, level, x, y, net):
    box(cell, (METAL[level][0], PIN), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.shapes(LAYOUT.layer(METAL[level][0], TEXT)).insert(db.DText(net, x, y))


class Device:
    """A kit PCell placed with its Activ (or resistor body) corner at x, y."""

    def __init__(self, cell, kind, x, y, **params):
        pcell = LAYOUT.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(x, y)))
        self.x, self.y = x, y
        metal = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3))
                        for s in pcell.shapes(LAYOUT.layer(*METAL[1])).each()})
        poly = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3))
                       for s in pcell.shapes(LAYOUT.layer(*GATPOLY)).each()})
        self.strips = [x + (left + right) / 2 for left, right in metal]
        self.gates = [(x + left, x + right) for left, right in poly]
        self.right = x + pcell.dbbox().right


class Mos(Device):
    def __init__(self, cell, kind, x, y, w, l, ng):
        super().__init__(cell, kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        self.top = y + w / ng
        self.width = ng * (l + 0.38) + 0.3
        self.centre = x + self.width / 2


def gate_bar(cell, device, contacts, below=False):
    """Join every gate with poly outside the Activ, contact it at each x of contacts,
    and return the y of the contacts' centre line."""
    y1 = device.y - 0.48 if below else device.top + 0.18        # pads 0.18u from the strip ends (M1.b)
    x1 = min([device.gates[0][0]] + [x - 0.15 for x in contacts])
    x2 = max([device.gates[-1][1]] + [x + 0.15 for x in contacts])
    box(cell, GATPOLY, x1, y1, x2, y1 + 0.30)
    for x in contacts:
        box(cell, CONT, x - 0.08, y1 + 0.07, x + 0.08, y1 + 0.23)
        box(cell, METAL[1], x - 0.155, y1, x + 0.155, y1 + 0.30)
    if len(contacts) > 1:
        box(cell, METAL[1], min(contacts) - 0.155, y1, max(contacts) + 0.155, y1 + 0.30)
    return y1 + 0.15


def strap_strips(cell, device, nets, tracks):
    """Via each strip up to the M2 track of its net; nets lists one net per strip."""
    for x, net in zip(device.strips, nets):
        if net in tracks:
            via(cell, x, tracks[net], 1, 2)


def tap_ring(cell, x1, y1, x2, y2, well=False):
    """Substrate ring (p+) or well ring (n+ in its own NWell) with outer edges x1..x2, y1..y2."""
    sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
             (x1, y1 + RING, x1 + RING, y2 - RING), (x2 - RING, y1 + RING, x2, y2 - RING)]
    for side in sides:
        box(cell, ACTIV, *side)
        box(cell, METAL[1], *side)
        if not well:
            box(cell, PSD, side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
    if well:
        box(cell, NWELL, x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)

    for step in range(int((x2 - x1 - 0.36) / 0.4) + 1):
        x = x1 + 0.1 + step * 0.4
        for y in (y1 + 0.1, y2 - 0.26):
            box(cell, CONT, x, y, x + 0.16, y + 0.16)
    for step in range(int((y2 - y1 - 2 * RING - 0.6) / 0.4) + 1):
        y = y1 + RING + 0.22 + step * 0.4
        for x in (x1 + 0.1, x2 - 0.26):
            box(cell, CONT, x, y, x + 0.16, y + 0.16)


def stack_row(cell, y, x1, x2, avoid):
    """Via stacks from a ring side up to an M5 rail every 2.5u, clear of the x in avoid."""
    x = x1
    while x <= x2:
        if all(abs(x - other) > 1.0 for other in avoid):
            via(cell, x, y, 1, 5)
        x += 2.5


def guard(cell, x1, y1, x2, y2, well=False):
    """Rings around the device area x1..x2, y1..y2: for pMOS a well ring at its edge and a
    substrate ring outside that, otherwise a substrate ring. Returns the outer box."""
    if well:
        tap_ring(cell, x1 - RING, y1 - RING, x2 + RING, y2 + RING, well=True)
        x1, y1, x2, y2 = x1 - RING - WELL_GAP, y1 - RING - WELL_GAP, x2 + RING + WELL_GAP, y2 + RING + WELL_GAP
    tap_ring(cell, x1 - RING, y1 - RING, x2 + RING, y2 + RING)
    return (x1 - RING, y1 - RING, x2 + RING, y2 + RING)


# PAIR ROWS
# Units are 8u with two fingers around their own drain, and neighbours share a source
# strip, so a row is one diffusion with an even poly pitch. Dummies tie every terminal
# to the tail.

TRACK = {"source": 0.5, "Adrain": 1.5, "Bdrain": 3.1, "Agate": 4.33, "Bgate": 5.3}
ROW_PITCH = 6.1             # two gate tracks above each row, 0.67u apart to keep their coupling low
ROW_TOP = 5.95              # device area above a row's Activ, gate tracks included


def pair_row(cell, x0, y, l, pattern):
    """Place one row and via each strip to its track. Returns the drain x of each side."""
    pitch = 2 * (l + 0.38)
    drains = {"A": [], "B": []}
    for column, side in enumerate(pattern):
        unit = Mos(cell, "pmos", x0 + column * pitch, y, 8, l, 2)
        drain = unit.strips[1]
        pad = gate_bar(cell, unit, [drain])
        if side == "D":
            vwire(cell, 1, drain, unit.top, pad, 0.16)
            via(cell, drain, y + TRACK["source"], 1, 2)
        else:
            drains[side].append(drain)
            via(cell, drain, y + TRACK[side + "drain"], 1, 3)
            if side == "B":
                vwire(cell, 1, drain, pad, y + TRACK["Bgate"] + 0.145, 0.31)
            via(cell, drain, y + TRACK[side + "gate"], 1, 2)
        for source in unit.strips[0::2]:
            via(cell, source, y + TRACK["source"], 1, 2)
    return drains


def row_width(l, pattern):
    return len(pattern) * 2 * (l + 0.38) + 0.3


def block_width(l, pattern):
    return row_width(l, pattern) + 2 * (0.68 + 2 * RING + WELL_GAP)


# LOAD BANKS
# rppd stripes at a 2u pitch. A stripes meet on the upper M2 bar and B stripes on the
# lower one; dummies and every bottom head go to the ring.

def load_bank(cell, centre, top, l, pattern, reach):
    """Draw the bank below the outer edge top, centred on centre. reach gives the x to which
    the A and B bars run. Returns the outer box and the y of each bar."""
    head = top - RING - 1.755
    bottom = head - 0.28 - l
    first = centre - (2.0 * (len(pattern) - 1) + 1.0) / 2
    bars = {"A": head + 1.2, "B": head}
    for index, side in enumerate(pattern):
        x = first + 2.0 * index
        Device(cell, "rppd", x, bottom, w="1u", l=f"{l:g}u")
        middle = x + 0.5
        if side == "A":
            vwire(cell, 1, middle, head, bars["A"] + 0.155, 0.31)
            via(cell, middle, bars["A"], 1, 2)
        elif side == "B":
            via(cell, middle, head, 1, 2)
        else:
            vwire(cell, 1, middle, head, top - RING / 2, 0.31)
    for side in "AB":
        xs = [first + 2.0 * index + 0.5 for index, s in enumerate(pattern) if s == side] + [reach[side]]
        hwire(cell, 2, min(xs) - 0.2, max(xs) + 0.2, bars[side], 0.4)

    last = first + 2.0 * (len(pattern) - 1) + 1.0
    ring = (first - 0.7 - RING, bottom - 1.11 - RING, last + 0.7 + RING, top)     # 0.5u clear of each rppd
    hwire(cell, 1, first, last, bottom - 0.28, 0.30)
    for x in (first + 0.5, last - 0.5):
        vwire(cell, 1, x, ring[1] + RING / 2, bottom - 0.28, 0.31)
    tap_ring(cell, *ring)
    return ring, bars


def bank_width(pattern):
    return 2.0 * (len(pattern) - 1) + 1.0 + 2 * (0.7 + RING)


# INPUT STAGE

PAIR_PATTERN = ["DDDDDD", "DABBAD", "DBAABD", "DBAABD", "DABBAD", "DDDDDD"]


def input_pair(cell, x0, y0):
    """Pair array with its rings, lower-left Activ corner at x0, y0. A is the ramp side.
    Returns the outer box and the x of the vertical straps."""
    width = row_width(0.2, PAIR_PATTERN[0])
    centre = x0 + width / 2
    straps = {"tail1": (x0 + 0.73, x0 + width - 0.73), "a1r": centre - 1.74,
              "a1e": centre + 1.74, "ramp": x0 - 1.5, "env": x0 + width + 1.5}
    for row, pattern in enumerate(PAIR_PATTERN):
        y = y0 + row * ROW_PITCH
        drains = pair_row(cell, x0, y, 0.2, pattern)
        hwire(cell, 2, x0 - 0.86, x0 + width + 0.86, y + TRACK["source"], 0.6)
        for x in (x0 - 0.86, x0 + width + 0.86):
            via(cell, x, y + TRACK["source"], 1, 2)
        for x in straps["tail1"]:
            via(cell, x, y + TRACK["source"], 2, 3)
        if not drains["A"]:
            continue
        for side, net in (("A", "a1r"), ("B", "a1e")):
            xs = drains[side] + [straps[net]]
            hwire(cell, 3, min(xs) - 0.2, max(xs) + 0.2, y + TRACK[side + "drain"], 0.4)
            via(cell, straps[net], y + TRACK[side + "drain"], 3, 4)
        hwire(cell, 2, straps["ramp"], x0 + width - 1.16, y + TRACK["Agate"], 0.3)
        hwire(cell, 2, x0 + 1.16, straps["env"], y + TRACK["Bgate"], 0.3)
        via(cell, straps["ramp"], y + TRACK["Agate"], 2, 3)
        via(cell, straps["env"], y + TRACK["Bgate"], 2, 3)

    for net, track in (("ramp", "Agate"), ("env", "Bgate")):
        vwire(cell, 3, straps[net], y0 + ROW_PITCH + TRACK[track], y0 + 4 * ROW_PITCH + TRACK[track], 0.4)
    top = y0 + 5 * ROW_PITCH + 4.98
    outer = guard(cell, x0 - 0.68, y0 - 0.8, x0 + width + 0.68, top, well=True)
    return outer, straps


# LATER STAGES
# One row each, in its own well tied to its tail. The A side takes the lower gate and
# drain tracks.

def stage_row(cell, x0, y, l, pattern, strap_x):
    """Row with its rings. strap_x gives the x of the straps that feed the A and B gates and
    of those that take the A and B drains. Returns the outer box and the tail strap x."""
    width = row_width(l, pattern)
    drains = pair_row(cell, x0, y, l, pattern)
    tail = x0 + l + 0.38 + 0.15
    hwire(cell, 2, x0 - 0.86, x0 + width + 0.86, y + TRACK["source"], 0.6)
    for x in (x0 - 0.86, x0 + width + 0.86):
        via(cell, x, y + TRACK["source"], 1, 2)
    via(cell, tail, y + TRACK["source"], 2, 3)
    for side in "AB":
        gates = strap_x[side + "gate"]
        hwire(cell, 2, gates - 0.2, x0 + width - 0.5, y + TRACK[side + "gate"], 0.3)
        via(cell, gates, y + TRACK[side + "gate"], 2, 4)
        out = strap_x[side + "drain"]
        hwire(cell, 3, min(drains[side]) - 0.2, out + 0.2, y + TRACK[side + "drain"], 0.4)
        via(cell, out, y + TRACK[side + "drain"], 3, 4)
    outer = guard(cell, x0 - 0.68, y - 0.8, x0 + width + 0.68, y + ROW_TOP, well=True)
    return outer, tail


# TAIL ROW
# Every tail, the bias diode and the output stage's trickle and switch share one vdd
# well. Sources go to the M2 track at 1u, drains to the one at 6.5u, and the gates meet
# on the ptail line above the rows.

TAILS = [("tail1", 160, 20), ("tail2", 80, 10), ("tail3", 60, 8), ("tail4src", 120, 15)]


def tail_row(cell, y, places, diode_x, straps):
    """places gives the centre x of each tail; straps the x of the straps that come up from
    each pair. Returns the switch and the ptail line's y; tail_well closes the row."""
    ptail = y + 8.33
    tails = {}
    for (net, w, ng), centre in zip(TAILS, places):
        x = centre - (ng * 0.63 + 0.3) / 2
        if net == "tail4src":
            x = tail.x + tail.width + 0.7               # packed against tail3
        tail = tails[net] = Mos(cell, "pmos", x, y, w, 0.25, ng)
        strap_strips(cell, tail, ["vdd", net] * ng + ["vdd"], {"vdd": y + 1.0, net: y + 6.5})
        pad = gate_bar(cell, tail, tail.strips[1:-1:4])
        vwire(cell, 1, tail.strips[1], pad, ptail + 0.145, 0.31)
        via(cell, tail.strips[1], ptail, 1, 2)
        xs = tail.strips[1::2] + list(straps.get(net, ()))
        hwire(cell, 2, min(xs) - 0.2, max(xs) + 0.2, y + 6.5, 0.6)
        for x in straps.get(net, ()):
            via(cell, x, y + 6.5, 2, 3)

    # TRICKLE AND SWITCH
    # The trickle sits in the gap after tail2, and the last tail packs against tail3, so
    # the row ends early enough for pu4 to stand over o4r in the output block. tail4 runs
    # from the trickle to the last stage's strap on M4, where it crosses the tails' strips
    # lightly, and on to the switch on M2. hold comes up to the switch's gate bar at its
    # right end.
    trickle = Mos(cell, "pmos", tails["tail2"].x + tails["tail2"].width + 0.7, y, 1, 0.25, 1)
    switch = Mos(cell, "pmos", tail.x + tail.width + 0.7, y, 40, 0.13, 5)
    strap_strips(cell, trickle, ["vdd", "tail4"], {"vdd": y + 1.0})
    strap_strips(cell, switch, ["tail4", "tail4src"] * 3, {"tail4src": y + 6.5, "tail4": y + 3.5})
    drain = trickle.x + trickle.width + 0.4
    box(cell, METAL[1], trickle.strips[1] - 0.08, y + 0.3, drain + 0.08, y + 0.6)
    vwire(cell, 1, drain, y + 0.3, y + 3.5, 0.16)
    via(cell, drain, y + 3.5, 1, 4)
    hwire(cell, 4, drain, straps["tail4"], y + 3.5, 0.2)
    hwire(cell, 2, tail.strips[-1], switch.strips[-1] + 0.2, y + 6.5, 0.6)
    hwire(cell, 2, straps["tail4"] - 0.2, switch.strips[-2] + 0.2, y + 3.5, 0.4)
    via(cell, straps["tail4"], y + 3.5, 2, 4)
    pad = gate_bar(cell, trickle, [trickle.strips[1]])
    vwire(cell, 1, trickle.strips[1], pad, ptail + 0.145, 0.31)
    via(cell, trickle.strips[1], ptail, 1, 2)
    gate_bar(cell, switch, [switch.strips[-1]])

    diode = Mos(cell, "pmos", diode_x, y, 8, 0.25, 2)
    strap_strips(cell, diode, ["vdd", "ptail", "vdd"], {"vdd": y + 1.0})
    pad = gate_bar(cell, diode, [diode.strips[1]])
    vwire(cell, 1, diode.strips[1], diode.top, ptail + 0.145, 0.31)
    via(cell, diode.strips[1], ptail, 1, 2)
    hwire(cell, 2, diode.strips[1] - 0.2, tail.strips[1] + 0.2, ptail, 0.4)
    return switch, ptail


def tail_well(cell, y, left, right):
    """vdd track and rings of the tail row from the diode's Activ at left to right."""
    hwire(cell, 2, left - 0.98, right + 0.98, y + 1.0, 0.6)
    outer = guard(cell, left - 0.8, y - 0.8, right + 0.8, y + 8.98, well=True)
    for x in (left - 0.98, right + 0.98):
        via(cell, x, y + 1.0, 1, 2)
    return outer


# BIAS REFERENCE
# The ngate unit that sets the tails' current, beside the input pair.

def reference(cell, x, y):
    ref = Mos(cell, "nmos", x, y, 4, 0.5, 2)
    strap_strips(cell, ref, ["vss", "ptail", "vss"], {"vss": y + 0.5, "ptail": y + 1.4})
    pad = gate_bar(cell, ref, [ref.strips[1]])
    via(cell, ref.strips[1], pad, 1, 2)
    outer = guard(cell, x - 0.8, y - 0.8, ref.right + 0.8, pad + 0.65)
    hwire(cell, 2, outer[0] + RING / 2, outer[2] - RING / 2, y + 0.5, 0.6)
    for xr in (outer[0] + RING / 2, outer[2] - RING / 2):
        via(cell, xr, y + 0.5, 1, 2)
    hwire(cell, 2, ref.strips[1] - 0.2, ref.strips[1] + 1.2, y + 1.4, 0.4)
    return outer, (ref.strips[1] + 1.0, y + 1.4), (ref.strips[1], pad)


# OUTPUT BLOCK
# The output stage, the blanking NOR and the driver share one substrate ring and one
# well: nMOS below a channel with their gate bars above, pMOS over it with bars below.
# The output stage's nMOS row is D o4e d4e c4e c4r d4r o4r D, each side mirrored about
# the centre, with cl4 outside, and each mirror shares its diode's poly bar. D pd4 pu4 D
# sit above it with pu4 over o4r, and the NOR follows at once, so stage4 is one short M2
# cross between o4r, pu4 and the NOR's stage4 link.

THIN = 0.2                  # the timed nets' wires, at the minimum width to keep them light


def row(cell, kind, x, y, sizes, gap, top=False):
    """Devices left to right, gap apart, with their bottoms (or tops) at y."""
    units = []
    for w, l, ng in sizes:
        units.append(Mos(cell, kind, x, y - w / ng if top else y, w, l, ng))
        x = units[-1].x + units[-1].width + gap
    return units


def output_block(cell, x, px, top, yt, switch, reach):
    """Output stage's nMOS from x with their tops at yt, its pMOS from px or further right,
    then the NOR and driver, all below the outer edge top. reach gives the x of the pair's
    out4r and out4e straps. Returns the rings and the places that the core connects to."""
    yp = yt + 0.98 + 2 * RING + WELL_GAP + 0.75          # the well's outer ring is the top of the ring below
    yn = yt - 5.0
    bottom = yn - 0.8
    low = yt - 1.95                                     # o4e's drain, under the out4e track
    tracks = {"out4r": yt - 0.3, "out4e": yt - 1.3}     # 1u apart, so the two couple little

    # OUTPUT STAGE NMOS
    nmos = row(cell, "nmos", x, yt, [(1, 0.13, 1), (2, 0.13, 1), (4, 0.13, 2), (2, 0.13, 1), (1.5, 0.13, 1),
                                     (1.5, 0.13, 1), (2, 0.13, 1), (4, 0.13, 2), (2, 0.13, 1)], 0.6, top=True)
    cl4, dummy_l, o4e, d4e, c4e, c4r, d4r, o4r, dummy_r = nmos
    nets = [["vss", "out4e"], ["vss"] * 2, ["vss", "pullup", "vss"], ["out4e", "vss"], ["vss", "out4e"],
            ["out4r", "vss"], ["vss", "out4r"], ["vss", "stage4", "vss"], ["vss"] * 2]
    for unit, strips in zip(nmos, nets):
        strap_strips(cell, unit, strips, tracks)
        for strip, net in zip(unit.strips, strips):
            if net == "vss":
                vwire(cell, 1, strip, bottom - 0.1, unit.y, 0.16)

    vwire(cell, 1, cl4.strips[1], tracks["out4e"] - 0.15, cl4.y, 0.16)      # cl4 is short of the out4e track
    for diode, mirror, strip in ((d4e, o4e, d4e.strips[0]), (d4r, o4r, d4r.strips[1])):
        pad = gate_bar(cell, diode, [strip])
        vwire(cell, 1, strip, diode.top, pad, 0.16)
        box(cell, GATPOLY, min(diode.x, mirror.x) + 0.34, pad - 0.15,
            max(diode.gates[-1][1], mirror.gates[-1][1]), pad + 0.15)
    for unit, net in ((c4e, "out4r"), (c4r, "out4e")):
        pad = gate_bar(cell, unit, [unit.centre])
        via(cell, unit.centre, pad, 1, 3)
        vwire(cell, 3, unit.centre, tracks[net], pad, THIN)
        via(cell, unit.centre, tracks[net], 2, 3)
    for dummy, strip in ((dummy_l, dummy_l.strips[0]), (dummy_r, dummy_r.strips[-1])):
        pad = gate_bar(cell, dummy, [strip])
        vwire(cell, 1, strip, dummy.top, pad, 0.16)
    # out4r comes in on M4, so the pair's two outputs never run side by side on one layer.
    hwire(cell, 2, reach["out4e"], c4r.centre, tracks["out4e"], THIN)
    via(cell, reach["out4e"], tracks["out4e"], 2, 4)
    hwire(cell, 2, c4e.centre, d4r.strips[1], tracks["out4r"], THIN)
    hwire(cell, 4, reach["out4r"] - THIN / 2, c4e.centre, tracks["out4r"], THIN)
    via(cell, c4e.centre, tracks["out4r"], 3, 4)
    via(cell, o4e.strips[1], low, 1, 3)
    via(cell, o4r.strips[1], yt - 0.3, 1, 2)

    # PMOS MIRROR
    # D pd4 pu4 D, 0.7u apart for the pSD spacing, with pu4 over o4r. The well's outer ring
    # shares its bottom side with the substrate ring, so the two rings' contacts must fall
    # on one 0.4u grid, and pu4 lands on the grid point nearest o4r that clears the tails.
    grid = cl4.x + 1.2
    first = grid + round((o4r.x - 3.53 - grid) / 0.4) * 0.4
    while first < px - 0.001:
        first += 0.4
    pmos = row(cell, "pmos", first, yp,
               [(4, 0.13, 1), (8, 0.13, 2), (8, 0.13, 2), (4, 0.13, 1)], 0.7)
    pdummy_l, pd4, pu4, pdummy_r = pmos
    vdd = yp + 2.3
    nets = [["vdd"] * 2, ["vdd", "pullup", "vdd"], ["vdd", "stage4", "vdd"], ["vdd"] * 2]
    for unit, strips in zip(pmos, nets):
        strap_strips(cell, unit, strips, {"vdd": vdd, "stage4": yp + 0.3})
    pad = gate_bar(cell, pd4, pd4.strips[1::2], below=True)
    for strip in pd4.strips[1::2]:
        vwire(cell, 1, strip, pad, yp, 0.16)
    box(cell, GATPOLY, pd4.gates[0][0], pad - 0.15, pu4.gates[-1][1], pad + 0.15)
    for dummy, strip in ((pdummy_l, pdummy_l.strips[0]), (pdummy_r, pdummy_r.strips[-1])):
        vwire(cell, 1, strip, gate_bar(cell, dummy, [strip], below=True), yp, 0.16)

    # PULLUP
    vwire(cell, 3, o4e.strips[1], low, pad, THIN)
    via(cell, o4e.strips[1], pad, 2, 3)
    hwire(cell, 2, o4e.strips[1], pd4.strips[1], pad, THIN)
    via(cell, pd4.strips[1], pad, 1, 2)

    # NOR AND DRIVER
    # Each inverter's pair on one centre line.
    x = pdummy_r.x + pdummy_r.width + 0.7
    nor_p = [Mos(cell, "pmos", x, yp, 6, 0.13, 1), Mos(cell, "pmos", x + 1.6, yp, 6, 0.13, 1)]
    nor_n = [Mos(cell, "nmos", x, yn, 10, 0.13, 2), Mos(cell, "nmos", x + 1.6, yt - 2, 2, 0.13, 1)]
    first_p = Mos(cell, "pmos", x + 3.2, yp, 30, 0.13, 4)
    first_n = Mos(cell, "nmos", x + 3.71, yt - 2.5, 5, 0.13, 2)
    last_p = Mos(cell, "pmos", x + 6.4, yp, 44, 0.13, 15)      # drawn as 2.93u fingers, 43.95u in all
    last_n = Mos(cell, "nmos", x + 8.695, yn, 30, 0.13, 6)
    p_tracks = {"vdd": vdd, "stop": yp + 1.0, "mid": yp + 1.0, "pwm": yp + 1.0}
    n_tracks = {"vss": yn + 0.5, "stop": yt - 0.7, "mid": yt - 0.7, "pwm": yt - 0.7}
    strap_strips(cell, nor_p[0], ["vdd", "nor"], p_tracks)
    strap_strips(cell, nor_p[1], ["nor", "stop"], p_tracks)
    strap_strips(cell, nor_n[0], ["vss", "stop", "vss"], n_tracks)
    strap_strips(cell, nor_n[1], ["stop", "vss"], n_tracks)
    strap_strips(cell, first_p, ["vdd", "mid"] * 2 + ["vdd"], p_tracks)
    strap_strips(cell, first_n, ["vss", "mid", "vss"], n_tracks)
    strap_strips(cell, last_p, ["vdd", "pwm"] * 8, p_tracks)
    strap_strips(cell, last_n, ["vss", "pwm"] * 3 + ["vss"], n_tracks)
    box(cell, METAL[1], nor_p[0].strips[1] - 0.08, yp + 2.85, nor_p[1].strips[0] + 0.08, yp + 3.15)
    # The short nMOS hang from yt like the rest and reach the vss track in M1.
    for unit, strips in ((nor_n[1], nor_n[1].strips[1:]), (first_n, first_n.strips[0::2])):
        for strip in strips:
            vwire(cell, 1, strip, n_tracks["vss"], unit.y, 0.16)

    # GATE LINKS
    links = {}
    for name, upper, lower in (("stage4", nor_p[0], nor_n[0]), ("blank", nor_p[1], nor_n[1]),
                               ("stop", first_p, first_n), ("mid", last_p, last_n)):
        centre = upper.centre
        spread = [centre] if upper.width < 3 else [centre + step for step in (-3.06, -1.53, 0, 1.53, 3.06)]
        high = gate_bar(cell, upper, [c for c in spread if upper.x < c < upper.x + upper.width], below=True)
        spread = [centre] if lower.width < 3 else [centre - 1.02, centre, centre + 1.02]
        low = gate_bar(cell, lower, spread)
        via(cell, centre, high, 1, 2)
        via(cell, centre, low, 1, 2)
        vwire(cell, 2, centre, low, high, THIN)
        links[name] = centre
    channel = yt + 1.8

    # STAGE4
    # o4r's drain rises to the channel and crosses to the NOR's link; pu4's drain drops onto it.
    vwire(cell, 2, o4r.strips[1], yt - 0.3, channel, THIN)
    vwire(cell, 2, pu4.strips[1], channel, yp + 0.3, THIN)
    hwire(cell, 2, min(o4r.strips[1], pu4.strips[1]) - 0.1, links["stage4"], channel, THIN)

    # OUTPUT NETS
    columns = {"stop": x + 2.75, "mid": x + 5.97, "pwm": x + 15.6}
    for net, ends in (("stop", (nor_p[1].strips[1], nor_n[0].strips[1])),
                      ("mid", (first_p.strips[1], first_n.strips[1])),
                      ("pwm", (last_p.strips[1], last_n.strips[1]))):
        column = columns[net]
        width = 1.6 if net == "pwm" else THIN
        track = 0.6 if net == "pwm" else 0.4
        reach = 0.8 if net == "pwm" else 0.2
        hwire(cell, 2, ends[0] - 0.2, column + reach, p_tracks[net], track)
        hwire(cell, 2, ends[1] - 0.2, column + reach, n_tracks[net], track)
        vwire(cell, 3, column, n_tracks[net] - 0.3, p_tracks[net] + 0.3, width)
        for y in (p_tracks[net], n_tracks[net]):
            for offset in ((-0.5, 0, 0.5) if net == "pwm" else (0,)):
                via(cell, column + offset, y, 2, 3)
        if net != "pwm":
            via(cell, column, channel, 2, 3)
            hwire(cell, 2, column, links[net], channel, THIN)

    # HOLD TO CL4 AND THE SWITCH
    # An M3 column at the switch's right end, which hold reaches from below.
    strap = switch.strips[-1], yt + 0.9
    pad = gate_bar(cell, cl4, [cl4.centre])
    via(cell, cl4.centre, pad, 1, 2)
    vwire(cell, 2, cl4.centre, pad, strap[1], 0.4)
    hwire(cell, 2, cl4.centre - 0.2, strap[0] + 0.2, strap[1], 0.4)
    via(cell, *strap, 2, 3)
    gate = switch.top + 0.33
    vwire(cell, 3, strap[0], strap[1], gate, 0.4)
    via(cell, strap[0], gate, 1, 3)

    # SUPPLIES AND RINGS
    right = x + 15.15
    p_outer = guard(cell, first - 0.8, yp - 0.75, right, top - 2 * RING - WELL_GAP, well=True)
    n_outer = guard(cell, cl4.x - 0.8, bottom, right, yt + 0.98)
    for outer, y in ((p_outer, p_tracks["vdd"]), (n_outer, n_tracks["vss"])):
        inset = RING / 2 + (RING + WELL_GAP if outer is p_outer else 0)
        hwire(cell, 2, outer[0] + inset, outer[2] - inset, y, 0.6)
        for xr in (outer[0] + inset, outer[2] - inset):
            via(cell, xr, y, 1, 2)

    # Wires that cross the substrate ring's top, where the vss stacks keep out.
    crossings = [strap[0], cl4.centre, o4e.strips[1], o4r.strips[1]] + list(links.values()) + \
        [columns["stop"], columns["mid"], columns["pwm"] - 0.6, columns["pwm"] + 0.6]
    return {"p_outer": p_outer, "n_outer": n_outer, "tracks": tracks, "links": links, "nor": x,
            "channel": channel, "stop": (columns["stop"], n_tracks["stop"] - 0.3), "hold": strap,
            "crossings": crossings, "pwm": (x + 15.6, n_tracks["pwm"]), "vdd": p_tracks["vdd"],
            "vss": n_tracks["vss"], "last": last_n.centre}


# HOLD LATCH
# Below the NOR, in a well over its own substrate ring, each gate a column of pMOS over
# nMOS with the gate links across the channel between. The two gates that stop drives
# come first, so stop drops straight from the NOR onto the first one's link.

# Each gate's output, then its inputs from vdd with their pMOS and nMOS widths.
HOLD = [("disarmed", [("stop", 1, 0.5), ("armed", 1, 0.5)]),
        ("hold", [("stop", 1, 0.5), ("disarmed", 2, 1), ("blank", 2, 1)]),
        ("armed", [("blank", 1, 0.5), ("disarmed", 1, 0.5)])]


def nor_gates(cell, x, yp, yt, bottom, vdd):
    """HOLD's gates from x, with an M2 link between each input's gates and the pMOS in
    series from vdd. Returns the link x of each input net, the x of each output's M3 column
    and the right end."""
    links, outputs = {}, {}
    for out, inputs in HOLD:
        first = x
        for index, (net, wp, wn) in enumerate(inputs):
            upper = Mos(cell, "pmos", x, yp, wp, 0.13, 1)
            lower = Mos(cell, "nmos", x, yt - wn, wn, 0.13, 1)
            if index == 0:
                via(cell, upper.strips[0], vdd, 1, 2)
            else:
                box(cell, METAL[1], previous.strips[1] - 0.08, yp + 0.35, upper.strips[0] + 0.08, yp + 0.65)
            for strip, kind in zip(lower.strips, ("out", "vss") if index % 2 == 0 else ("vss", "out")):
                if kind == "vss":
                    vwire(cell, 1, strip, bottom - 0.1, lower.y, 0.16)
                else:
                    via(cell, strip, yt - 0.3, 1, 2)
            high = gate_bar(cell, upper, [upper.centre], below=True)
            low = gate_bar(cell, lower, [lower.centre])
            via(cell, upper.centre, high, 1, 2)
            via(cell, lower.centre, low, 1, 2)
            vwire(cell, 2, upper.centre, low, high, THIN)
            links.setdefault(net, []).append(upper.centre)
            previous = upper
            x += 1.51                                   # 0.7u gaps for the pSD spacing

        column = x - 0.35
        via(cell, upper.strips[1], yp + 0.3, 1, 2)
        hwire(cell, 2, upper.strips[1] - 0.2, column + 0.2, yp + 0.3, 0.4)
        hwire(cell, 2, first - 0.05, column + 0.2, yt - 0.3, 0.4)
        for y in (yp + 0.3, yt - 0.3):
            via(cell, column, y, 2, 3)
        vwire(cell, 3, column, yt - 0.3, yp + 0.3, 0.4)
        outputs[out] = column
        x += 0.2                                        # clears the next gate's nMOS track
    return links, outputs, x - 0.9


def hold_latch(cell, x, top):
    """HOLD's gates from x below the outer edge top, with their rings and vdd track.
    Returns the rings, links and outputs, the y of each M4 line in the channel, of the
    hold line under the nMOS and of the vdd track, and the x where vdd can come down."""
    yp = top - 2 * RING - WELL_GAP - 0.98 - 2.0         # 2u pMOS under a 0.98u margin
    yt = yp - 4.05
    bottom = yt - 2.8
    vdd = yp + 1.05
    links, outputs, end = nor_gates(cell, x, yp, yt, bottom, vdd)
    p_outer = guard(cell, x - 0.8, yp - 0.75, end + 0.8, yp + 2.98, well=True)
    n_outer = guard(cell, x - 0.8, bottom, end + 0.8, yt + 0.98)
    inset = RING / 2 + RING + WELL_GAP
    hwire(cell, 2, p_outer[0] + inset, p_outer[2] - inset, vdd, 0.6)
    for xr in (p_outer[0] + inset, p_outer[2] - inset):
        via(cell, xr, vdd, 1, 2)
    # stop takes the line nearest the pMOS, where it comes down, and blank the one below.
    lines = {"stop": yt + 3.0, "blank": yt + 2.25, "disarmed": yt + 1.5, "armed": yt + 0.72}
    return {"p_outer": p_outer, "n_outer": n_outer, "links": links, "outputs": outputs, "lines": lines,
            "hold": yt - 0.3, "vdd": (p_outer[2] - inset, vdd)}


# CORE

def main(path):
    cell = LAYOUT.create_cell("core")

    # INPUT STAGE
    pair, straps = input_pair(cell, 0, 0)
    centre = (pair[0] + pair[2]) / 2
    rows = pair[3] - 2 * RING - WELL_GAP - ROW_TOP       # later rows, rings flush with the pair's
    loads1, bars1 = load_bank(cell, centre, pair[1] - BLOCK_GAP, 11, "DABBAD",
                              {"A": straps["a1r"], "B": straps["a1e"]})
    vwire(cell, 4, straps["a1r"], bars1["A"], rows + 6.3, 0.4)
    vwire(cell, 4, straps["a1e"], bars1["B"], rows + TRACK["Agate"], 0.4)
    via(cell, straps["a1r"], bars1["A"], 2, 4)
    via(cell, straps["a1e"], bars1["B"], 2, 4)

    # LATER STAGES
    # Each stage's drains leave on two M4 straps at its right edge, which run down to its
    # loads and across to the next stage's gate tracks.
    # a1r turns right above a1e, so the two M4 wires never cross.
    stage2_left = pair[2] + BLOCK_GAP
    feed = {"Agate": stage2_left + 0.9, "Bgate": stage2_left + 1.7}
    hwire(cell, 4, straps["a1e"] - 0.2, feed["Agate"] + 0.2, rows + TRACK["Agate"], 0.4)
    hwire(cell, 4, straps["a1r"] - 0.2, feed["Bgate"] + 0.2, rows + 6.3, 0.4)
    vwire(cell, 4, feed["Bgate"], rows + TRACK["Bgate"], rows + 6.3 + 0.2, 0.4)

    stages = []
    x_left = stage2_left
    for l, pattern, loads in ((0.2, "DABBAD", (16.5, "DABBAD")), (0.13, "DABD", (11, "DABD")),
                              (0.13, "DABD", None)):
        width = max(block_width(l, pattern), bank_width(loads[1]) if loads else 0)
        middle = x_left + width / 2
        x0 = middle - row_width(l, pattern) / 2
        right = x_left + width
        out = {"Adrain": right - 1.9, "Bdrain": right + 0.3}
        outer, tail = stage_row(cell, x0, rows, l, pattern, {**feed, **out})
        if loads:
            ring, bars = load_bank(cell, middle, outer[1] - BLOCK_GAP, loads[0], loads[1],
                                   {"A": out["Adrain"], "B": out["Bdrain"]})
            for side in "AB":
                via(cell, out[side + "drain"], bars[side], 2, 4)
                vwire(cell, 4, out[side + "drain"], bars[side], rows + TRACK[side + "gate"] + 0.2, 0.4)
        stages.append((outer, tail, middle, out, ring if loads else None))
        feed = {"Agate": out["Adrain"], "Bgate": out["Bdrain"]}
        x_left = right + BLOCK_GAP

    # TAIL ROW
    outer4, _, _, out4, _ = stages[-1]
    tail_y = pair[3] + BLOCK_GAP + 1.56 + 0.8
    diode_x = pair[0] - 2.9
    tail_straps = {"tail1": straps["tail1"], "tail2": (stages[0][1],), "tail3": (stages[1][1],),
                   "tail4": stages[2][1]}
    switch, ptail = tail_row(cell, tail_y, [centre] + [stage[2] for stage in stages], diode_x, tail_straps)
    for x in straps["tail1"]:
        vwire(cell, 3, x, TRACK["source"], tail_y + 6.5, 0.6)
    for stage, top in zip(stages, (6.5, 6.5, 3.5)):        # the last through the switch
        vwire(cell, 3, stage[1], rows + TRACK["source"], tail_y + top, 0.6)
    tails = tail_well(cell, tail_y, diode_x, switch.x + switch.width)

    # OUTPUT BLOCK
    # The nMOS row starts at the last stage's ring, and the well at the tail row's.
    nmos_x = outer4[2] + BLOCK_GAP + 0.8 + RING
    pmos_x = tails[2] + BLOCK_GAP + 2 * RING + WELL_GAP + 0.8
    block = output_block(cell, nmos_x, pmos_x, tails[3], pair[3] - RING - 0.98, switch,
                         {"out4r": out4["Adrain"], "out4e": out4["Bdrain"]})
    for side, net in (("A", "out4r"), ("B", "out4e")):
        vwire(cell, 4, out4[side + "drain"], rows + TRACK[side + "drain"], block["tracks"][net], THIN)
    p_outer, n_outer, links = block["p_outer"], block["n_outer"], block["links"]

    # REFERENCE
    ref_outer, ref_drain, ref_gate = reference(cell, pair[0] - BLOCK_GAP - 3.9, pair[3] - 6.0)
    via(cell, *ref_drain, 2, 3)
    via(cell, ref_drain[0], ptail, 2, 3)
    vwire(cell, 3, ref_drain[0], ref_drain[1], ptail, 0.4)
    hwire(cell, 2, ref_drain[0] - 0.2, diode_x + 1.0, ptail, 0.4)

    # HOLD LATCH
    stop = block["stop"]
    latch = hold_latch(cell, stop[0] - 0.405, n_outer[1] - BLOCK_GAP)
    outputs, lines = latch["outputs"], latch["lines"]

    # STOP, BLANK AND HOLD
    # stop drops from the NOR's column. blank leaves the NOR's link on M4 across the
    # channel and comes down between the driver's inverters, clear of the vss strap's
    # stacks. hold runs left under the latch's nMOS on M4 and rises past cl4 to the switch.
    vwire(cell, 3, stop[0], lines["stop"], stop[1], THIN)
    blank = (block["nor"] + 8.2, block["channel"] + 0.45)
    via(cell, links["blank"], blank[1], 2, 4)
    hwire(cell, 4, links["blank"] - 0.2, blank[0] + 0.2, blank[1], 0.4)
    via(cell, *blank, 3, 4)
    vwire(cell, 3, blank[0], lines["blank"], blank[1], 0.4)
    sources = {"stop": [(stop[0], 3)], "blank": [(blank[0], 3)],
               "disarmed": [(outputs["disarmed"], 3)], "armed": [(outputs["armed"], 3)]}
    for net, y in lines.items():
        xs = [(x, 2) for x in latch["links"][net]] + sources[net]
        for x, level in xs:
            via(cell, x, y, level, 4)
        hwire(cell, 4, min(x for x, _ in xs), max(x for x, _ in xs), y, THIN)
    strap = block["hold"]
    hwire(cell, 4, strap[0] - 0.2, outputs["hold"] + 0.2, latch["hold"], 0.4)
    for x in (strap[0], outputs["hold"]):
        via(cell, x, latch["hold"], 3, 4)
    vwire(cell, 3, strap[0], latch["hold"], strap[1], 0.4)

    # The latch's well takes vdd from the driver's track on an M4 strap.
    tap = latch["vdd"]
    vwire(cell, 4, tap[0], tap[1], block["vdd"], 0.4)
    for y in (tap[1], block["vdd"]):
        via(cell, tap[0], y, 2, 4)

    # SUPPLY RAILS
    # vdd runs over the top side of both well rings, vss over the substrate rings between
    # the pairs and the tail row. The driver's own tracks reach the rails on M5 straps.
    vdd_y = tails[3] - RING - WELL_GAP - RING / 2
    hwire(cell, 5, tails[0], p_outer[2], vdd_y, 1.2)
    stack_row(cell, vdd_y, tails[0] + 1.6, tails[2] - 1.6, [])
    stack_row(cell, vdd_y, p_outer[0] + 1.6, p_outer[2] - 1.6, [])
    vss_rail = (pair[3] - RING - 0.1, tails[1] + RING + 0.1)
    vss_y = sum(vss_rail) / 2
    box(cell, METAL[5], tails[0], vss_rail[0], p_outer[2], vss_rail[1])
    # Stacks keep out of the gaps between rings, where their pads would crowd both.
    avoid = list(straps["tail1"]) + [stage[1] for stage in stages] + [out4["Bdrain"]]
    gaps = [ring[2] + BLOCK_GAP / 2 for ring in [pair] + [stage[0] for stage in stages]]
    crossings = block["crossings"] + [blank[0], tap[0]]
    stack_row(cell, pair[3] - RING / 2, pair[0] + 0.5, n_outer[2] - 0.5, avoid + gaps + crossings)
    stack_row(cell, tails[1] + RING / 2, tails[0] + 0.5, out4["Bdrain"] - 1.0, avoid + [ref_drain[0]])

    # The remaining substrate rings join their neighbours in M1.
    neighbours = [(loads1, pair)] + [(stage[4], stage[0]) for stage in stages[:2]] + \
        [(latch["n_outer"], latch["p_outer"]), (latch["p_outer"], n_outer)]
    for lower, upper in neighbours:
        for x in (max(lower[0], upper[0]) + 0.6, min(lower[2], upper[2]) - 0.6):
            vwire(cell, 1, x, lower[3] - RING, upper[1] + RING, 0.36)
    hwire(cell, 1, ref_outer[2] - RING, pair[0] + RING, (ref_outer[1] + ref_outer[3]) / 2, 0.36)
    for track, rail in ((block["vdd"], vdd_y), (block["vss"], vss_y)):
        box(cell, METAL[5], block["last"] - 1.5, min(track, rail), block["last"] + 1.5, max(track, rail))
        for offset in (-1.0, 0.0, 1.0):
            via(cell, block["last"] + offset, track, 2, 5)

    # PORTS
    label(cell, 3, straps["ramp"], ROW_PITCH + TRACK["Agate"], "ramp")
    label(cell, 3, straps["env"], ROW_PITCH + TRACK["Bgate"], "env")
    label(cell, 2, *ref_gate, "ngate")
    label(cell, 3, blank[0], (blank[1] + lines["blank"]) / 2, "blank")
    label(cell, 3, *block["pwm"], "pwm")
    label(cell, 5, tails[0] + 1.0, vdd_y, "vdd")
    label(cell, 5, tails[0] + 1.0, vss_y, "vss")

    os.makedirs(os.path.dirname(path), exist_ok=True)
    LAYOUT.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
