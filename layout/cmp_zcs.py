#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cmp_zcs.py  Layout of the ZCS comparator
# ---------------------------------------------------------------------------
from primitives import (Canvas, Mos, kit_row, latch_crossing, main, mim, path, pin_pad,
                        res_high_po, snap, stub, tap)

# ---------------------------------------------------------------------------
# Attenuator array
# ---------------------------------------------------------------------------
CAP_UNIT = 5.0
PITCH_X  = 8.24     # 1.6 um between bottom plates
PITCH_Y  = 7.0      # room for two met4 tracks between the inner rows
AXIS     = 2 * PITCH_X + 7.3

# bottom plate bus heights below and above the two inner rows
PLATE_BUS = {("GL", 1): 5.5, ("GN", 1): 6.2, ("GL", 2): 19.4, ("GN", 2): 20.1}

# (column, row): bottom plate, top plate, the rest of the 6 x 4 ring being dummies
ARRAY = {
    (1, 1): ("GL", "LX"),  (2, 1): ("GN", "NI"),  (3, 1): ("GN", "VSS"), (4, 1): ("GL", "LX"),
    (1, 2): ("GN", "NI"),  (2, 2): ("GL", "VSS"), (3, 2): ("GL", "LX"),  (4, 2): ("GN", "NI"),
}


def draw_array(c):
    for col in range(6):
        for row in range(4):
            x, y = col * PITCH_X, row * PITCH_Y
            bare = mim(c, x, y, CAP_UNIT, CAP_UNIT)
            c.via("met2", "met3", bare[0], y + 0.3, bare[2], y + 4.7)
            if (col, row) not in ARRAY:
                # dummy, both plates on VSS through its own met4
                c.box("met4", x + 0.07, y + 0.07, bare[2], y + CAP_UNIT - 0.07)
                c.via("met3", "met4", bare[0], y + 0.2, bare[2], y + 4.8)
                continue
            bus = PLATE_BUS[(ARRAY[(col, row)][0], row)]
            if row == 1:
                c.box("met2", bare[0], bus, bare[2], y + 0.7)
            else:
                c.box("met2", bare[0], y + 4.3, bare[2], bus + 0.4)

    # bottom plate buses, nested so that no stub crosses another net
    x = [col * PITCH_X + 5.5 for col in range(6)]
    for (net, row), y in PLATE_BUS.items():
        outer = (net, row) in (("GL", 1), ("GN", 2))
        c.box("met2", x[1 if outer else 2], y, x[4 if outer else 3] + 0.86, y + 0.4)

    # dummy bottom plates on a VSS met2 ring
    c.box("met2", x[0], 0.3, x[5] + 0.86, 1.0)
    c.box("met2", x[0], 25.0, x[5] + 0.86, 25.7)
    c.box("met2", x[0], 0.3, x[0] + 0.86, 25.7)
    c.box("met2", x[5], 0.3, x[5] + 0.86, 25.7)

    # gate risers in the middle column gap
    c.box("met1", AXIS - 0.6, 5.5, AXIS - 0.2, 20.5)
    c.box("met1", AXIS + 0.2, 6.2, AXIS + 0.6, 20.5)
    for (x1, y1) in [(AXIS - 0.6, 5.5), (AXIS - 0.6, 19.4), (AXIS + 0.2, 6.2), (AXIS + 0.2, 20.1)]:
        c.via("met1", "met2", x1, y1, x1 + 0.4, y1 + 0.4)

    # top plates: LX on the lower track between the inner rows, NI on the
    # upper one and below the array, the VSS units joined to their dummies
    px = [col * PITCH_X for col in range(6)]
    c.box("met4", px[1] + 0.07, 12.33, px[4] + 4.93, 12.73)              # LX track
    for col in (1, 4):
        c.box("met4", px[col] + 0.07, 11.9, px[col] + 4.93, 12.73)
    c.box("met4", px[3] + 2.0, 12.33, px[3] + 3.0, 14.1)                 # LX from row 2
    c.box("met4", px[1] + 0.07, 13.13, px[1] + 4.93, 14.1)               # NI left
    c.box("met4", px[4] + 0.07, 13.13, px[4] + 4.93, 14.1)               # NI right
    c.box("met4", px[2] + 0.07, 5.4, px[3] - 0.33, 7.1)                  # NI down
    c.box("met4", px[3] - 1.48, -2.5, px[3] - 0.33, 6.0)
    c.box("met4", px[3] + 0.07, 4.9, px[3] + 4.93, 7.1)                  # VSS unit, row 1
    c.box("met4", px[2] + 0.07, 18.9, px[2] + 4.93, 21.1)                # VSS unit, row 2


