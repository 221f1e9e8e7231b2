"""Tresar comparator layout on sky130A, written to the GDS path given as the first argument."""

import sys

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

GRID = 0.005
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.3
STRAP_WIDTH = 0.29
SPINE_PITCH = 0.7
SPINE_WIDTH = 0.33
AVSS_SPINE_WIDTH = 1.0

# Track and spine order. The differential nets are nested so that every net has its partner's
# mirror image beside it, and each pair's tracks are given the same length. A first cut with
# 9 fF more wiring on xp than on xn had 1.5 mV of offset, more than the decision bench's overdrive.
SYMMETRIC = ["inp", "out", "setb", "ln", "a1n", "a2p", "xn", "xp", "a2n", "a1p", "lp", "resetb",
             "outb", "inn"]
PARTNER = {net: SYMMETRIC[-1 - k] for k, net in enumerate(SYMMETRIC)}
SYMMETRIC_PITCH = 0.7


def ordered(nets):
    """avss lowest, the nested differential block next to the devices, then the rest."""
    nets = list(dict.fromkeys(nets))
    nested = [n for n in SYMMETRIC if n in nets]
    return (["avss"] * ("avss" in nets) + nested + [SHIELD] * bool(nested)
            + [n for n in nets if n not in ("avss", SHIELD) and n not in SYMMETRIC])


# The outermost differential tracks must see the same neighbour on both sides, so every channel
# with differential tracks gets a second avss track above them, tied to avss at both ends.
SHIELD = "avss_shield"


cell = gdstk.Cell("comparator")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer_number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def count(length, size, pitch):
    return max(1, int((length - size) / pitch + 1e-6) + 1)


def column_of(layer, x, y0, y1, size, pitch):
    """Contacts of one size centred in x, spread evenly over y0..y1."""
    n = count(y1 - y0, size, pitch)
    start = (y0 + y1) / 2 - (n - 1) * pitch / 2
    for k in range(n):
        square(layer, x, start + k * pitch, size)


class Row:
    """Devices sharing one guard ring and one routing channel above it."""

    def __init__(self):
        self.pins = []
        self.taps = []

    def pin(self, net, x, y):
        self.pins.append((net, snap(x), snap(y)))


def gate_pad(row, net, x, y):
    """Poly pad with its contact, li, mcon and the foot of a met1 strap."""
    box("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    square("licon", x, y, 0.17)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    square("mcon", x, y, 0.17)
    row.pin(net, x, y - 0.145)


def strip(row, x, y0, kind, w, l, columns, gates, mirror=False, lvt=False, both=False):
    """One diffusion strip of len(gates) fingers from x, gate pads included; returns its right end.

    columns: net of each source/drain column, None for an uncontacted shared node.
    gates: net of each finger. One net gives a poly bar to a pad on the left (right when
    mirrored, both ends with both). Two nets on two fingers give a pad on each side. Otherwise every finger is
    contacted above the strip and each net has its own li bar, which needs L of 0.33 or more.
    """
    nets = list(dict.fromkeys(gates))
    split = len(nets) == 2 and len(gates) == 2
    if len(nets) == 1:
        x0 = x if mirror and not both else x + 0.47
    elif split:
        x0 = x + 0.47
    else:
        x0 = x + 0.47 + 0.45 * (len(nets) - 1)
    pitch = 0.17 + 0.11 + l
    col_x = [x0 + 0.145 + k * pitch for k in range(len(columns))]
    x1 = col_x[-1] + 0.145
    box("diff", x0, y0, x1, y0 + w)
    implant = "psdm" if kind == "p" else "nsdm"
    box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
    if lvt:
        box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + w + 0.18)

    licon_y0, licon_y1 = y0 + 0.06, y0 + w - 0.06
    for x, net in zip(col_x, columns):
        if net is None:
            continue
        n = count(licon_y1 - licon_y0, 0.17, 0.34)
        span = (n - 1) * 0.34 + 0.17
        yc = (licon_y0 + licon_y1) / 2
        column_of("licon", x, yc - span / 2, yc + span / 2, 0.17, 0.34)
        li_y0, li_y1 = yc - span / 2 - 0.085, yc + span / 2 + 0.085
        box("li", x - 0.085, li_y0, x + 0.085, li_y1)
        column_of("mcon", x, li_y0, li_y1, 0.17, 0.36)
        row.pin(net, x, li_y0 - 0.03)

    gate_x = [x + 0.14 for x in col_x[:-1]]
    bar_y = y0 + w + 0.13
    if len(nets) == 1:
        pad_y = bar_y + 0.165
        for gx in gate_x:
            box("poly", gx, y0 - 0.13, gx + l, bar_y)
        if both:
            pads = [col_x[0] - 0.45, col_x[-1] + 0.45]
        else:
            pads = [col_x[-1] + 0.45 if mirror else col_x[0] - 0.45]
        box("poly", min(pads + [gate_x[0]]), bar_y, max(pads + [gate_x[-1] + l]), bar_y + 0.33)
        for pad_x in pads:
            gate_pad(row, nets[0], pad_x, pad_y)
        return x1 + 0.47 if mirror or both else x1
    elif split:
        pad_y = bar_y + 0.165
        for gx in gate_x:
            box("poly", gx, y0 - 0.13, gx + l, bar_y)
        box("poly", col_x[0] - 0.45, bar_y, gate_x[0] + l, bar_y + 0.33)
        box("poly", gate_x[1], bar_y, col_x[-1] + 0.45, bar_y + 0.33)
        gate_pad(row, gates[0], col_x[0] - 0.45, pad_y)
        gate_pad(row, gates[1], col_x[-1] + 0.45, pad_y)
        return x1 + 0.47
    else:
        assert l >= 0.33
        for j, net in enumerate(nets):
            yc = bar_y + 0.265 + j * 0.5
            fingers = [gx for gx, g in zip(gate_x, gates) if g == net]
            for gx in fingers:
                box("poly", gx, y0 - 0.13, gx + l, yc + 0.165)
                square("licon", gx + l / 2, yc, 0.17)
            pad_x = col_x[0] - 0.45 - 0.45 * j
            box("li", pad_x - 0.085, yc - 0.165, fingers[-1] + l / 2 + 0.085, yc + 0.165)
            square("mcon", pad_x, yc, 0.17)
            row.pin(net, pad_x, yc - 0.145)
        top = bar_y + 0.1 + 0.5 * len(nets)
        box("npc", x0 - 0.1, bar_y + 0.08, x1 + 0.1, top)
    return x1


