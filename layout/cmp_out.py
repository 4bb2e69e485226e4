#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cmp_out.py  Layout of the rail decision comparator
# ---------------------------------------------------------------------------
from primitives import (Canvas, Mos, kit_row, latch_crossing, main, mim_strapped, path,
                        pin_pad, res_high_po, snap, stub, tap)

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
AXIS   = 10.68      # centre line of the StrongARM and of the hold capacitor
Y_TAP  = 21.8       # INP pin and GN junction, level with each other
Y_PAIR = 25.0
Y_LN   = 28.9       # latch NMOS
Y_LP   = 31.9       # latch PMOS and precharge row
Y_CLK  = 34.2
Y_CLKD = 34.9
Y_NTAP = 35.6
ROW_Y  = 37.0
SPLIT  = 1.5        # INP and GN risers either side of the axis
SIDE   = 10.2       # outer edge of the substrate taps from the axis

RES_X, RES_PITCH, RES_L, RES_UNITS = 22.0, 2.11, 57.0, 9
Y_GN_ROUTE = -0.94
Y_INN = 61.8


def mirror(x):
    return snap(2 * AXIS - x)


def pair(c, x, y, kind, w, l, nf, vt=""):
    """A device at x, left of the axis, and its mirror image on the right."""
    left = Mos(c, x, y, kind, w, l, nf, vt=vt)
    right = Mos(c, mirror(left.x2), y, kind, w, l, nf, vt=vt)
    return left, right


# ---------------------------------------------------------------------------
# Input pair, tail and gate wiring
# ---------------------------------------------------------------------------
def draw_pair(c):
    """Input pair D A A B B B B A A D, A on INP and B on GN, both gated from
    below so that neither gate line passes a switching node."""
    a = AXIS
    dev = Mos(c, a - 6.795, Y_PAIR, "n", 3.0, 1.0, 10, vt="lvt")
    s = dev.strips

    # dummy fingers tied to SRC
    for finger, strip in [(0, 0), (9, 10)]:
        bar = dev.bar(c, finger, finger, "bottom")
        sx = s[strip]
        c.box("li", min(bar[0], sx - 0.085), bar[1], max(bar[2], sx + 0.085), bar[3])
        c.box("li", sx - 0.085, bar[1], sx + 0.085, Y_PAIR)

    # gate pads
    inp_left = dev.pad(c, dev.bar(c, 1, 2, "bottom"))
    inp_right = dev.pad(c, dev.bar(c, 7, 8, "bottom"))
    gn_pad = dev.pad(c, dev.bar(c, 3, 6, "bottom"))

    # Each gate gets one full-width met1 link and one met2 riser, and each
    # riser crosses the other input's link, so both inputs see the same wiring.
    x1, x2 = inp_left[0], inp_right[2]
    link_inp = (Y_PAIR - 1.3, Y_PAIR - 0.9)
    link_gn = (Y_PAIR - 2.1, Y_PAIR - 1.7)
    c.box("met1", x1, link_inp[0], x2, link_inp[1])
    c.box("met1", x1, link_gn[0], x2, link_gn[1])
    c.box("met1", x1, link_inp[0], x1 + 0.4, inp_left[3])
    c.box("met1", x2 - 0.4, link_inp[0], x2, inp_right[3])
    xi, xg = a - SPLIT, a + SPLIT
    c.via("met1", "met2", xi - 0.2, link_inp[0], xi + 0.2, link_inp[1])
    c.via("met1", "met2", xg - 0.2, gn_pad[1], xg + 0.2, gn_pad[3])
    c.via("met1", "met2", xg - 0.2, link_gn[0], xg + 0.2, link_gn[1])
    c.box("met2", xi - 0.2, Y_TAP - 0.2, xi + 0.2, link_inp[1])
    c.box("met2", xg - 0.2, Y_TAP - 0.2, xg + 0.2, gn_pad[3])
    for x in (xi, xg):
        c.via("met2", "met3", x - 0.2, Y_TAP - 0.2, x + 0.2, Y_TAP + 0.2)
        c.box("met3", x - 0.25, Y_TAP - 0.25, x + 0.25, Y_TAP + 0.25)

    # tail, split in two halves at the ends of the pair
    tail_l, tail_r = pair(c, a - 8.465, Y_PAIR, "n", 1.0, 0.15, 1)
    for tail, x in [(tail_l, a - 9.0), (tail_r, a + 9.0)]:
        pad = tail.pad(c, tail.bar(c, 0, 0, "top", to=x + (-0.2 if x < a else 0.2)),
                       x - 0.2, x + 0.2)
        c.via("met1", "met3", x - 0.2, pad[1] - 0.025, x + 0.2, pad[1] + 0.375)
        c.box("met3", x - 0.2, pad[1] - 0.025, x + 0.2, Y_CLK + 0.4)
        c.via("met2", "met3", x - 0.2, Y_CLK, x + 0.2, Y_CLK + 0.4)

    # tail sources to the substrate taps
    c.box("met1", a - SIDE, Y_PAIR - 0.3, tail_l.strips[0] + 0.13, Y_PAIR + 0.1)
    c.box("met1", tail_r.strips[1] - 0.13, Y_PAIR - 0.3, a + SIDE, Y_PAIR + 0.1)

    # source and drain buses
    y = Y_PAIR
    for strips, y1 in [((0, 1, 3, 5, 7, 9, 10), y + 0.05), ((4, 6), y + 1.0), ((2, 8), y + 1.7)]:
        for i in strips:
            dev.strip_via(c, i, y1, y1 + 0.32)
    tail_l.strip_via(c, 1, y + 0.05, y + 0.37)
    tail_r.strip_via(c, 0, y + 0.05, y + 0.37)
    c.box("met2", tail_l.strips[1] - 0.13, y + 0.08, tail_r.strips[0] + 0.13, y + 0.34)  # SRC
    c.box("met2", s[2] - 0.13, y + 1.03, a + 4.7, y + 1.29)                             # DN
    c.box("met2", a - 4.7, y + 1.73, s[8] + 0.13, y + 1.99)                             # DP
    c.box("met2", a - 4.7, y + 1.73, a - 4.3, Y_LN + 0.37)
    c.box("met2", a + 4.3, y + 1.03, a + 4.7, Y_LN + 0.37)