def draw_hold(c):
    """Node hold capacitor left of the array and the NI and LX exits."""
    mim(c, -23.0, -2.0, 20.0, 20.0)
    c.box("met4", -3.2, 1.0, 0.2, 4.0)                                   # top plate to VSS
    c.box("met4", -2.5, 13.13, 8.31, 13.53)                              # NI, left
    c.via("met3", "met4", -2.5, 13.13, -1.64, 13.53)
    c.box("met3", -2.5, -2.5, 50.3, -1.7)                                # NI, below the array
    c.via("met3", "met4", 23.24, -2.5, 24.39, -1.7)
    c.box("met4", 37.89, 13.13, 50.3, 13.53)                             # NI, right
    c.box("met3", 49.5, -2.5, 50.3, 13.53)
    c.via("met3", "met4", 49.5, 13.13, 50.3, 13.53)
    c.box("met4", 37.89, 12.33, 51.3, 12.73)                             # LX to its pin


# ---------------------------------------------------------------------------
# StrongARM and gate reset switches
# ---------------------------------------------------------------------------
def mirror(x):
    return snap(2 * AXIS - x)


def pair(c, offset, y, kind, w, l, nf, vt=""):
    """A device left of the axis and its mirror image on the right."""
    left = Mos(c, AXIS - offset, y, kind, w, l, nf, vt=vt)
    right = Mos(c, mirror(left.x2), y, kind, w, l, nf, vt=vt)
    return left, right


