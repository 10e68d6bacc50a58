# Layout of lakhv_pump, drawn with klayout.db on the SKY130 layers

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "lakhv_pump.gds")

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "lvtn": (125, 44),
    "npc": (95, 20), "capm": (89, 44), "cap2m": (97, 44),
    "met1.label": (68, 5), "met2.label": (69, 5), "met4.label": (71, 5), "met5.label": (72, 5),
    "met1.pin": (68, 16), "met2.pin": (69, 16),
}

PORTS = ["PHI1", "PHI2", "ENB", "VOUT", "VDD", "VSS"]

# Every size below is in um.

# Flying capacitors, left to right: name, top node, middle node, phase, side of the capm square
CAPACITORS = [
    ("C1", "n1", None, "PHI1", 60),
    ("C2", "n2", "m2", "PHI2", 94),
    ("C3", "n3", "m3", "PHI1", 94),
    ("C4", "n4", "m4", "PHI2", 94),
    ("C5", "n5", "m5", "PHI1", 94),
]
CAP_GAP = 4
CAP_X0 = 0

# Devices: name, kind, w, l, left, gate, right, group, gate x.
# Strip devices stand above the node tracks and have their gate x from the left edge of their
# own stage's capacitor. Side devices stand beside the capacitor row, the header left of C1
# and the output transfer right of C5, with their gate x from that capacitor's outer edge.
# The left and right nets are the source and drain in either order.
# Each stage's series native (none on stage 4) and the stack that empties its node stand in a
# ring of their own, right of the stage's inverter PMOS.
DEVICES = [
    # header
    ("XMH", "p", 30, 0.5, "VDD", "ENB", "n0", "header", -6.0),

    # stage 1
    ("XN1", "n", 1.5, 0.5, "a1", "n1", "g1", "ring1", 3.0),
    ("XS1", "n", 2, 0.5, "n0", "g1", "n1", "ring1", 7.0),
    ("XP1", "p", 3, 0.5, "n2", "n1", "g1", "well1", 14.0),
    ("XA1", "nvt", 4, 0.9, "n0", "n2", "a1", "ringa1", 20.0),
    ("XE1C", "n", 0.42, 1, "n1", "VDD", "e1", "ringa1", 23.5),
    ("XE1S", "n", 0.42, 1, "e1", "ENB", "VSS", "ringa1", 26.5),

    # stage 2
    ("XN2", "n", 1.5, 0.5, "a2", "n2", "g2", "ring2", 3.0),
    ("XS2", "nvt", 2, 0.9, "n1", "g2", "n2", "ring2", 7.0),
    ("XP2", "p", 3, 0.5, "n3", "n2", "g2", "well2", 14.0),
    ("XA2", "nvt", 4, 0.9, "n1", "n3", "a2", "ringa2", 20.0),
    ("XE2C", "n", 0.42, 1, "n2", "VDD", "e2", "ringa2", 23.5),
    ("XE2S", "n", 0.42, 1, "e2", "ENB", "VSS", "ringa2", 26.5),

    # stage 3
    ("XN3", "n", 1.5, 0.5, "a3", "n3", "g3", "ring3", 3.0),
    ("XS3", "nvt", 2, 0.9, "n2", "g3", "n3", "ring3", 7.0),
    ("XP3", "p", 3, 0.5, "n4", "n3", "g3", "well3", 14.0),
    ("XA3", "nvt", 4, 0.9, "n2", "n4", "a3", "ringa3", 20.0),
    ("XE3C", "n", 0.42, 1, "n3", "VDD", "e3", "ringa3", 23.5),
    ("XE3S", "n", 0.42, 1, "e3", "ENB", "VSS", "ringa3", 26.5),

    # stage 4
    ("XN4", "n", 1.5, 0.5, "n3", "n4", "g4", "ring4", 3.0),
    ("XS4", "nvt", 2, 0.9, "n3", "g4", "n4", "ring4", 7.0),
    ("XP4", "p", 3, 0.5, "n5", "n4", "g4", "well4", 14.0),
    ("XE4C", "n", 0.42, 1, "n4", "VDD", "e4", "ringa4", 23.5),
    ("XE4S", "n", 0.42, 1, "e4", "ENB", "VSS", "ringa4", 26.5),

    # stage 5, a PMOS switch in a well switched to the higher of n4 and n5
    ("XN5", "n", 1.5, 0.5, "a5", "n4", "g5", "ring5", 3.0),
    ("XP5", "p", 3, 0.5, "n5", "n4", "g5", "well5", 9.3),
    ("XS5", "p", 8, 0.5, "n4", "g5", "n5", "well5s", 16.6),
    ("XW5A", "p", 4, 0.5, "n4", "n5", "w5", "well5s", 19.45),
    ("XW5B", "p", 4, 0.5, "n5", "n4", "w5", "well5s", 22.3),

    # output inverter, beside stage 5
    ("XNO", "n", 1.5, 0.5, "ao", "n5", "go", "ringo", 28.0),
    ("XPO", "p", 3, 0.5, "VOUT", "n5", "go", "wello", 34.8),

    # stage 5's series native stands left of C5, so that n3 ends before VOUT begins on their track
    ("XA5", "nvt", 4, 0.9, "n3", "w5", "a5", "ringa5", -6.0),
    ("XAO", "nvt", 4, 0.9, "n4", "w5", "ao", "ringao", 41.0),
    ("XE5C", "n", 0.42, 1, "n5", "VDD", "e5", "ringao", 44.5),
    ("XE5S", "n", 0.42, 1, "e5", "ENB", "VSS", "ringao", 47.5),

    # output transfer and its well switch
    ("XMO", "p", 30, 0.5, "n5", "go", "VOUT", "wellos", 6.0),
    ("XWO", "p", 12, 0.5, "n5", "VOUT", "wo", "wellos", 8.85),
]