# ---------------------------------------------------------------------------
# Latch and precharge
# ---------------------------------------------------------------------------
def draw_latch(c):
    a = AXIS
    latch_n, latch_nb = pair(c, a - 3.9, Y_LN, "n", 1.0, 0.5, 2)
    latch_p, latch_pb = pair(c, a - 3.9, Y_LP, "p", 1.0, 0.5, 2)
    for dev, x, side in [(latch_n, a - 1.54, "top"), (latch_nb, a + 1.54, "top"),
                         (latch_p, a - 1.54, "bottom"), (latch_pb, a + 1.54, "bottom")]:
        x1, x2 = (x - 0.29, x) if x < a else (x, x + 0.29)
        dev.pad(c, dev.bar(c, 0, 1, side, to=x), x1, x2)

    # latch sources on DP and DN, with the drain precharge risers
    for dev in (latch_n, latch_nb):
        for i in (0, 2):
            dev.strip_via(c, i, Y_LN + 0.05, Y_LN + 0.37)
    c.box("met2", a - 6.845, Y_LN + 0.08, latch_n.strips[2] + 0.13, Y_LN + 0.34)   # DP
    c.box("met2", latch_nb.strips[0] - 0.13, Y_LN + 0.08, a + 6.845, Y_LN + 0.34)  # DN
    c.box("met2", a - 6.845, Y_LN + 0.08, a - 6.585, Y_LP + 0.37)
    c.box("met2", a + 6.585, Y_LN + 0.08, a + 6.845, Y_LP + 0.37)

    # Cross coupling. OA and OB change height at the axis (OA through met3),
    # so each line meets the same neighbours as its mirror image.
    top = Y_LN + 1.0
    spine_a, spine_b = latch_n.strips[1], latch_nb.strips[1]
    for x in (spine_a, spine_b):
        c.box("met1", x - 0.13, Y_LN, x + 0.13, Y_LP + 1.0)
    for x in (a - 1.83, a + 1.54):
        c.box("met1", x, top + 0.19, x + 0.29, Y_LP - 0.19)
    low, high = top + 0.3, top + 1.05
    latch_crossing(c, a, spine_a, spine_b, low, high)

    # precharge, OA and OB on CLK, DP and DN on CLKD
    pre_a, pre_b = pair(c, a - 5.17, Y_LP, "p", 0.42, 0.15, 1)
    pre_c, pre_d = pair(c, a - 7.34, Y_LP, "p", 1.5, 0.15, 1)
    for dev, x in [(pre_a, a - 5.6), (pre_b, a + 5.6)]:
        x1, x2 = (x, x + 0.29) if x < a else (x - 0.29, x)
        pad = dev.pad(c, dev.bar(c, 0, 0, "top", to=x), x1, x2)
        c.box("met1", x1, pad[1], x2, Y_CLK + 0.4)
        c.via("met1", "met2", x1, Y_CLK, x2, Y_CLK + 0.4)
    for dev, x in [(pre_c, a - 6.2), (pre_d, a + 6.2)]:
        x1, x2 = (x - 0.29, x) if x < a else (x, x + 0.29)
        pad = dev.pad(c, dev.bar(c, 0, 0, "top", to=x), x1, x2)
        c.box("met1", x1, pad[1], x2, Y_CLKD + 0.4)
        c.via("met1", "met2", x1, Y_CLKD, x2, Y_CLKD + 0.4)
    for dev, i in [(pre_a, 0), (latch_p, 1), (pre_b, 1), (latch_pb, 1), (pre_c, 1), (pre_d, 0)]:
        dev.strip_via(c, i, Y_LP + 0.05, Y_LP + 0.37)
    c.box("met2", pre_a.strips[0] - 0.13, Y_LP + 0.08, latch_p.strips[1] + 0.13, Y_LP + 0.34)   # OA
    c.box("met2", latch_pb.strips[1] - 0.13, Y_LP + 0.08, pre_b.strips[1] + 0.13, Y_LP + 0.34)  # OB

    # well, n tap and the VDD strips
    c.box("psdm", pre_c.x - 0.125, Y_LP - 0.125, pre_d.x2 + 0.125, Y_LP + 0.545)
    c.box("nwell", a - 7.8, Y_LP - 0.18, a + 7.8, Y_NTAP + 0.6)
    tap(c, a - 7.6, Y_NTAP, a + 7.6, Y_NTAP + 0.41, "n")
    for dev, i in [(pre_c, 0), (pre_a, 1), (latch_p, 0), (latch_p, 2),
                   (pre_d, 1), (pre_b, 0), (latch_pb, 0), (latch_pb, 2)]:
        x = dev.strips[i]
        c.box("met1", x - 0.13, dev.y + dev.w, x + 0.13, Y_NTAP + 0.1)

    # clock buses
    c.box("met2", a - 9.805, Y_CLK, a + 9.2, Y_CLK + 0.4)
    c.box("met2", a - 6.49, Y_CLKD, a + 6.49, Y_CLKD + 0.4)