def draw_sa(c):
    a = AXIS

    # gate reset switches, drains on the risers
    reset_l, reset_n = pair(c, 1.375, 28.0, "n", 0.42, 0.5, 1)
    for dev, (x1, x2) in [(reset_l, (a - 1.065, a - 0.74)), (reset_n, (a + 0.74, a + 1.065))]:
        c.via("met1", "met2", *dev.pad(c, dev.bar(c, 0, 0, "bottom"), x1, x2))
    c.box("met2", a - 8.78, 27.46, a + 1.065, 27.81)                   # GRES
    reset_l.strip_via(c, 0, 28.05, 28.37)
    reset_n.strip_via(c, 1, 28.05, 28.37)
    c.box("met2", a - 10.0, 28.05, reset_n.strips[1] + 0.13, 28.37)    # VIN
    c.box("nsdm", reset_l.x, 27.875, reset_n.x2, 28.545)
    c.box("met1", a - 0.6, 20.5, a - 0.2, 29.81)                       # GL riser
    c.box("met1", a + 0.2, 20.5, a + 0.6, 29.2)                        # GN riser

    # input pair A A B B B B A A between two dummies tied to SRC
    pair_in = Mos(c, a - 3.545, 30.0, "n", 3.0, 0.35, 10, vt="lvt")
    s = pair_in.strips
    for first in (1, 7):
        pair_in.pad(c, pair_in.bar(c, first, first + 1, "bottom"))
    c.box("met1", pair_in.gates[1], 29.46, pair_in.gates[8] + 0.35, 29.81)  # GL
    top = pair_in.bar(c, 3, 6, "top")
    pair_in.pad(c, top, a + 0.2, a + 0.6)
    c.via("met1", "met3", a + 0.2, 33.165, a + 0.6, 33.565)
    c.via("met1", "met3", a + 0.2, 28.8, a + 0.6, 29.2)
    c.box("met3", a + 0.2, 28.8, a + 0.6, 33.565)                      # GN over the pair
    for finger, strip in [(0, 0), (9, 10)]:
        bar = pair_in.bar(c, finger, finger, "bottom")
        sx = s[strip]
        c.box("li", min(bar[0], sx - 0.085), bar[1], max(bar[2], sx + 0.085), bar[3])
        c.box("li", sx - 0.085, bar[1], sx + 0.085, pair_in.y)
        # The dummy bar is closer than 0.27 um to the next one, so their npc is merged.
        x1, x2 = (bar[2], pair_in.gates[1]) if finger == 0 else (pair_in.span(8, 8)[1], bar[0])
        c.box("npc", x1, bar[1] - 0.1, x2, bar[3] + 0.1)

    # tail, split in two halves at the ends of the pair
    tail_l, tail_r = pair(c, 5.05, 30.0, "n", 2.0, 0.15, 1)
    for dev, x in [(tail_l, a - 7.48), (tail_r, a + 7.48)]:
        dev.pad(c, dev.bar(c, 0, 0, "top", to=x + (-0.2 if x < a else 0.2)), x - 0.2, x + 0.2)
        c.via("met1", "met3", x - 0.2, 32.165, x + 0.2, 32.565)
    for x in (tail_l.strips[0], tail_r.strips[1]):
        c.box("met1", x - 0.13, 27.0, x + 0.13, 30.0)                 # VSS

    # source and drain buses, DL and DN over the same strips
    for strips, y1 in [((0, 1, 3, 5, 7, 9, 10), 30.05), ((4, 6), 31.0), ((2, 8), 31.7)]:
        for i in strips:
            pair_in.strip_via(c, i, y1, y1 + 0.32)
    tail_l.strip_via(c, 1, 30.05, 30.37)
    tail_r.strip_via(c, 0, 30.05, 30.37)
    c.box("met2", tail_l.strips[1] - 0.13, 30.11, tail_r.strips[0] + 0.13, 30.31)   # SRC
    c.box("met2", s[2] - 0.13, 31.03, a + 3.52, 31.29)                 # DN
    c.box("met2", a - 3.52, 31.73, s[8] + 0.13, 31.99)                 # DL
    c.box("met2", a - 3.52, 31.73, a - 3.12, 34.27)
    c.box("met2", a + 3.12, 31.03, a + 3.52, 34.27)

    # latch NMOS, gates reached from the middle
    latch_n, latch_nb = pair(c, 3.465, 33.9, "n", 1.0, 0.3, 2)
    latch_p, latch_pb = pair(c, 3.465, 36.9, "p", 1.0, 0.3, 1)
    for dev, x in [(latch_n, a - 1.54), (latch_nb, a + 1.54)]:
        x1, x2 = (x - 0.29, x) if x < a else (x, x + 0.29)
        dev.pad(c, dev.bar(c, 0, 1, "top", to=x), x1, x2)
    for dev, x in [(latch_p, a - 1.54), (latch_pb, a + 1.54)]:
        x1, x2 = (x - 0.29, x) if x < a else (x, x + 0.29)
        dev.pad(c, dev.bar(c, 0, 0, "bottom", to=x), x1, x2)
    for dev, strips in [(latch_n, (0, 2)), (latch_nb, (0, 2))]:
        for i in strips:
            dev.strip_via(c, i, 33.95, 34.27)
    c.box("met2", a - 6.48, 33.95, latch_n.strips[2] + 0.13, 34.27)     # DL
    c.box("met2", latch_nb.strips[0] - 0.13, 33.95, a + 6.48, 34.27)    # DN
    c.box("met2", a - 6.48, 33.95, a - 6.08, 37.27)
    c.box("met2", a + 6.08, 33.95, a + 6.48, 37.27)

    # Cross coupling. OA and OB change height at the axis (OA through met3),
    # so each line meets the same neighbours as its mirror image.
    spine_a, spine_b = latch_n.strips[1], latch_nb.strips[1]
    for x in (spine_a, spine_b):
        c.box("met1", x - 0.13, 33.9, x + 0.13, 37.9)
    for x in (a - 1.83, a + 1.54):
        c.box("met1", x, 35.09, x + 0.29, 36.71)
    low, high = 35.2, 35.95
    latch_crossing(c, a, spine_a, spine_b, low, high)

    # precharge devices
    pre_a, pre_b = pair(c, 4.735, 36.9, "p", 0.42, 0.15, 1)
    pre_c, pre_d = pair(c, 6.905, 36.9, "p", 0.42, 0.15, 1)
    for dev, x, side in [(pre_a, a - 5.38, -1), (pre_b, a + 5.38, 1)]:
        x1, x2 = (x, x + 0.29) if side < 0 else (x - 0.29, x)
        c.via("met1", "met2", *dev.pad(c, dev.bar(c, 0, 0, "top", to=x), x1, x2))
    for dev, x, side in [(pre_c, a - 5.73, -1), (pre_d, a + 5.73, 1)]:
        x1, x2 = (x - 0.29, x) if side < 0 else (x, x + 0.29)
        pad = dev.pad(c, dev.bar(c, 0, 0, "top", to=x), x1, x2)
        c.box("met1", x1, pad[1], x2, 38.57)
        c.via("met1", "met2", x1, 38.25, x2, 38.57)
    c.box("met2", a - 7.68, 37.52, a + 7.68, 37.85)                    # EVAL
    for x in (a - 7.48, a + 7.48):
        c.via("met2", "met3", x - 0.2, 37.485, x + 0.2, 37.885)
        c.box("met3", x - 0.2, 32.165, x + 0.2, 37.885)
    c.box("met2", a - 6.02, 38.2, a + 6.02, 38.6)                      # EVALD
    for dev, i in [(pre_a, 0), (latch_p, 1), (pre_b, 1), (latch_pb, 0)]:
        dev.strip_via(c, i, 36.95, 37.27)
    c.box("met2", pre_a.strips[0] - 0.13, 36.95, latch_p.strips[1] + 0.13, 37.27)    # OA
    c.box("met2", latch_pb.strips[0] - 0.13, 36.95, pre_b.strips[1] + 0.13, 37.27)   # OB
    for dev, i in [(pre_c, 1), (pre_d, 0)]:
        dev.strip_via(c, i, 36.95, 37.27)

    # well, taps and supplies
    c.box("psdm", pre_c.x - 0.125, 36.775, pre_d.x2 + 0.125, 37.445)
    c.box("nwell", a - 7.16, 36.72, a + 7.16, 39.59)
    tap(c, a - 6.98, 39.0, a + 6.98, 39.41, "n")
    for dev, i in [(pre_c, 0), (pre_a, 1), (latch_p, 0), (pre_d, 1), (pre_b, 0), (latch_pb, 1)]:
        x = dev.strips[i]
        c.box("met1", x - 0.13, dev.y + dev.w, x + 0.13, 39.1)
    tap(c, a - 9.78, 26.8, a - 0.88, 27.21, "p")
    tap(c, a + 0.88, 26.8, a + 9.78, 27.21, "p")
    for x in (a - 9.78, a + 9.38):
        c.box("met2", x, 25.0, x + 0.4, 27.21)
        c.via("met1", "met2", x, 26.835, x + 0.4, 27.175)