# Small capacitors (cap_mim_m3_1) in a row above the device strip: name, top net, bottom net,
# side of the capm square, stage or side, x of the left edge as for the devices.
SMALL_CAPACITORS = [
    ("XCB1", "g1", "n2", 7, 1, 24.0),
    ("XCB2", "g2", "n3", 5, 2, 24.0),
    ("XCB3", "g3", "n4", 5, 3, 24.0),
    ("XCB4", "g4", "n5", 5, 4, 24.0),
    ("XCB5", "g5", "n5", 5, 5, 14.0),
    ("XCH", "wo", "VOUT", 10, "right", 4.0),
]

# Groups: substrate rings around NMOS and natives, n-well islands around PMOS with their own tap net.
# Each group sits at the stage given, or at a side ("left" of C1, "right" of C5).
GROUPS = {
    "header": ("well", "VDD", "left"),
    "ring1": ("ring", "VSS", 1), "well1": ("well", "n2", 1),
    "ring2": ("ring", "VSS", 2), "well2": ("well", "n3", 2),
    "ring3": ("ring", "VSS", 3), "well3": ("well", "n4", 3),
    "ring4": ("ring", "VSS", 4), "well4": ("well", "n5", 4),
    "ring5": ("ring", "VSS", 5), "well5": ("well", "w5", 5), "well5s": ("well", "w5", 5),
    "ringo": ("ring", "VSS", 5), "wello": ("well", "wo", 5),
    "ringa1": ("ring", "VSS", 1), "ringa2": ("ring", "VSS", 2), "ringa3": ("ring", "VSS", 3),
    "ringa4": ("ring", "VSS", 4), "ringa5": ("ring", "VSS", 5), "ringao": ("ring", "VSS", 5),
    "wellos": ("well", "wo", "right"),
}

# Horizontal met2 tracks between the capacitors and the device strip. Nets that share a
# track never overlap along it.
TRACKS = {
    "n0": 0, "n3": 0, "VOUT": 0,
    "n1": 1, "n4": 1,
    "n2": 2, "n5": 2,
    "g1": 3, "g2": 3, "g3": 3, "g4": 3, "g5": 3, "go": 3,
    "w5": 4, "wo": 5,
    "a1": 5, "a2": 5, "a3": 5, "a5": 5,
    "ao": 6, "e1": 6, "e2": 6, "e3": 6, "e4": 6, "e5": 6,
    "ENB": 7,
    "VDD": 8,
}