# ---------------------------------------------------------------------------
# Kit cell row
# ---------------------------------------------------------------------------
ROW_X    = AXIS - 10.58
TAP_CELL = "tapvpwrvgnd_1"
WIDTH    = {"inv_1": 1.38, "nand2_1": 1.38, TAP_CELL: 0.46}

# instance, cell, mirrored about its own vertical axis
ROW = [
    ("", TAP_CELL, False), ("XCD1", "inv_1", False), ("XCD2", "inv_1", False),
    ("XCD3", "inv_1", False), ("XCD4", "inv_1", False), ("", TAP_CELL, False),
    ("XIA", "inv_1", False), ("XIA2", "inv_1", False), ("XSRA", "nand2_1", True),
    ("XSRB", "nand2_1", False), ("XIB2", "inv_1", True), ("XIB", "inv_1", True),
    ("", TAP_CELL, False), ("XBUF", "inv_1", False), ("XTWIN", "inv_1", False),
    ("", TAP_CELL, False),
]

# li pin centres inside each cell, where an mcon lands
PIN = {
    "inv_1":   {"A": (0.445, 1.19), "Y": (0.905, 1.19)},
    "nand2_1": {"A": (1.145, 1.19), "B": (0.225, 1.19), "Y": (0.685, 1.19)},
}

TRACK_Y = {"Q": ROW_Y + 3.5, "HIB": ROW_Y + 4.0}