# ---------------------------------------------------------------------------
# Kit cell row
# ---------------------------------------------------------------------------
ROW_Y    = 41.5
ROW_X    = -1.75
TAP_CELL = "tapvpwrvgnd_1"
WIDTH = {"inv_1": 1.38, "inv_2": 1.38, "nand2_1": 1.38, "nand2_2": 2.3, "nand3_1": 1.84,
         "nor2_1": 1.38, TAP_CELL: 0.46}

# instance, cell, mirrored about its own vertical axis
ROW = [
    ("", TAP_CELL, False), ("XSELB", "inv_1", False), ("XGOUT", "nand2_1", False),
    ("XGSTB", "nand2_1", False), ("XGST", "inv_1", False), ("", TAP_CELL, False),
    ("XID1", "inv_1", False), ("XID2", "inv_1", False), ("XID3", "inv_1", False),
    ("XNODE", "nor2_1", False), ("", TAP_CELL, False), ("XRB1", "inv_1", False),
    ("XRB2", "inv_2", False), ("XSTB", "nand2_1", False), ("XSTI", "inv_2", False),
    ("XSD1", "inv_1", False), ("XSD2", "inv_1", False), ("", TAP_CELL, False),
    ("XIA", "inv_1", False), ("XIA2", "inv_1", False), ("XSRA", "nand2_1", True),
    ("XSRB", "nand3_1", False), ("XIB2", "inv_1", True), ("XIB", "inv_1", True),
    ("", TAP_CELL, False), ("XBUF", "nand2_2", False), ("XTWIN", "inv_1", False),
    ("XDEC", "nand2_1", False), ("", TAP_CELL, False),
]

# first inverters after OA and OB, drawn in place of an inv_1 (see custom_inverter)
CUSTOM = {"XIA", "XIB"}

# li pin centres inside each cell, where an mcon lands
PIN = {
    "inv_1":   {"A": (0.445, 1.19), "Y": (0.905, 1.19)},
    "inv_2":   {"A": (0.23, 1.19), "Y": (0.69, 1.19)},
    "nand2_1": {"A": (1.145, 1.19), "B": (0.225, 1.19), "Y": (0.685, 1.19), "Y0": (0.685, 0.51)},
    "nand2_2": {"A": (1.39, 1.19), "B": (0.465, 1.19), "Y": (2.075, 1.19)},
    "nand3_1": {"A": (1.615, 1.19), "B": (1.155, 1.19), "C": (0.235, 1.19), "Y0": (0.695, 0.51)},
    "nor2_1":  {"A": (1.15, 1.19), "B": (0.23, 1.19), "Y2": (0.235, 2.21)},
}


def place_row(c):
    """Copies the kit cells in and places the row. Returns the pin finder."""
    return kit_row(c, ROW, ROW_X, ROW_Y, WIDTH, PIN, {name: custom_inverter for name in CUSTOM})