# Height of the capacitor row and of the track and device levels
CAP_TOP = 94
TRACK_Y = [102.5, 104.5, 106.5, 108.5, 110.5, 112.5, 114.5, 116.5, 118.5]
TRACK_WIDTH = 1.0
STRIP_Y = 122.0       # bottom of every strip diffusion
STRIP_HEIGHT = 8.0    # tallest strip device (XS5)
SIDE_TOP = 96.0       # top of every side diffusion
SMALL_CAP_Y = 135.0   # bottom of every small capm
PHASE_BUS_Y = {"PHI1": -4.0, "PHI2": -8.0}
PHASE_BUS_WIDTH = 2.0

# Rules used for the drawing
GRID = 0.005
SD_LENGTH = 0.6       # source and drain length, so that ad = w x 0.6 as in the schematic
WELL_MARGIN = 1.0     # n-well around p+ diffusion and n-tap
RING_MARGIN = 1.0     # substrate ring inside edge to diffusion
TAP_WIDTH = 0.5


def nm(value):
    return int(round(value / GRID)) * 5


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("lakhv_pump")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.index[layer]).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def pin(self, layer, text, x0, y0, x1, y1):
        self.box(layer + ".pin", x0, y0, x1, y1)
        self.label(layer + ".pin", text, (x0 + x1) / 2, (y0 + y1) / 2)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