def resistor(x, y, body):
    """Horizontal res_high_po_0p69: 2.08 um heads with 0.19 x 2.0 contact slots, met1 on both."""
    width = 0.69
    length = body + 4.16
    yc = y + width / 2
    box("poly", x, y, x + length, y + width)
    box("polyres", x + 2.08, y, x + 2.08 + body, y + width)
    for head in (x, x + length - 2.16):
        slot = head + 0.08
        box("licon", slot, yc - 0.095, slot + 2.0, yc + 0.095)
        box("li", head, y, head + 2.16, y + width)
        for k in range(5):
            mx = head + 0.36 + 0.36 * k
            square("mcon", mx, yc - 0.18, 0.17)
            square("mcon", mx, yc + 0.18, 0.17)
    box("met1", x + 0.2, y + 0.03, x + 1.96, y + width - 0.03)
    box("met1", x + length - 1.96, y + 0.03, x + length - 0.2, y + width - 0.03)
    return x + length


def mim(x, y, size, top_net, row, mirror=False):
    """cap_mim_m3_1 of size x size over a routing channel, bottom plate on avss.

    The top plate drops on met4 to a via stack on its net's track, beside the capacitor and
    1.34 um from it (1.2 um from the bottom plate). The bottom plate drops a met3 tab to the
    avss track below.
    """
    box("capm", x, y, x + size, y + size)
    box("met3", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
    box("met4", x + 0.195, y + 0.195, x + size - 0.195, y + size - 0.195)
    n = count(size - 0.6, 0.2, 0.4)
    for i in range(n):
        for j in range(n):
            square("via3", x + 0.4 + 0.4 * i, y + 0.4 + 0.4 * j, 0.2)
    stack_x = x + size + 1.7 if mirror else x - 1.7
    stack_y = row.track_y[top_net]
    edge = x + size - 0.8 if mirror else x + 0.8
    box("met4", stack_x, min(stack_y - 0.2, y + 0.195), edge, max(stack_y + 0.2, y + 0.8))
    box("met4", stack_x - 0.2, stack_y - 0.2, stack_x + 0.2, stack_y + 0.2)
    square("via3", stack_x, stack_y, 0.2)
    box("met3", stack_x - 0.25, stack_y - 0.25, stack_x + 0.25, stack_y + 0.25)
    square("via2", stack_x, stack_y, 0.2)
    tab_x, avss_y = x + size / 2, row.track_y["avss"]
    box("met3", tab_x - 0.25, avss_y - 0.25, tab_x + 0.25, y)
    square("via2", tab_x, avss_y, 0.2)


def mim_taps(row, x, size, top_net, mirror=False):
    """Track extents that a capacitor placed later at x will need."""
    row.taps.append((top_net, x + size + 1.7 if mirror else x - 1.7))
    row.taps.append(("avss", x + size / 2))


def ring(row, x0, y0, x1, y1, kind, net, well=False):
    """Tap ring whose inner edge is the given box.

    met1 runs over the bottom and both sides, and the top side rises to the net's track every
    few um wherever the row's own straps leave room.
    """
    tap = 0.29
    implant = "nsdm" if kind == "n" else "psdm"
    for (a, b, c, d) in ((x0 - tap, y0 - tap, x1 + tap, y0), (x0 - tap, y1, x1 + tap, y1 + tap),
                         (x0 - tap, y0, x0, y1), (x1, y0, x1 + tap, y1)):
        box("tap", a, b, c, d)
        box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        if c - a > d - b:
            n = count(c - a - 0.3, 0.17, 0.34)
            start = (a + c) / 2 - (n - 1) * 0.17
            for k in range(n):
                square("licon", start + 0.34 * k, (b + d) / 2, 0.17)
        else:
            column_of("licon", (a + c) / 2, b + 0.15, d - 0.15, 0.17, 0.34)
    box("li", x0 - tap + 0.06, y0 - tap + 0.06, x1 + tap - 0.06, y0 - 0.06)
    box("li", x0 - tap + 0.06, y1 + 0.06, x1 + tap - 0.06, y1 + tap - 0.06)
    box("li", x0 - tap + 0.06, y0 - tap + 0.06, x0 - 0.06, y1 + tap - 0.06)
    box("li", x1 + 0.06, y0 - tap + 0.06, x1 + tap - 0.06, y1 + tap - 0.06)
    if well:
        box("nwell", x0 - tap - 0.18, y0 - tap - 0.18, x1 + tap + 0.18, y1 + tap + 0.18)

    # met1 over the bottom and the sides, contacted every 0.5 um
    xl, xr, yb = x0 - tap / 2, x1 + tap / 2, y0 - tap / 2
    box("met1", xl - 0.145, yb - 0.145, xr + 0.145, yb + 0.145)
    box("met1", xl - 0.145, yb, xl + 0.145, y1 + 0.1)
    box("met1", xr - 0.145, yb, xr + 0.145, y1 + 0.1)
    n = count(xr - xl, 0.17, 0.5)
    column = (xr - xl) / (n - 1)
    for k in range(n):
        square("mcon", xl + k * column, yb, 0.17)
    for x in (xl, xr):
        column_of("mcon", x, yb + 0.5, y1 - 0.2, 0.17, 0.5)

    # top side to the track, at most 3 um apart, clear of the straps of the row's pins
    py = y1 + tap / 2
    taken = [x for _, x, _ in row.pins]
    place, spot = x0 + 0.3, []
    while place < x1 - 0.1:
        free = next((x for x in (place + 0.05 * k for k in range(40))
                     if x < x1 - 0.1 and all(abs(x - t) > 0.5 for t in taken)), None)
        if free is not None:
            spot.append(free)
            taken.append(free)
            place = free + 3.0
        else:
            place += 2.0
    for px in spot:
        box("li", px - 0.2, py - 0.0855, px + 0.2, py + 0.0855)
        square("mcon", px, py, 0.17)
        row.pin(net, px, py - 0.145)
    return y1 + tap


# Routing: every terminal rises on a met1 strap to the met2 track of its net in the channel
# above its row, and nets that reach more than one channel are joined by met3 spines.

def reserve(row, base):
    """Places one track per net above base; the differential nets get a wider pitch."""
    row.nets = ordered([net for net, _, _ in row.pins] + [net for net, _ in row.taps])
    row.track_y = {}
    y = base + 0.3
    for k, net in enumerate(row.nets):
        row.track_y[net] = snap(y)
        following = row.nets[k + 1] if k + 1 < len(row.nets) else None
        wide = net in SYMMETRIC or following in SYMMETRIC
        y += SYMMETRIC_PITCH if wide else TRACK_PITCH
    return y


def channel(row, spines):
    """Tracks of a row's nets, with straps and via1 down to each pin.

    A strap of a differential net runs on to the highest differential track, so every
    differential track is crossed by the same straps as its partner.
    """
    nested = [row.track_y[n] for n in row.nets if n in SYMMETRIC]
    for net, x, y in row.pins:
        ty = row.track_y[net]
        reach = max(nested) if net in SYMMETRIC else ty
        box("met1", x - STRAP_WIDTH / 2, y, x + STRAP_WIDTH / 2, reach + 0.16)
        square("via1", x, ty, 0.15)
    extent = {}
    for net in row.nets:
        if net == SHIELD:
            continue
        xs = [x for n, x, _ in row.pins if n == net] + [x for n, x in row.taps if n == net]
        left, right = min(xs) - 0.2, max(xs) + 0.2
        if net in spines:
            left = min(left, spines[net]["x"] - spines[net]["width"] / 2 - 0.02)
            right = max(right, spines[net]["x"] + spines[net]["width"] / 2 + 0.02)
            spines[net]["ys"].append(row.track_y[net])
        if net in SYMMETRIC and SHIELD in spines:
            left = min(left, spines[SHIELD]["x"] + spines[SHIELD]["width"] / 2)
        if net == "avss" and SHIELD in spines:
            left = min(left, spines[SHIELD]["x"] - spines[SHIELD]["width"] / 2 - 0.02)
            spines[SHIELD]["ys"].append(row.track_y[net])
        extent[net] = (left, right)
    for net in row.nets:
        if net == SHIELD:
            continue
        left, right = extent[net]
        if PARTNER.get(net) in extent:
            left = min(left, extent[PARTNER[net]][0])
            right = max(right, extent[PARTNER[net]][1])
        extent[net] = (left, right)
        ty = row.track_y[net]
        box("met2", left, ty - TRACK_WIDTH / 2, right, ty + TRACK_WIDTH / 2)
    if SHIELD in row.nets:
        shield(row, spines, extent)


def shield(row, spines, extent):
    """avss track above the nested block, over its full length, tied to avss at both ends.

    The left end lands on both avss spines, the right end drops on a met1 strap to the avss track
    beside the last strap of the row.
    """
    nested = [n for n in row.nets if n in SYMMETRIC]
    left = min(extent[n][0] for n in nested)
    outer = spines[SHIELD]
    left = min(left, outer["x"] - outer["width"] / 2 - 0.02)
    outer["ys"].append(row.track_y[SHIELD])
    taken = [x for _, x, _ in row.pins]
    tie = max(extent[n][1] for n in nested) + 0.3
    while any(abs(tie - x) < 0.5 for x in taken):
        tie += 0.05
    right = tie + 0.2
    ty, avss_y = row.track_y[SHIELD], row.track_y["avss"]
    box("met2", left, ty - TRACK_WIDTH / 2, right, ty + TRACK_WIDTH / 2)
    a_left, a_right = extent["avss"]
    box("met2", min(a_left, left), avss_y - TRACK_WIDTH / 2, max(a_right, right),
        avss_y + TRACK_WIDTH / 2)
    box("met1", tie - STRAP_WIDTH / 2, avss_y - 0.16, tie + STRAP_WIDTH / 2, ty + 0.16)
    square("via1", tie, avss_y, 0.15)
    square("via1", tie, ty, 0.15)
    spine = spines["avss"]
    if left < spine["x"] - spine["width"] / 2:
        spine["ys"].append(ty)


def capacitor_pair(row, centre, gap, size, nets, ring_top):
    """Mirrored MIM pair over the row's channel, each half beside the centre line.

    Returns the right capacitor's x and the top of the channel with the capacitors over it.
    """
    left_x = centre - gap - size
    right_x = centre + gap
    mim_taps(row, left_x, size, nets[0])
    mim_taps(row, right_x, size, nets[1], mirror=True)
    top = max(reserve(row, ring_top + 0.6), row.track_y["avss"] + 0.8 + size + 0.5)
    mim(left_x, row.track_y["avss"] + 0.8, size, nets[0], row)
    mim(right_x, row.track_y["avss"] + 0.8, size, nets[1], row, mirror=True)
    return right_x, top


# ---------------------------------------------------------------- rows

X0 = 16.0   # left edge of the device rows; spines sit to its left
GAP = 0.65  # between strips, keeps implants 0.4 apart

RING_GAP = 0.8   # between the outer edges of two p-tap rings
WELL_GAP = 1.8   # between the outer edges of two n-well rings, for nwell.2a with the 0.18 um enclosure

# NMOS: latch pull-downs and resets mirrored at the centre in their own ring, then the clock and
# output logic in a second ring, so that the logic's substrate noise reaches the latch through
# both rings
row_a = Row()
y = 1.0
x = X0 + 0.9
x = strip(row_a, x, y, "n", 0.5, 0.15, ["xn", "avss"], ["rst"]) + GAP
x = strip(row_a, x, y, "n", 0.5, 0.15, ["ln", "avss"], ["rst"]) + GAP
x = strip(row_a, x, y, "n", 1.0, 0.15, ["ln", "avss"], ["lp"]) + GAP
x = strip(row_a, x, y, "n", 1.0, 0.15, ["avss", "lp"], ["ln"], mirror=True) + GAP
x = strip(row_a, x, y, "n", 0.5, 0.15, ["avss", "lp"], ["rst"], mirror=True) + GAP
x = strip(row_a, x, y, "n", 0.5, 0.15, ["avss", "xp"], ["rst"], mirror=True)
latch_a = (X0, x + 0.9)
ring(row_a, latch_a[0], y - 1.0, latch_a[1], y + 2.5, "p", "avss")
logic_a = latch_a[1] + 0.29 * 2 + RING_GAP
x = logic_a + 0.9
x = strip(row_a, x, y, "n", 0.42, 0.15, ["setb", "avss"], ["lp"]) + GAP
x = strip(row_a, x, y, "n", 0.42, 0.15, ["resetb", "avss"], ["ln"]) + GAP
x = strip(row_a, x, y, "n", 0.84, 0.15, ["out", None, "avss"], ["setb", "outb"]) + GAP
x = strip(row_a, x, y, "n", 0.84, 0.15, ["outb", None, "avss"], ["resetb", "out"]) + GAP
x = strip(row_a, x, y, "n", 0.42, 0.15, ["clkb", "avss"], ["clk"]) + GAP
x = strip(row_a, x, y, "n", 0.84, 0.15, ["rst0", None, "avss"], ["cmp_en", "clkb"]) + GAP
x = strip(row_a, x, y, "n", 0.5, 0.15, ["rst1", "avss"], ["rst0"]) + GAP
x = strip(row_a, x, y, "n", 1.5, 0.15, ["rst", "avss"], ["rst1"])
top = ring(row_a, logic_a, y - 1.0, x + 1.0, y + 2.5, "p", "avss")
top = reserve(row_a, top + 0.4)

# PMOS in three avdd wells, each in its own ring: the latch, the logic, the preamp tails.
# The latch input pair is ABBA BAAB about the tail, two fingers to a strip with a gate pad at
# each end, between shorted dummies. The tail has a gate pad at both ends and the latch
# capacitors sit over the channel above, each over its own side of the latch.
row_b = Row()
y = top + 1.5
x = X0 + 1.2
x = strip(row_b, x, y, "p", 2.0, 0.15, ["ln", "xn"], ["lp"]) + GAP
x = strip(row_b, x, y, "p", 2.0, 0.15, ["avdd", "avdd"], ["avdd"]) + GAP
latch_left = x
x = strip(row_b, x, y, "p", 2.0, 0.15, ["xn", "tail", "xp"], ["a2p", "a2n"]) + GAP
x = strip(row_b, x, y, "p", 2.0, 0.15, ["xp", "tail", "xn"], ["a2n", "a2p"]) + GAP
x = strip(row_b, x, y, "p", 2.0, 0.15, ["avdd", "tail", "avdd", "tail", "avdd"], ["rst"] * 4,
          both=True) + GAP
x = strip(row_b, x, y, "p", 2.0, 0.15, ["xp", "tail", "xn"], ["a2n", "a2p"]) + GAP
x = strip(row_b, x, y, "p", 2.0, 0.15, ["xn", "tail", "xp"], ["a2p", "a2n"])
latch_right = x
x = strip(row_b, x + GAP, y, "p", 2.0, 0.15, ["avdd", "avdd"], ["avdd"], mirror=True) + GAP
x = strip(row_b, x, y, "p", 2.0, 0.15, ["xp", "lp"], ["ln"], mirror=True)
latch_b = (X0 + 0.3, x + 0.9)
ring(row_b, latch_b[0], y - 1.2, latch_b[1], y + 3.8, "n", "avdd", well=True)
logic_b = latch_b[1] + 0.29 * 2 + WELL_GAP
x = logic_b + 1.2
x = strip(row_b, x, y, "p", 0.84, 0.15, ["setb", "avdd"], ["lp"]) + GAP
x = strip(row_b, x, y, "p", 0.84, 0.15, ["resetb", "avdd"], ["ln"]) + GAP
x = strip(row_b, x, y, "p", 0.84, 0.15, ["avdd", "out", "avdd"], ["setb", "outb"]) + GAP
x = strip(row_b, x, y, "p", 0.84, 0.15, ["avdd", "outb", "avdd"], ["resetb", "out"]) + GAP
x = strip(row_b, x, y, "p", 0.84, 0.15, ["clkb", "avdd"], ["clk"]) + GAP
x = strip(row_b, x, y, "p", 0.84, 0.15, ["avdd", "rst0", "avdd"], ["cmp_en", "clkb"]) + GAP
x = strip(row_b, x, y, "p", 1.0, 0.15, ["rst1", "avdd"], ["rst0"]) + GAP
x = strip(row_b, x, y, "p", 3.0, 0.15, ["rst", "avdd"], ["rst1"])
ring(row_b, logic_b, y - 1.2, x + 1.2, y + 3.8, "n", "avdd", well=True)
tails_b = x + 1.2 + 0.29 * 2 + WELL_GAP
x = tails_b + 1.2
x = strip(row_b, x, y, "p", 2.0, 0.5, ["avdd", "s1"] * 5, ["vbp"] * 9) + GAP + 0.4
x = strip(row_b, x, y, "p", 2.0, 0.5, ["avdd", "s2"] * 5, ["vbp"] * 9)
top = ring(row_b, tails_b, y - 1.2, x + 1.2, y + 3.8, "n", "avdd", well=True)
latch_centre = (latch_left + latch_right) / 2
cxp_x, top = capacitor_pair(row_b, latch_centre, 0.9, 3.2, ("xn", "xp"), top)

# lvt input pair (AABBBBAA between shorted dummies) and the second pair, each in its own well
# tied to its common source, with the second-stage capacitors over the channel above
row_c = Row()
y = top + 1.7
x = X0 + 1.8
pair_1 = ["s1", "s1", "a1n", "s1", "a1p", "s1", "a1p", "s1", "a1n", "s1", "s1"]
gates_1 = ["s1", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "s1"]
x_end = strip(row_c, x, y, "p", 3.25, 0.5, pair_1, gates_1, lvt=True)
ring(row_c, x - 0.7, y - 1.0, x_end + 0.8, y + 3.25 + 2.0, "n", "s1", well=True)
x = x_end + 4.0
pair_2 = ["s2", "s2", "a2n", "s2", "a2p", "s2", "a2p", "s2", "a2n", "s2", "s2"]
gates_2 = ["s2", "a1p", "a1p", "a1n", "a1n", "a1n", "a1n", "a1p", "a1p", "s2"]
x_end = strip(row_c, x, y, "p", 5.0, 0.5, pair_2, gates_2)
top = ring(row_c, x - 0.7, y - 1.0, x_end + 0.8, y + 5.0 + 2.0, "n", "s2", well=True)
_, top = capacitor_pair(row_c, (x + x_end) / 2, 0.8, 4.5, ("a2n", "a2p"), top)

# Load resistors, matched pairs mirrored in the stack (R1A, R2B, R2A, R1B from the bottom), heads
# aligned. Each left head reaches out on a met1 tab to its own riser left of the stack, the
# lowest resistor's riser outermost, so no riser crosses another resistor.
row_d = Row()
y = top + 1.6
body = 31.5
x_start = X0 + 3.5
stack = ("a1n", "a2p", "a2n", "a1p")
for k, net in enumerate(stack):
    head_y = y + 1.5 * k
    res_x1 = resistor(x_start, head_y, body)
    riser = x_start - 0.45 * (len(stack) - k)
    box("met1", riser - STRAP_WIDTH / 2, head_y + 0.03, x_start + 0.3, head_y + 0.66)
    row_d.pin(net, riser, head_y + 0.03)
res_y1 = y + 1.5 * 3 + 0.69
box("rpm", x_start - 0.2, y - 0.2, res_x1 + 0.2, res_y1 + 0.2)
box("npc", x_start - 0.095, y - 0.095, res_x1 + 0.095, res_y1 + 0.095)
ring_d = (x_start - 2.5, y - 1.0, res_x1 + 1.3, res_y1 + 1.0)
box("psdm", ring_d[0] - 0.415, ring_d[1] - 0.415, ring_d[2] + 0.415, ring_d[3] + 0.415)
top = ring(row_d, *ring_d, "p", "avss")
top = reserve(row_d, top + 0.6)

# The four avss heads carry 80 uA together. Each drops through via1 and via2 into a wide met3
# strap centred on the stack, so the return of R1A mirrors that of R1B and R2B that of R2A.
head_x0, head_x1 = res_x1 - 1.96, res_x1 - 0.2
for k in range(len(stack)):
    head_y = y + 1.5 * k
    for j in range(5):
        square("via1", head_x0 + 0.22 + 0.32 * j, head_y + 0.345, 0.15)
    box("met2", head_x0, head_y + 0.03, head_x1, head_y + 0.66)
    for j in range(4):
        square("via2", head_x0 + 0.33 + 0.4 * j, head_y + 0.345, 0.2)
avss_return = (y - 0.1, res_y1 + 0.1, head_x1 + 0.1)

# ---------------------------------------------------------------- channels, spines and ports

rows = (row_a, row_b, row_c, row_d)
shared = [net for net in ordered(n for row in rows for n in row.nets)
          if net != SHIELD and sum(net in row.nets for row in rows) > 1]

# The clock and output logic nets reach only rows A and B, so their spines stand over the logic,
# right of the latch capacitors, rather than in the column on the left. The clock buffer then
# drives short tracks, which took 0.75 ns off the decision time at tt.
LOCAL = ["out", "setb", "resetb", "outb", "rst", "clk", "clkb", "cmp_en", "rst0", "rst1"]
# The nested spines get an avss spine of the same width on each side, as the tracks do.
column = [net for net in shared if net not in LOCAL]
last = max(k for k, net in enumerate(column) if net in SYMMETRIC)
column.insert(last + 1, SHIELD)
spines = {}
edge = X0 - 0.5
for net in column:
    width = AVSS_SPINE_WIDTH if net in ("avss", SHIELD) else SPINE_WIDTH
    wide = width > SPINE_WIDTH or net in SYMMETRIC and column[column.index(net) + 1] == SHIELD
    spines[net] = {"x": snap(edge - width / 2), "width": width, "ys": []}
    edge -= width + (0.45 if wide else SPINE_PITCH - SPINE_WIDTH)


def centre(nets):
    xs = [x for row in (row_a, row_b) for n, x, _ in row.pins if n in nets]
    return sum(xs) / len(xs)


groups = [["out", "setb", "resetb", "outb"]] + [[net] for net in LOCAL[4:]]
groups.sort(key=centre)
spine_x = cxp_x + 3.2 + 1.7 + 1.6
for group in groups:
    spine_x = max(spine_x, centre(group) - SPINE_PITCH * (len(group) - 1) / 2)
    for net in group:
        spines[net] = {"x": snap(spine_x), "width": SPINE_WIDTH, "ys": []}
        spine_x += SPINE_PITCH

for row in rows:
    channel(row, spines)

for net, spine in spines.items():
    if len(spine["ys"]) == 0:
        continue
    sx, half = spine["x"], spine["width"] / 2
    y0, y1 = min(spine["ys"]), max(spine["ys"])
    box("met3", sx - half, y0 - 0.25, sx + half, y1 + 0.25)
    for ty in spine["ys"]:
        square("via2", sx, ty, 0.2)

box("met3", spines["avss"]["x"], avss_return[0], avss_return[2], avss_return[1])

ports = ["inp", "inn", "clk", "cmp_en", "vbp", "out", "outb", "avdd", "avss"]
for net in ports:
    if net in spines:
        layer, datatype = LABEL["met3"]
        position = (spines[net]["x"], spines[net]["ys"][0])
    else:
        row = next(row for row in rows if net in row.track_y)
        layer, datatype = LABEL["met2"]
        position = (min(x for n, x, _ in row.pins if n == net), row.track_y[net])
    cell.add(gdstk.Label(net, position, layer=layer, texttype=datatype))

library = gdstk.Library("tresar", unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(sys.argv[1])