def custom_inverter(c, x0, flip):
    """Inverter on the footprint and pins of inv_1, with a standard-threshold
    PMOS of l = 0.18 and a 0.42 um NMOS, so it trips high."""
    def box(layer, x1, y1, x2, y2):
        if flip:
            x1, x2 = 1.38 - x2, 1.38 - x1
        c.box(layer, x0 + x1, ROW_Y + y1, x0 + x2, ROW_Y + y2)

    # rails, wells and implants as in the kit cells
    for y1, y2 in [(-0.24, 0.24), (2.48, 2.96)]:
        box("met1", 0, y1, 1.38, y2)
    for y1, y2 in [(-0.085, 0.085), (2.635, 2.805)]:
        box("li", 0, y1, 1.38, y2)
        for x in (0.145, 0.605, 1.065):
            box("mcon", x, y1, x + 0.17, y2)
    box("nwell", -0.19, 1.305, 1.57, 2.91)
    box("nsdm", 0, -0.19, 1.38, 1.015)
    box("psdm", 0, 1.355, 1.38, 2.91)
    box("npc", 0, 0.975, 1.38, 1.345)

    # devices and the shared gate
    box("diff", 0.3, 0.345, 1.11, 0.765)
    box("diff", 0.3, 1.485, 1.11, 2.485)
    box("poly", 0.6, 0.215, 0.75, 1.355)
    box("poly", 0.6, 1.355, 0.78, 2.615)
    box("poly", 0.32, 0.995, 0.75, 1.325)
    box("licon", 0.4, 1.075, 0.57, 1.245)
    for x in (0.34, 0.9):
        box("licon", x, 0.47, x + 0.17, 0.64)
        for y in (1.575, 1.915, 2.255):
            box("licon", x, y, x + 0.17, y + 0.17)

    # A, Y and the source straps to the rails
    box("li", 0.32, 1.075, 0.65, 1.315)
    box("li", 0.82, 0.255, 1.15, 2.465)
    box("li", 0.32, 0.005, 0.55, 0.905)
    box("li", 0.3, 1.495, 0.55, 2.675)


TRACK_Y    = {"t1": 45.0, "t2": 45.5, "RC1": 50.1, "RSTD1B": 50.6, "RC2": 51.1, "RSTB": 51.6}
SOUTH      = 39.6   # via2 height of the lines that drop into the StrongARM
SETN_TRACK = ROW_Y - 1.65
Q_TRACK    = ROW_Y - 1.2
QB_TRACK   = ROW_Y - 0.75
CLRN_TRACK = ROW_Y + 4.0

# met1 jumpers between neighbouring pins: net, from, to
JUMPERS = [
    ("SELB", ("XSELB", "Y"), ("XGOUT", "B")), ("RSTD1", ("XID1", "Y"), ("XID2", "A")),
    ("RSTD2", ("XID3", "Y"), ("XNODE", "B")), ("RSTB", ("XRB1", "Y"), ("XRB2", "A")),
    ("EVAL", ("XSTI", "Y"), ("XSD1", "A")), ("EVALN", ("XSD1", "Y"), ("XSD2", "A")),
    ("SETB", ("XIA", "Y"), ("XIA2", "A")), ("SETN", ("XIA2", "Y"), ("XSRA", "A")),
    ("CLRN", ("XIB2", "Y"), ("XSRB", "A")), ("CLRB", ("XIB", "Y"), ("XIB2", "A")),
]

# jumpers that dodge a pin by running low in the cell: net, from, to
DOGLEGS = [("GSTOB", ("XGSTB", "Y0"), ("XGST", "A")), ("STRB", ("XSTB", "Y0"), ("XSTI", "A")),
           ("QB", ("XSRB", "Y0"), ("XSRA", "B"))]

# pins that leave the row on met2: pin, track height or end point
NORTH = [
    (("XSELB", "A"), "t1"), (("XGSTB", "B"), "t1"), (("XNODE", "A"), "t1"), (("XRB1", "A"), "t1"),
    (("XGOUT", "A"), "t2"), (("XGSTB", "A"), "t2"), (("XRB1", "Y"), "t2"), (("XSTB", "B"), "t2"),
    (("XSRB", "C"), "t2"), (("XID1", "A"), "RC1"), (("XID2", "Y"), "RSTD1B"), (("XID3", "A"), "RC2"),
]
SOUTH_PINS = [
    (("XRB2", "Y"), SOUTH), (("XSD2", "Y"), SOUTH), (("XIA", "A"), SOUTH), (("XIB", "A"), SOUTH),
    (("XSRA", "Y"), Q_TRACK), (("XSRB", "B"), Q_TRACK), (("XTWIN", "A"), Q_TRACK),
    (("XBUF", "B"), QB_TRACK), (("XBUF", "A"), SETN_TRACK), (("XIA2", "Y"), SETN_TRACK),
    (("XDEC", "A"), SETN_TRACK),
    (("XGOUT", "Y"), 33.785), (("XGST", "Y"), 34.365),
    (("XID1", "Y"), 33.785),
]


