"""Tresar bootstrapped sampling switch, drawn with gdstk into the GDS named by argv[1]."""

import sys

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20),
    "hvntm": (125, 20), "rpm": (86, 20), "boundary": (235, 4), "met3_label": (70, 5),
}

GRID = 0.005
STUB = 0.32            # met2 stub and met1 pad width, 0.085 around via1 on both
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.4
WIDE_TRACK = 1.0       # in, out and the supplies carry the switch and DAC current
WIDE_NETS = ("opposite", "out", "in", "avss", "avdd")

cell = gdstk.Cell("bootstrap_switch")
pins = []              # (x, y, net, side), side "below" or "above" the track channel, or "beside" it


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1):
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer_number, datatype=datatype))


def square(layer, x, y, size):
    # centre on the grid first, so that rounding both edges never narrows a cut
    x, y = snap(x), snap(y)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column(layer, x, y0, y1, size, space):
    """A column of square cuts along y, centred in [y0, y1]."""
    count = max(1, int((y1 - y0 - size) // (size + space)) + 1)
    span = count * size + (count - 1) * space
    start = (y0 + y1) / 2 - span / 2 + size / 2
    for index in range(count):
        square(layer, x, start + index * (size + space), size)


def row(layer, y, x0, x1, size, space):
    count = max(1, int((x1 - x0 - size) // (size + space)) + 1)
    span = count * size + (count - 1) * space
    start = (x0 + x1) / 2 - span / 2 + size / 2
    for index in range(count):
        square(layer, start + index * (size + space), y, size)


# devices

def mosfet(x, kind, w, l, strips, gate):
    """Fingers side by side from x with the diffusion from y=0 to y=w; returns the right edge of the diffusion.

    Every strip and every gate gets its own met2 stub, so the columns must stay 0.46 um apart.
    """
    thick = kind == "thick"
    gap = 0.35 if thick else 0.32
    pitch = 2 * (0.085 + gap) + l
    end = 0.29 if thick else 0.16
    diff_x0 = x - 0.085 - end
    diff_x1 = x + (len(strips) - 1) * pitch + 0.085 + end
    rect("diff", diff_x0, 0, diff_x1, w)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(implant, diff_x0 - 0.125, -0.125, diff_x1 + 0.125, w + 0.125)
    if thick:
        rect("hvntm", diff_x0 - 0.185, -0.185, diff_x1 + 0.185, w + 0.185)

    for index, net in enumerate(strips):
        strip_x = x + index * pitch
        column("licon", strip_x, 0.06, w - 0.06, 0.17, 0.17)
        rect("li", strip_x - 0.165, 0, strip_x + 0.165, w)
        column("mcon", strip_x, 0.06, w - 0.06, 0.17, 0.19)
        rect("met1", strip_x - STUB / 2, -0.03, strip_x + STUB / 2, w + 0.03)
        column("via1", strip_x, 0.02, w - 0.02, 0.15, 0.17)
        pins.append((strip_x, 0.0, net, "below"))

    head = w + (0.44 if thick else 0.35)
    for index in range(len(strips) - 1):
        gate_x = x + index * pitch + 0.085 + gap + l / 2
        pad = max(l, 0.33) / 2
        rect("poly", gate_x - l / 2, -0.13, gate_x + l / 2, head)
        rect("poly", gate_x - pad, head, gate_x + pad, head + 0.37)
        square("licon", gate_x, head + 0.185, 0.17)
        rect("npc", gate_x - 0.185, head - 0.01, gate_x + 0.185, head + 0.38)
        rect("li", gate_x - 0.165, head + 0.02, gate_x + 0.165, head + 0.45)
        square("mcon", gate_x, head + 0.185, 0.17)
        rect("met1", gate_x - STUB / 2, head, gate_x + STUB / 2, head + 0.37)
        square("via1", gate_x, head + 0.185, 0.15)
        pins.append((gate_x, head, gate, "below"))
    return diff_x1


def guard_ring(x0, y0, x1, y1, kind, net, stub_x):
    """Tap ring of width 0.41 with licon, li, and one via stack up to its net at stub_x on the top side."""
    tap_width = 0.41
    implant = "nsdm" if kind == "n" else "psdm"
    for side in ((x0, y0, x1, y0 + tap_width), (x0, y1 - tap_width, x1, y1),
                 (x0, y0, x0 + tap_width, y1), (x1 - tap_width, y0, x1, y1)):
        rect("tap", *side)
        rect("li", side[0] + 0.04, side[1] + 0.04, side[2] - 0.04, side[3] - 0.04)
    rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + tap_width + 0.125)
    rect(implant, x0 - 0.125, y1 - tap_width - 0.125, x1 + 0.125, y1 + 0.125)
    rect(implant, x0 - 0.125, y0 - 0.125, x0 + tap_width + 0.125, y1 + 0.125)
    rect(implant, x1 - tap_width - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    middle = tap_width / 2
    row("licon", y0 + middle, x0 + 0.5, x1 - 0.5, 0.17, 0.33)
    row("licon", y1 - middle, x0 + 0.5, x1 - 0.5, 0.17, 0.33)
    column("licon", x0 + middle, y0 + 0.5, y1 - 0.5, 0.17, 0.33)
    column("licon", x1 - middle, y0 + 0.5, y1 - 0.5, 0.17, 0.33)
    square("mcon", stub_x, y1 - middle, 0.17)
    rect("met1", stub_x - STUB / 2, y1 - middle - 0.2, stub_x + STUB / 2, y1 - middle + 0.2)
    square("via1", stub_x, y1 - middle, 0.15)
    pins.append((stub_x, y1 - middle, net, "below"))


def group(x, devices, kind, ring_net, margin=0.9):
    """Devices in a row from x inside one guard ring; returns the right edge of the ring."""
    ring_x0 = x
    cursor = x + 0.41 + margin + 0.3
    tallest = 0
    for device_kind, w, l, strips, gate in devices:
        right = mosfet(cursor, device_kind, w, l, strips, gate)
        tallest = max(tallest, w + 0.9)
        cursor = right + 1.1
    ring_x1 = cursor - 1.1 + margin + 0.41 + 0.3
    ring_y0 = -margin - 0.41
    ring_y1 = tallest + margin + 0.41
    guard_ring(ring_x0, ring_y0, ring_x1, ring_y1, "n" if kind == "p" else "p", ring_net, ring_x1 - 0.6)
    if kind == "p":
        rect("nwell", ring_x0 - 0.305, ring_y0 - 0.305, ring_x1 + 0.305, ring_y1 + 0.305)
    if kind == "thick":
        rect("hvi", ring_x0 - 0.185, ring_y0 - 0.185, ring_x1 + 0.185, ring_y1 + 0.185)
    return ring_x1, ring_y1


def resistor(x, y, length, net_left, net_right):
    """res_high_po_0p35 lying along x, body from x to x + length, with contact heads of 2.08 um."""
    head = 2.08
    rect("poly", x - head, y - 0.175, x + length + head, y + 0.175)
    rect("polyres", x, y - 0.175, x + length, y + 0.175)
    rect("rpm", x - head - 0.2, y - 0.635, x + length + head + 0.2, y + 0.635)
    rect("psdm", x - head - 0.11, y - 0.285, x + length + head + 0.11, y + 0.285)
    rect("npc", x - head - 0.095, y - 0.27, x + length + head + 0.095, y + 0.27)
    for start, sign, net in ((x, -1, net_left), (x + length, 1, net_right)):
        near, far = start, start + sign * 2.0
        rect("licon", near, y - 0.095, far, y + 0.095)
        rect("li", start + sign * -0.08, y - 0.125, start + sign * 2.08, y + 0.125)
        row("mcon", y, min(near, far) + 0.05, max(near, far) - 0.05, 0.17, 0.19)
        rect("met1", start + sign * -0.055, y - 0.145, start + sign * 2.05, y + 0.145)
        middle = free_column(start + sign * 1.0, 0.8, y, net)
        square("via1", middle, y, 0.15)
        pins.append((middle, y, net, "above"))


def free_column(x, reach, y, net):
    """The x nearest to the wanted one, within reach, whose stub down to the net's track meets no other."""
    track = track_y[net][0]
    for step in range(int(reach / 0.05) + 1):
        for candidate in (x + step * 0.05, x - step * 0.05):
            clear = True
            for pin_x, pin_y, other, side in pins:
                other_low, other_high = sorted((pin_y, track_y[other][0]))
                if abs(pin_x - candidate) < STUB + 0.14 and track < other_high + 0.3 and other_low < y + 0.3:
                    clear = False
                    break
            if clear:
                return snap(candidate)
    raise SystemExit(f"no free column for {net} near x={x:.3f}")


def mim(x, y, size, net_top, net_bottom):
    """cap_mim_m3_1 of size x size from (x, y); the bottom plate runs out on met3 to the right for its via2."""
    rect("capm", x, y, x + size, y + size)
    rect("met3", x - 0.2, y - 0.2, x + size + 1.6, y + size + 0.2)
    rect("met4", x + 0.195, y + 0.195, x + size - 0.195, y + size - 0.195)
    for cut_y in [y + 0.4 + 0.4 * i for i in range(int((size - 0.8) / 0.4) + 1)]:
        if cut_y + 0.2 <= y + size - 0.4 + 1e-6:
            row("via3", cut_y + 0.1, x + 0.4, x + size - 0.4, 0.2, 0.2)
    bottom_x = free_column(x + size + 1.0, 0.5, y, net_bottom)
    column("via2", bottom_x, y + 0.3, y + 1.5, 0.2, 0.2)
    rect("met2", bottom_x - STUB / 2, y + 0.2, bottom_x + STUB / 2, y + 1.6)
    pins.append((bottom_x, y + 0.2, net_bottom, "above"))

    pad_y = y - 1.9
    top_x = free_column(x + size / 2, 3.0, pad_y, net_top)
    rect("met4", top_x - 0.4, pad_y - 0.3, top_x + 0.4, y + 0.6)
    rect("met3", top_x - 0.4, pad_y - 0.3, top_x + 0.4, pad_y + 0.3)
    square("via3", top_x, pad_y + 0.05, 0.2)
    square("via2", top_x, pad_y - 0.1, 0.2)
    pins.append((top_x, pad_y - 0.1, net_top, "above"))


def boost_capacitor(x, size, y_bottom_track, y_top_track):
    """The boost MIM beside the devices: its bottom plate runs out on met3 into the vbot track, and the
    top plate comes down on met4 to a via3 at the end of the vtop track."""
    rect("capm", x, 0, x + size, size)
    rect("met3", x - 0.2, -0.2, x + size + 0.2, size + 0.2)
    rect("met4", x + 0.195, 0.195, x + size - 0.195, size - 0.195)
    for cut_y in [0.4 + 0.4 * i for i in range(int((size - 0.8) / 0.4) + 1)]:
        if cut_y + 0.2 <= size - 0.4 + 1e-6:
            row("via3", cut_y + 0.1, x + 0.4, x + size - 0.4, 0.2, 0.2)
    rect("met3", x - 2.4, y_bottom_track - TRACK_WIDTH / 2, x, y_bottom_track + TRACK_WIDTH / 2)
    rect("met3", x - 2.4, y_top_track - TRACK_WIDTH / 2, x - 1.5, y_top_track + TRACK_WIDTH / 2)
    square("via3", x - 1.85, y_top_track, 0.2)
    rect("met4", x - 2.2, y_top_track - 0.3, x + 1.0, y_top_track + 0.3)


# placement: devices along the bottom with the boost capacitor at their right, tracks above the
# devices, the delay resistor and capacitor above the tracks

x = 0.0
x, height_pa = group(x, [
    ("p", 2.0, 0.15, ["sampleb", "avdd"], "sample"),
    ("p", 0.84, 0.15, ["sampledrive", "avdd"], "sampleb"),
    ("p", 0.84, 0.15, ["release", "avdd"], "sample"),
    ("p", 0.84, 0.15, ["release", "avdd"], "sampled1"),
    ("p", 0.42, 0.15, ["vx", "avdd"], "sampleb"),
], "p", "avdd")

x, height_logic = group(x + 1.6, [
    ("n", 1.0, 0.15, ["sampleb", "avss"], "sample"),
    ("n", 0.42, 0.15, ["sampledrive", "avss"], "sampleb"),
    ("n", 0.84, 0.15, ["release", "nrelease"], "sampled1"),
    ("n", 0.84, 0.15, ["nrelease", "avss"], "sample"),
    ("n", 2.0, 0.15, ["avss", "vx", "avss"], "sampleb"),
    ("n", 2.0, 2.0, ["avss", "avss"], "vx"),
], "n", "avss")

x, height_n = group(x + 1.0, [
    ("n", 3.0, 0.15, ["avss", "vbot", "avss", "vbot"], "release"),
    ("n", 0.42, 0.5, ["n1", "vbot"], "sample"),
    ("n", 0.42, 0.15, ["n1", "vbot"], "vgate"),
    ("n", 0.84, 1.0, ["vbot", "in"], "vgate"),
    ("n", 4.0, 0.15, ["in", "out", "in", "out", "in"], "vgate"),
    ("n", 4.0, 0.15, ["opposite", "out", "opposite", "out", "opposite"], "avss"),
], "n", "avss")

x, height_t = group(x + 1.2, [
    ("thick", 4.0, 0.5, ["vx", "vgate", "vx"], "avdd"),
], "thick", "avss")

# The boost devices' well rides on vtop, up to 3.13 V at ff_hot, so it is spaced as a high-voltage well
# (nwell.8, 2.0 um) from the cascode's hvi edge. DRC cannot see this because it depends on the voltage.
HV_WELL_SPACE = 2.1
x, height_pt = group(x + HV_WELL_SPACE + 0.185 + 0.305, [
    ("p", 3.0, 0.15, ["avdd", "vtop"], "vgate"),
    ("p", 2.0, 0.15, ["vtop", "vgate", "vtop"], "n1"),
    ("p", 0.42, 0.15, ["n1", "vtop"], "vgate"),
], "p", "vtop")

device_top = max(height_pa, height_logic, height_n, height_t, height_pt) + 0.6
nets = ["out", "in", "vgate", "n1", "vbot", "vtop", "vx", "release", "nrelease", "sampleb", "sample",
        "sampledrive", "sampled1", "avdd", "avss"]
track_y = {}
cursor = device_top + 0.8
for net in nets:
    half = (WIDE_TRACK if net in WIDE_NETS else TRACK_WIDTH) / 2
    cursor += half
    track_y[net] = (cursor, half)
    cursor += half + TRACK_PITCH - TRACK_WIDTH
# The opposite input shares the in track's row over the dummy, so the dummy's two inner stubs cross out
# as the switch's two inner in stubs do, and both couplings onto out run alike.
track_y["opposite"] = track_y["in"]
channel_top = cursor

BOOST = 18.0
boost_x = x + 4.0
boost_capacitor(boost_x, BOOST, track_y["vbot"][0], track_y["vtop"][0])
pins.append((boost_x - 2.4, track_y["vbot"][0], "vbot", "beside"))
pins.append((boost_x - 2.4, track_y["vtop"][0], "vtop", "beside"))
width = boost_x + BOOST + 0.2

resistor_y = channel_top + 2.0
resistor(3.0, resistor_y, 40.0, "sampledrive", "sampled1")
mim(46.0, resistor_y + 2.6, 3.0, "sampled1", "avss")


# tracks: each pin gets a met2 stub to its net's met3 track

def stub(x, y_from, y_to):
    rect("met2", x - STUB / 2, min(y_from, y_to) - 0.185, x + STUB / 2, max(y_from, y_to) + 0.185)


spans = {}
occupied = []
for pin_x, pin_y, net, side in pins:
    y, half = track_y[net]
    left, right = spans.get(net, (pin_x, pin_x))
    spans[net] = (min(left, pin_x), max(right, pin_x))
    if side == "beside":
        continue
    low, high = sorted((pin_y, y))
    for other_x, other_low, other_high in occupied:
        if abs(other_x - pin_x) < STUB + 0.14 and low < other_high + 0.3 and other_low < high + 0.3:
            raise SystemExit(f"stub of {net} at x={pin_x:.3f} runs into another stub")
    occupied.append((pin_x, low, high))
    stub(pin_x, pin_y, y)
    square("via2", pin_x, y, 0.2)

for net, (left, right) in spans.items():
    y, half = track_y[net]
    rect("met3", left - 0.3, y - half, right + 0.3, y + half)

for net in ("in", "out", "opposite", "sample", "avdd", "avss"):
    y, half = track_y[net]
    left, right = spans[net]
    cell.add(gdstk.Label(net, ((left + right) / 2, y), layer=LAYERS["met3_label"][0],
                         texttype=LAYERS["met3_label"][1]))

x0, y0 = -1.0, -2.5
x1 = max(width, 44.0 + 2.08 + 0.2, 46.0 + 3.0 + 1.6) + 1.0
y1 = max(BOOST + 0.2, resistor_y + 2.6 + 3.2) + 1.0
rect("boundary", x0, y0, x1, y1)

library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(sys.argv[1])
print(f"bootstrap_switch {x1 - x0:.2f} x {y1 - y0:.2f} um")