# met1 jumpers between neighbouring pins
JUMPERS = [
    ("CLKD1", ("XCD1", "Y"), ("XCD2", "A")), ("CLKD2", ("XCD2", "Y"), ("XCD3", "A")),
    ("CLKD3", ("XCD3", "Y"), ("XCD4", "A")), ("SETB", ("XIA", "Y"), ("XIA2", "A")),
    ("SETN", ("XIA2", "Y"), ("XSRA", "A")), ("CLRB", ("XIB", "Y"), ("XIB2", "A")),
    ("CLRN", ("XIB2", "Y"), ("XSRB", "A")),
]

# SR latch nets on met1 tracks above the row
NORTH = [(("XSRA", "Y"), "Q"), (("XSRB", "B"), "Q"), (("XTWIN", "A"), "Q"),
         (("XSRA", "B"), "HIB"), (("XSRB", "Y"), "HIB"), (("XBUF", "A"), "HIB")]


def place_row(c):
    """Copies the kit cells in and places the row. Returns the pin finder."""
    return kit_row(c, ROW, ROW_X, ROW_Y, WIDTH, PIN)


def draw_logic(c):
    pin = place_row(c)
    used = {p for _, a, b in JUMPERS for p in (a, b)} | {p for p, _ in NORTH}
    used |= {("XCD1", "A"), ("XCD4", "Y"), ("XIA", "A"), ("XIB", "A"), ("XBUF", "Y")}
    for name, key in used:
        pin_pad(c, *pin(name, key))
    for _, a, b in JUMPERS:
        path(c, "met1", [pin(*a), pin(*b)], 0.23)

    # SR latch tracks
    for (name, key), track in NORTH:
        x, y = pin(name, key)
        stub(c, x, y, TRACK_Y[track])
    for net, first, last in [("Q", ("XSRA", "Y"), ("XTWIN", "A")),
                             ("HIB", ("XSRA", "B"), ("XBUF", "A"))]:
        x1, x2 = pin(*first)[0], pin(*last)[0]
        c.box("met1", x1 - 0.16, TRACK_Y[net] - 0.13, x2 + 0.16, TRACK_Y[net] + 0.13)
    stub(c, pin("XBUF", "Y")[0], ROW_Y + 1.19, ROW_Y + 4.5, track=False)      # HI

    # clocks down to their buses, on met2
    stub(c, pin("XCD1", "A")[0], ROW_Y + 1.19, Y_CLK + 0.2, track=False)
    stub(c, pin("XCD4", "Y")[0], ROW_Y + 1.19, Y_CLKD + 0.2, track=False)

    # OA and OB through met3 to the precharge buses
    for name in ("XIA", "XIB"):
        x, y = pin(name, "A")
        stub(c, x, y, y - 0.8, track=False)
        c.via("met2", "met3", x - 0.2, y - 1.0, x + 0.2, y - 0.6)
        c.box("met3", x - 0.2, Y_LP + 0.01, x + 0.2, y - 0.6)
        c.via("met2", "met3", x - 0.2, Y_LP + 0.01, x + 0.2, Y_LP + 0.41)
    return pin


# ---------------------------------------------------------------------------
# Input network of INN: two resistors and the hold capacitor
# ---------------------------------------------------------------------------
def draw_network(c):
    a = AXIS

    # hold capacitor, GN on the bottom plate, the top plate strap up to VSS
    mim_strapped(c, 0.0, 0.0, 20.0, 20.0, bare=0.14)
    c.box("met3", a + SPLIT - 0.2, 20.0, a + SPLIT + 0.2, Y_TAP)
    c.box("met4", 0.075, 19.8, 0.41, 22.1)
    c.via("met1", "met4", 0.0, 21.5, 0.6, 22.1)

    # XRNA and XRNB, nine units each, GN ends together at the bottom centre
    count = 2 * RES_UNITS
    heads = [res_high_po(c, RES_X + i * RES_PITCH, 0.0, 0.35, RES_L) for i in range(count)]
    for i in range(count - 1):
        if i == RES_UNITS - 1:
            continue
        end = i % 2
        x1, y1, x2, y2 = heads[i][end]
        c.box("met1", x1, (y1 + y2) / 2 - 0.2, heads[i + 1][end][2], (y1 + y2) / 2 + 0.2)

    # GN under the array, on met3 from the bottom plate
    inner = [heads[RES_UNITS - 1][0], heads[RES_UNITS][0]]
    c.box("met3", 19.74, Y_GN_ROUTE, inner[1][2] + 0.01, Y_GN_ROUTE + 0.4)
    c.box("met3", 19.74, Y_GN_ROUTE, 20.14, 0.0)
    for x1, y1, x2, y2 in inner:
        c.box("met3", x1 - 0.01, Y_GN_ROUTE, x2 + 0.01, y1 + 1.5)
        c.via("met1", "met3", x1, y1 + 0.3, x2, y1 + 1.5)

    # INN along the top
    outer = [heads[0][1], heads[count - 1][1]]
    for x1, y1, x2, y2 in outer:
        c.box("met1", x1, y2 - 0.5, x2, Y_INN + 0.4)
    c.box("met1", outer[0][0], Y_INN, outer[1][2], Y_INN + 0.4)