def draw_logic(c):
    pin = place_row(c)
    used = {p for _, a, b in JUMPERS for p in (a, b)} | {p for p, _ in NORTH + SOUTH_PINS}
    used |= {("XSTB", "A"), ("XBUF", "Y"), ("XTWIN", "Y"), ("XGST", "A"), ("XSTI", "A"), ("XSRA", "B"),
             ("XDEC", "B"), ("XDEC", "Y")}
    for name, key in used:
        pin_pad(c, *pin(name, key))
    for _, a, b in JUMPERS:
        path(c, "met1", [pin(*a), pin(*b)], 0.23)
    for _, a, b in DOGLEGS:
        (xa, ya), (xb, yb) = pin(*a), pin(*b)
        pin_pad(c, xa, ya, flat=True)
        path(c, "met1", [(xa, ya), (xb, ya), (xb, yb)], 0.23)

    # a via1 on each dogleg that leaves the row
    gstob_x, _ = pin("XGSTB", "Y0")
    c.box("met1", gstob_x - 0.13, ROW_Y + 0.395, gstob_x + 0.13, ROW_Y + 1.03)
    qb_x, _ = pin("XSRA", "B")
    c.box("met1", qb_x - 0.13, ROW_Y + 0.395, qb_x + 0.13, ROW_Y + 1.19)

    # NODEON leaves the nor2 at the top of the cell
    nx, ny = pin("XNODE", "Y2")
    pin_pad(c, nx, ny, flat=True)
    c.box("met1", nx - 0.145, ny - 0.515, nx + 0.145, ny)
    stub(c, nx, ROW_Y + 1.87, TRACK_Y["t2"])

    for (name, key), track in NORTH:
        x, y = pin(name, key)
        stub(c, x, y, TRACK_Y[track])
    for (name, key), to in SOUTH_PINS:
        x, y = pin(name, key)
        stub(c, x, y, to, track=to != SOUTH)
    stub(c, qb_x, ROW_Y + 0.85, QB_TRACK)
    stub(c, gstob_x, ROW_Y + 0.85, 34.365)
    stub(c, pin("XSTB", "A")[0], ROW_Y + 1.19, ROW_Y + 4.5, track=False)     # STROBE
    stub(c, pin("XBUF", "Y")[0], ROW_Y + 1.19, ROW_Y + 4.5, track=False)     # UP
    stub(c, pin("XDEC", "Y")[0], ROW_Y + 1.19, ROW_Y + 4.5, track=False)     # DECIDED
    stub(c, pin("XRB1", "Y")[0], ROW_Y + 1.19, TRACK_Y["RSTB"])         # RSTB to its resistor
    eval_x = AXIS - 7.78
    stub(c, eval_x, ROW_Y + 1.19, SOUTH, track=False)

    # tracks
    tracks = [
        ("t1", ("XSELB", "A"), ("XGSTB", "B")), ("t1", ("XNODE", "A"), ("XRB1", "A")),
        ("t2", ("XGOUT", "A"), ("XNODE", "Y2")), ("t2", ("XRB1", "Y"), ("XSRB", "C")),
    ]
    for track, a, b in tracks:
        xa, xb = pin(*a)[0], pin(*b)[0]
        c.box("met1", xa - 0.16, TRACK_Y[track] - 0.13, xb + 0.16, TRACK_Y[track] + 0.13)
    q = [pin("XSRA", "Y")[0], pin("XTWIN", "A")[0]]
    c.box("met1", q[0] - 0.16, Q_TRACK - 0.13, q[1] + 0.16, Q_TRACK + 0.13)
    c.box("met1", qb_x - 0.16, QB_TRACK - 0.13, pin("XBUF", "B")[0] + 0.16, QB_TRACK + 0.13)
    setn = [pin("XIA2", "Y")[0], pin("XDEC", "A")[0]]
    c.box("met1", setn[0] - 0.16, SETN_TRACK - 0.13, setn[1] + 0.16, SETN_TRACK + 0.13)

    # CLRN over the row to the decision gate
    clrn = [pin("XIB2", "Y"), pin("XDEC", "B")]
    for x, y in clrn:
        stub(c, x, y, CLRN_TRACK)
    c.box("met1", clrn[0][0] - 0.16, CLRN_TRACK - 0.13, clrn[1][0] + 0.16, CLRN_TRACK + 0.13)
    return pin