def column(start, stop, pitch, size):
    """Centres of a row of cuts of the given size spread evenly over [start, stop]."""
    count = max(1, int((stop - start - size) // pitch) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + i * pitch for i in range(count)]


# Contacts

def licon_column(d, x, y0, y1, with_mcon):
    """A column of licons at x between y0 and y1, covered by li, and by met1 when asked."""
    centres = column(y0, y1, 0.36, 0.17)
    for y in centres:
        d.square("licon", x, y, 0.17)
        if with_mcon:
            d.square("mcon", x, y, 0.17)
    d.box("li", x - 0.165, centres[0] - 0.165, x + 0.165, centres[-1] + 0.165)
    if with_mcon:
        d.box("met1", x - 0.16, centres[0] - 0.145, x + 0.16, centres[-1] + 0.145)
    return centres


def via1(d, x, y):
    d.square("via1", x, y, 0.15)
    d.square("met1", x, y, 0.32)


def via2(d, x, y):
    d.square("via2", x, y, 0.2)
    d.square("met3", x, y, 0.4)


# Devices

def mos(d, kind, w, l, x, y, up):
    """One MOS with its gate at x. The diffusion starts at y and grows up; its gate contact sits
    below it, or above it when up is set. Returns the x, the met1 end towards the tracks and the
    far end of each terminal."""
    left = x - l / 2 - SD_LENGTH
    right = x + l / 2 + SD_LENGTH
    d.box("diff", left, y, right, y + w)

    # gate and its contact
    pad = max(l, 0.5)
    pad_y = y + w + 0.6 if up else y - 0.6
    d.box("poly", x - l / 2, y - 0.2 if up else pad_y, x + l / 2, pad_y if up else y + w + 0.2)
    d.box("poly", x - pad / 2, pad_y - 0.25, x + pad / 2, pad_y + 0.25)
    d.square("licon", x, pad_y, 0.17)
    d.square("npc", x, pad_y, 0.37)
    d.square("li", x, pad_y, 0.33)
    d.square("mcon", x, pad_y, 0.17)
    d.square("met1", x, pad_y, 0.32)

    # source and drain
    ends = {}
    for side, xs in (("left", x - l / 2 - 0.3), ("right", x + l / 2 + 0.3)):
        centres = licon_column(d, xs, y + 0.12, y + w - 0.12, True)
        near, far = (centres[-1], centres[0]) if up else (centres[0], centres[-1])
        ends[side] = (xs, near, far)
    ends["gate"] = (x, pad_y, pad_y)

    # implants
    if kind == "p":
        d.box("psdm", left - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    else:
        d.box("nsdm", left - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    if kind == "nvt":
        d.box("lvtn", left - 0.25, y - 0.25, right + 0.25, y + w + 0.25)
    return ends


def tap(d, kind, x0, y0, x1, y1, contacts):
    """A tap strip with licons along its length and li over them; met1 only where contacts is set."""
    d.box("tap", x0, y0, x1, y1)
    d.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    d.box("li", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)
    vertical = (y1 - y0) > (x1 - x0)
    if vertical:
        points = [((x0 + x1) / 2, y) for y in column(y0 + 0.12, y1 - 0.12, 0.7, 0.17)]
    else:
        points = [(x, (y0 + y1) / 2) for x in column(x0 + 0.12, x1 - 0.12, 0.7, 0.17)]
    for x, y in points:
        d.square("licon", x, y, 0.17)
        if contacts:
            d.square("mcon", x, y, 0.17)
    return points


# Capacitors

def capacitor(d, x0, side, top, middle):
    """One footprint: cap_mim_m3_1 on met3, and cap_mim_m3_2 over it when there is a middle node.
    Returns the top node's layer."""
    x1 = x0 + side
    d.box("met3", x0 - 0.5, -0.5, x1 + 0.5, side + 0.5)
    d.box("capm", x0, 0, x1, side)
    d.box("met4", x0 - 0.5, -0.5, x1 + 0.5, side + 0.5)
    for x in column(x0 + 0.5, x1 - 0.5, 2.0, 0.2):
        for y in column(0.5, side - 0.5, 2.0, 0.2):
            d.square("via3", x, y, 0.2)
    if middle is None:
        d.label("met4.label", top, x0 + side / 2, side / 2)
        return "met4"

    # Top plate contacts sit between the lower capacitor's contacts, never over one.
    d.box("cap2m", x0, 0, x1, side)
    d.box("met5", x0, 0, x1, side)
    # lower contacts sit on odd um from the corner, upper ones on multiples of 4 um
    upper = [4.0 * (i + 1) for i in range(int((side - 2.0) // 4.0))]
    for x in upper:
        for y in upper:
            d.square("via4", x0 + x, y, 0.8)
    d.label("met4.label", middle, x0 - 0.25, side / 2)
    d.label("met5.label", top, x0 + side / 2, side / 2)
    return "met5"


def node_stack(d, x, top_layer, side, track_y):
    """From a capacitor's top plate at x down to met2 at track_y. Returns where it lands."""
    if top_layer == "met5":
        d.box("met5", x - 0.8, side - 1.0, x + 0.8, CAP_TOP + 4.0)
        d.square("via4", x, CAP_TOP + 3.0, 0.8)
        d.box("met4", x - 0.7, CAP_TOP + 2.3, x + 2.0, CAP_TOP + 3.7)
    else:
        d.box("met4", x - 0.7, side - 1.0, x + 0.7, CAP_TOP + 3.7)
        d.box("met4", x - 0.7, CAP_TOP + 2.3, x + 2.0, CAP_TOP + 3.7)
    landing = x + 1.5
    d.square("via3", landing, CAP_TOP + 3.0, 0.2)
    d.box("met3", landing - 0.5, CAP_TOP + 2.5, landing + 0.5, track_y + 0.5)
    via2(d, landing, track_y)
    return landing


def small_capacitor(d, x0, y0, side, bottom_track, top_track):
    """A cap_mim_m3_1 above the strip, its bottom plate and top plate each reached by a met3
    riser from its track. Returns the x of the two risers."""
    x1, y1 = x0 + side, y0 + side
    d.box("met3", x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)
    d.box("capm", x0, y0, x1, y1)
    for x in column(x0 + 0.5, x1 - 0.5, 1.0, 0.2):
        for y in column(y0 + 0.5, y1 - 0.5, 1.0, 0.2):
            d.square("via3", x, y, 0.2)

    # top plate out to the left, clear of the bottom plate
    riser = x0 - 2.5
    d.box("met4", riser - 0.5, y0, x1, y1)
    d.square("via3", riser, (y0 + y1) / 2, 0.2)
    d.box("met3", riser - 0.5, top_track - 0.5, riser + 0.5, (y0 + y1) / 2 + 0.5)
    via2(d, riser, top_track)

    middle = (x0 + x1) / 2
    d.box("met3", middle - 0.5, bottom_track - 0.5, middle + 0.5, y0)
    via2(d, middle, bottom_track)
    return middle, riser


# Drawing

def draw():
    d = Drawing()

    # capacitor row
    cap_x = {}
    x = CAP_X0
    for name, top, middle, phase, side in CAPACITORS:
        cap_x[name] = x
        x += side + CAP_GAP
    stage_x = {k + 1: cap_x[c[0]] for k, c in enumerate(CAPACITORS)}
    left_edge = CAP_X0
    right_edge = cap_x["C5"] + CAPACITORS[-1][4]

    # Every connection of a net to its track, as x positions
    reach = {}

    for name, top, middle, phase, side in CAPACITORS:
        x0 = cap_x[name]
        layer = capacitor(d, x0, side, top, middle)
        landing = node_stack(d, x0 + side / 2, layer, side, TRACK_Y[TRACKS[top]])
        reach.setdefault(top, []).append(landing)

        # phase tab down to its bus
        bus = PHASE_BUS_Y[phase]
        d.box("met3", x0 + 10, bus - PHASE_BUS_WIDTH / 2, x0 + 20, 0)
        for vx in column(x0 + 10.3, x0 + 19.7, 0.6, 0.2):
            for vy in column(bus - 0.7, bus + 0.7, 0.6, 0.2):
                d.square("via2", vx, vy, 0.2)

    # phase buses
    for phase, bus in PHASE_BUS_Y.items():
        x0, x1 = left_edge - 12, right_edge
        d.box("met2", x0, bus - PHASE_BUS_WIDTH / 2, x1, bus + PHASE_BUS_WIDTH / 2)
        d.pin("met2", phase, x0, bus - PHASE_BUS_WIDTH / 2, x0 + 2, bus + PHASE_BUS_WIDTH / 2)

    # devices
    ring_top = STRIP_Y + STRIP_HEIGHT + 0.7 + TAP_WIDTH
    extents = {}
    for name, kind, w, l, left, gate, right, group, gx in DEVICES:
        place = GROUPS[group][2]
        if place == "left":
            x, y, up = left_edge + gx, SIDE_TOP - w, True
        elif place == "right":
            x, y, up = right_edge + gx, SIDE_TOP - w, True
        else:
            x, y, up = stage_x[place] + gx, STRIP_Y, False
        ends = mos(d, kind, w, l, x, y, up)
        for side, net in (("left", left), ("gate", gate), ("right", right)):
            tx, ty, far = ends[side]
            # a grounded source goes up to the substrate rail over its ring
            if net == "VSS":
                d.box("met1", tx - 0.16, far, tx + 0.16, ring_top)
                continue
            track_y = TRACK_Y[TRACKS[net]]
            d.box("met1", tx - 0.16, ty, tx + 0.16, track_y)
            via1(d, tx, track_y)
            reach.setdefault(net, []).append(tx)
        box = extents.setdefault(group, [x - l / 2 - SD_LENGTH, y, x + l / 2 + SD_LENGTH, y + w, up])
        box[0] = min(box[0], x - l / 2 - SD_LENGTH)
        box[1] = min(box[1], y)
        box[2] = max(box[2], x + l / 2 + SD_LENGTH)
        box[3] = max(box[3], y + w)

    # small capacitors
    for name, top, bottom, side, place, cx in SMALL_CAPACITORS:
        x0 = right_edge + cx if place == "right" else stage_x[place] + cx
        bottom_x, top_x = small_capacitor(d, x0, SMALL_CAP_Y, side,
                                          TRACK_Y[TRACKS[bottom]], TRACK_Y[TRACKS[top]])
        reach.setdefault(bottom, []).append(bottom_x)
        reach.setdefault(top, []).append(top_x)

    # substrate rings and n-well islands
    rail = [None, None]
    strip = [1e9, -1e9]
    for group, (x0, y0, x1, y1, up) in extents.items():
        style, net, place = GROUPS[group]
        if style == "ring":
            inner = (x0 - RING_MARGIN, STRIP_Y - 1.5, x1 + RING_MARGIN, ring_top - TAP_WIDTH)
            outer = (inner[0] - TAP_WIDTH, inner[1] - TAP_WIDTH, inner[2] + TAP_WIDTH, ring_top)
            tap(d, "p", outer[0], outer[1], inner[0], outer[3], False)
            tap(d, "p", inner[2], outer[1], outer[2], outer[3], False)
            tap(d, "p", inner[0], outer[1], inner[2], inner[1], False)
            tap(d, "p", inner[0], inner[3], inner[2], outer[3], True)
            rail[0] = outer[0] if rail[0] is None else min(rail[0], outer[0])
            rail[1] = outer[2] if rail[1] is None else max(rail[1], outer[2])
            strip[0] = min(strip[0], outer[0])
            strip[1] = max(strip[1], outer[2])
            continue

        # n-tap left of the devices, reaching its track like a terminal
        tap_x1 = x0 - 0.8
        tap_x0 = tap_x1 - TAP_WIDTH
        ty0, ty1 = (y1 - max(1.5, y1 - y0), y1) if up else (y0, y0 + max(1.5, y1 - y0))
        points = tap(d, "n", tap_x0, ty0, tap_x1, ty1, True)
        tx = (tap_x0 + tap_x1) / 2
        ys = [p[1] for p in points]
        d.box("met1", tx - 0.16, min(ys) - 0.145, tx + 0.16, max(ys) + 0.145)
        track_y = TRACK_Y[TRACKS[net]]
        d.box("met1", tx - 0.16, max(ys) if up else min(ys), tx + 0.16, track_y)
        via1(d, tx, track_y)
        reach.setdefault(net, []).append(tx)
        gate_room = 1.2
        d.box("nwell", tap_x0 - WELL_MARGIN, y0 - (0.0 if up else gate_room) - WELL_MARGIN,
              x1 + WELL_MARGIN, y1 + (gate_room if up else 0.0) + WELL_MARGIN)
        if place in ("left", "right"):
            d.box("hvi", tap_x0 - WELL_MARGIN - 0.5, y0 - WELL_MARGIN - 0.5,
                  x1 + WELL_MARGIN + 0.5, y1 + gate_room + WELL_MARGIN + 0.5)
        else:
            strip[0] = min(strip[0], tap_x0 - WELL_MARGIN)
            strip[1] = max(strip[1], x1 + WELL_MARGIN)

    # substrate rail over the top edge of every ring
    d.box("met1", rail[0], ring_top - TAP_WIDTH, rail[1], ring_top)
    d.pin("met1", "VSS", rail[0], ring_top - TAP_WIDTH, rail[0] + 2, ring_top)
    d.box("hvi", strip[0] - 0.5, STRIP_Y - 3.5, strip[1] + 0.5, ring_top + 0.5)

    # tracks
    spans = {}
    for net, points in reach.items():
        x0, x1 = min(points) - 0.5, max(points) + 0.5
        y = TRACK_Y[TRACKS[net]]
        for other, (ox0, ox1) in spans.items():
            if TRACKS[other] == TRACKS[net] and x0 < ox1 + 1.0 and ox0 < x1 + 1.0:
                sys.exit(f"tracks of {net} and {other} overlap")
        spans[net] = (x0, x1)
        d.box("met2", x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
        if net in PORTS:
            d.pin("met2", net, x0, y - TRACK_WIDTH / 2, x0 + 1.0, y + TRACK_WIDTH / 2)
        else:
            d.label("met2.label", net, (x0 + x1) / 2, y)
    return d


if __name__ == "__main__":
    drawing = draw()
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else OUTPUT)
    print(f"wrote {os.path.relpath(sys.argv[1] if len(sys.argv) > 1 else OUTPUT)}")