# ---------------------------------------------------------------------------
# Supplies and the top cell
# ---------------------------------------------------------------------------
def draw_supplies(c):
    a = AXIS

    # substrate taps beside the tails, up to the row's VGND
    for x1 in (a - SIDE, a + SIDE - 0.41):
        tap(c, x1, Y_PAIR - 3.0, x1 + 0.41, Y_PAIR + 4.0, "p")
        c.box("met1", x1 + 0.035, Y_PAIR + 3.9, x1 + 0.375, ROW_Y)
    c.box("met1", 0.0, 21.5, a - SIDE + 0.375, 22.1)
    c.box("met1", a - SIDE + 0.035, 21.5, a - SIDE + 0.375, Y_PAIR - 2.9)
    c.box("met1", ROW_X + 18.0, ROW_Y - 0.24, a + SIDE - 0.035, ROW_Y + 0.24)

    # n tap up to the row's VPWR in the gap of a tap cell
    x = ROW_X + 14.95
    c.via("met1", "met2", x - 0.13, Y_NTAP + 0.05, x + 0.13, Y_NTAP + 0.37)
    c.box("met2", x - 0.13, Y_NTAP + 0.05, x + 0.13, ROW_Y + 2.88)
    c.via("met1", "met2", x - 0.13, ROW_Y + 2.56, x + 0.13, ROW_Y + 2.88)


def draw_cmp_out(layout):
    c = Canvas(layout, "cmp_out")
    draw_network(c)
    draw_pair(c)
    draw_latch(c)
    pin = draw_logic(c)
    draw_supplies(c)

    # ports and the internal nets that testbenches probe
    a = AXIS
    mid = {net: [(pin(*p)[0] + pin(*q)[0]) / 2, ROW_Y + 1.19] for net, p, q in JUMPERS}
    top = Y_LN + 1.0
    labels = [
        ("INP", "met3", a - SPLIT, Y_TAP), ("INN", "met1", 40.0, Y_INN + 0.2),
        ("CLK", "met2", a - 8.0, Y_CLK + 0.2), ("HI", "met2", pin("XBUF", "Y")[0], ROW_Y + 4.4),
        ("VDD", "met1", a, ROW_Y + 2.72), ("VSS", "met1", a, ROW_Y),
        ("GN", "met3", a + SPLIT, Y_TAP), ("OA", "met2", a - 1.28, top + 0.475),
        ("OB", "met2", a + 1.22, top + 0.475), ("DP", "met2", a - 1.0, Y_PAIR + 1.86),
        ("DN", "met2", a + 1.0, Y_PAIR + 1.16), ("SRC", "met2", a - 3.0, Y_PAIR + 0.21),
        ("CLKD", "met2", a - 3.0, Y_CLKD + 0.2), ("Q", "met1", a + 3.0, TRACK_Y["Q"]),
        ("HIB", "met1", a + 3.0, TRACK_Y["HIB"]), ("QLOAD", "li", *pin("XTWIN", "Y")),
    ] + [(net, "met1", x, y) for net, (x, y) in mid.items()]
    for net, layer, x, y in labels:
        c.label(layer, net, x, y)
    return c


if __name__ == "__main__":
    main("cmp_out", draw_cmp_out)