# ---------------------------------------------------------------------------
# Node multiplexer, delays and the top cell
# ---------------------------------------------------------------------------
def draw_mux(c):
    out = Mos(c, 0.39, 33.0, "p", 0.42, 0.15, 1)
    sto_p = Mos(c, 1.77, 33.0, "p", 1.0, 0.15, 1)
    sto_n = Mos(c, 3.37, 33.0, "n", 1.0, 0.15, 1)
    vin = Mos(c, 5.21, 33.0, "n", 0.42, 0.15, 1)
    for dev in (out, sto_p, sto_n, vin):
        middle = dev.gates[0] + 0.075
        dev.pad(c, dev.bar(c, 0, 0, "top"), middle - 0.145, middle + 0.145)

    c.box("nwell", 0.1, 32.82, 2.75, 35.59)
    c.box("psdm", out.x2, 32.875, sto_p.x, 33.545)
    tap(c, 0.3, 35.0, 2.55, 35.41, "n")
    c.box("met1", 2.5, 35.05, 4.59, 35.36)                              # VDD
    c.via("met1", "met2", 4.33, 35.05, 4.59, 35.37)
    c.box("met2", 4.33, 35.05, 4.59, ROW_Y + 2.88)
    c.via("met1", "met2", 4.33, ROW_Y + 2.56, 4.59, ROW_Y + 2.88)
    tap(c, 3.3, 31.5, 6.6, 31.91, "p")
    c.box("met1", 6.3, 31.6, 6.56, ROW_Y)                               # VSS

    for dev, i in [(out, 1), (sto_p, 0), (sto_n, 1), (vin, 0), (out, 0), (vin, 1)]:
        dev.strip_via(c, i, 33.05, 33.37)
    c.box("met2", out.strips[1] - 0.13, 33.05, vin.strips[0] + 0.13, 33.37)    # NI
    c.via("met2", "met3", 4.4, 33.01, 4.8, 33.41)
    c.box("met3", 4.4, 28.8, 4.8, 33.41)
    c.box("met3", -2.5, 28.8, 4.8, 29.2)
    c.box("met3", -2.5, 18.0, -1.64, 29.2)
    c.box("met2", -1.0, 33.05, out.strips[0] + 0.13, 33.37)                  # VOUT
    c.box("met1", sto_p.strips[1] - 0.13, 33.55, sto_n.strips[0] + 0.13, 33.95)  # VSTO
    c.via("met1", "met3", 2.755, 33.55, 3.155, 33.95)
    c.box("met3", -1.0, 33.55, 3.155, 33.95)
    x = vin.strips[1]
    c.box("met2", x - 0.13, 28.05, x + 0.13, 33.37)                          # VIN
    c.box("met2", x - 0.13, 28.05, AXIS - 10.0, 28.37)


RES_X, RES_Y, RES_PITCH, RES_L = -22.5, 19.0, 2.11, 25.75


def draw_delays(c):
    heads = [res_high_po(c, RES_X + i * RES_PITCH, RES_Y, 0.35, RES_L) for i in range(8)]
    for i, end in [(0, 0), (2, 0), (4, 0), (6, 0), (1, 1), (5, 1)]:
        x1, y1, x2, y2 = heads[i][end]
        c.box("met1", x1, (y1 + y2) / 2 - 0.2, heads[i + 1][end][2], (y1 + y2) / 2 + 0.2)
    for i, net in [(0, "RSTB"), (3, "RC1"), (4, "RSTD1B"), (7, "RC2")]:
        x = (heads[i][1][0] + heads[i][1][2]) / 2
        stub(c, x, 48.6, TRACK_Y[net])

    mim(c, -5.5, 36.5, 3.0, 3.0)                                          # RC1
    mim(c, -5.5, 41.0, 3.0, 3.0)                                          # RC2
    c.via("met2", "met3", -1.77, 43.3, -1.37, 43.7)
    c.box("met2", -1.7, 43.3, -1.44, TRACK_Y["RC2"] + 0.13)
    c.via("met1", "met2", -1.73, TRACK_Y["RC2"] - 0.13, -1.41, TRACK_Y["RC2"] + 0.13)
    c.via("met2", "met3", -1.77, 37.8, -1.37, 38.2)
    c.box("met2", -6.18, 37.8, -1.37, 38.2)
    c.box("met2", -6.18, 37.8, -5.92, TRACK_Y["RC1"] + 0.13)
    c.via("met1", "met2", -6.21, TRACK_Y["RC1"] - 0.13, -5.89, TRACK_Y["RC1"] + 0.13)
    c.box("met4", -4.5, 39.3, -3.5, 41.2)                                 # top plates to VSS
    c.box("met4", -3.0, ROW_Y - 0.25, -0.1, ROW_Y + 0.25)
    c.via("met1", "met4", -0.6, ROW_Y - 0.25, -0.1, ROW_Y + 0.25)
    return heads


def draw_cmp_zcs(layout):
    c = Canvas(layout, "cmp_zcs")
    draw_array(c)
    draw_hold(c)
    draw_sa(c)
    draw_mux(c)
    pin = draw_logic(c)
    heads = draw_delays(c)

    # long tracks to the resistors
    for net, x_row in [("RC1", pin("XID1", "A")[0]), ("RSTD1B", pin("XID2", "Y")[0]),
                       ("RC2", pin("XID3", "A")[0]), ("RSTB", pin("XRB1", "Y")[0])]:
        i = {"RSTB": 0, "RC1": 3, "RSTD1B": 4, "RC2": 7}[net]
        x_res = (heads[i][1][0] + heads[i][1][2]) / 2
        c.box("met1", x_res - 0.16, TRACK_Y[net] - 0.13, x_row + 0.16, TRACK_Y[net] + 0.13)

    # row to the StrongARM and the reset switches
    a = AXIS
    for x, y_low in [(pin("XRB2", "Y")[0], 27.44), (a - 7.78, None), (pin("XSD2", "Y")[0], 38.2),
                     (pin("XIA", "A")[0], 36.91), (pin("XIB", "A")[0], 36.91)]:
        c.via("met2", "met3", x - 0.2, SOUTH - 0.2, x + 0.2, SOUTH + 0.2)
        c.box("met3", x - 0.2, y_low or 37.5, x + 0.2, SOUTH + 0.2)
        if y_low:
            c.via("met2", "met3", x - 0.2, y_low, x + 0.2, y_low + 0.4)
    c.box("met2", pin("XRB2", "Y")[0] - 0.2, 27.46, a - 8.78, 27.81)          # GRES

    # supplies
    c.box("met1", a - 9.78, 27.0, a - 9.38, ROW_Y)                            # VSS
    c.via("met1", "met2", a - 4.73, 39.05, a - 4.47, 39.37)                  # VDD
    c.box("met2", a - 4.73, 39.05, a - 4.47, ROW_Y + 2.88)
    c.via("met1", "met2", a - 4.73, ROW_Y + 2.56, a - 4.47, ROW_Y + 2.88)

    # net names, ports and the internal nets that testbenches probe
    mid = {net: [(pin(*p)[0] + pin(*q)[0]) / 2, ROW_Y + 1.19] for net, p, q in JUMPERS}
    labels = [
        ("LX", "met4", 51.0, 12.53), ("VIN", "met2", 8.0, 28.21), ("VOUT", "met2", -0.8, 33.21),
        ("VSTO", "met3", -0.8, 33.75), ("SEL", "met1", 0.4, TRACK_Y["t1"]),
        ("RST", "met1", 10.5, TRACK_Y["t1"]),
        ("STROBE", "met2", pin("XSTB", "A")[0], ROW_Y + 4.3),
        ("UP", "met2", pin("XBUF", "Y")[0], ROW_Y + 4.3),
        ("DECIDED", "met2", pin("XDEC", "Y")[0], ROW_Y + 4.3),
        ("VDD", "met1", 10.0, ROW_Y + 2.72), ("VSS", "met1", 10.0, ROW_Y),
        ("RSTB", "met1", 15.0, TRACK_Y["t2"]), ("GRES", "met2", 20.0, 27.635),
        ("RC1", "met1", 0.0, TRACK_Y["RC1"]), ("RSTD1B", "met1", 0.0, TRACK_Y["RSTD1B"]),
        ("RC2", "met1", 0.0, TRACK_Y["RC2"]), ("NODEON", "met1", 5.0, TRACK_Y["t2"]),
        ("GOUTB", "met2", pin("XGOUT", "Y")[0], 38.0), ("GSTOB", "met2", pin("XGSTB", "Y0")[0], 38.0),
        ("GSTO", "met2", pin("XGST", "Y")[0], 38.0), ("NI", "met2", 3.0, 33.21),
        ("GL", "met1", a - 1.78, 29.635), ("GN", "met1", a + 0.4, 25.0),
        ("STRB", "met1", pin("XSTB", "Y0")[0] + 0.4, ROW_Y + 0.51), ("EVAL", "met2", a - 3.78, 37.685),
        ("EVALD", "met2", a - 1.78, 38.4), ("DL", "met2", a - 0.78, 31.86), ("DN", "met2", a, 31.16),
        ("SRC", "met2", a - 2.78, 30.21), ("OA", "met2", a - 1.28, 35.375), ("OB", "met2", a + 1.22, 35.375),
        ("Q", "met1", 26.0, Q_TRACK), ("QB", "met1", 26.0, QB_TRACK),
        ("QLOAD", "met1", *pin("XTWIN", "Y")),
    ] + [(net, "met1", x, y) for net, (x, y) in mid.items()]
    for net, layer, x, y in labels:
        c.label(layer, net, x, y)
    return c


if __name__ == "__main__":
    main("cmp_zcs", draw_cmp_zcs)
