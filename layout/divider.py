#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# divider.py  Layout of the gated half-rail divider
# ---------------------------------------------------------------------------
from primitives import (Canvas, Mos, contact, gate_bar, main, mim_strapped, res_high_po, tap,
                        tap_ring)

# ---------------------------------------------------------------------------
# Ladder
# ---------------------------------------------------------------------------
UNIT_W     = 0.35
UNIT_L     = 513.0
PITCH      = 2.11       # 0.84 um between the rpm of neighbours
RING       = 0.41       # substrate ring width
RING_GAP   = 0.5        # rpm to ring

# Upper (T) and lower (B) units in the order T B B T T B B T, so both halves
# share one centroid, between a dummy at each end. Each entry: bottom head
# net, top head net.
UNITS = [
    ("VSS", "VSS"),                                         # dummy
    ("TOP", "NT1"), ("VSS", "NB3"), ("NB2", "NB3"), ("NT2", "NT1"),
    ("NT2", "NT3"), ("NB2", "NB1"), ("VDIV", "NB1"), ("VDIV", "NT3"),
    ("VSS", "VSS"),                                         # dummy
]

# head links: end, first unit, last unit, layer, height above the head's foot
LINKS = [
    (0, 4, 5, "met1", 0.9), (0, 3, 6, "met2", 0.3), (0, 7, 8, "met2", 1.5),
    (1, 2, 3, "met1", 0.9), (1, 6, 7, "met1", 0.9), (1, 1, 4, "met2", 0.3),
    (1, 5, 8, "met2", 0.3),
]

# ---------------------------------------------------------------------------
# Enable and hold capacitor
# ---------------------------------------------------------------------------
CAP        = 20.0
X_INV      = 0.17       # inverter column
X_SWITCH   = 1.5        # XMSW, its nwell 0.34 um from the inverter NMOS
Y_PMOS     = 21.7       # PMOS diffusions
INV_GAP    = 1.0        # PMOS to NMOS diffusion in the inverter column
RAIL_GAP   = 0.4        # PMOS diffusion to the VOUT tap
EDGE       = -1.37      # left edge, the outside of the ring


def head_via(c, head, y):
    x1, _, x2, _ = head
    c.via("met1", "met2", x1, y, x2, y + 0.32)


def draw_ladder(c, y0):
    heads = [res_high_po(c, i * PITCH, y0, UNIT_W, UNIT_L) for i in range(len(UNITS))]
    top = y0 + UNIT_L + 4.32
    ring = tap_ring(c, -0.46 - RING_GAP, y0 - 0.2 - RING_GAP,
                    heads[-1][0][2] + 0.46 + RING_GAP, top + 0.2 + RING_GAP, "p", RING)

    # links, each labelled with its net
    for end, first, last, layer, rise in LINKS:
        a, b = heads[first][end], heads[last][end]
        y = a[1] + rise
        if layer == "met1":
            c.box("met1", a[0], y, b[2], y + 0.4)
        else:
            head_via(c, a, y)
            head_via(c, b, y)
            c.box("met2", a[0], y, b[2], y + 0.32)
        c.label(layer, UNITS[first][end], (a[2] + b[0]) / 2, y + 0.16)

    # dummies and the VSS unit onto the ring
    inner_left, inner_right = ring[0] + RING, ring[2] - RING
    for x1, _, _, y2 in heads[0]:
        c.box("met1", inner_left - 0.1, y2 - 0.4, x1 + UNIT_W, y2)
    for _, _, x2, y2 in heads[-1]:
        c.box("met1", x2 - UNIT_W, y2 - 0.4, inner_right + 0.1, y2)
    x1, y1, x2, _ = heads[2][0]
    c.box("met1", x1, ring[1] + 0.2, x2, y1 + 0.4)
    return heads


def draw_enable(c):
    """Inverter as one column, PMOS below NMOS on a shared gate, and the
    switch to its right in the same nwell. Returns the inverter NMOS and
    the switch."""
    y_nmos = Y_PMOS + 0.42 + INV_GAP
    inv_p = Mos(c, X_INV, Y_PMOS, "p", 0.42, 0.15)
    inv_n = Mos(c, X_INV, y_nmos, "n", 0.42, 0.15)
    switch = Mos(c, X_SWITCH, Y_PMOS, "p", 3.0, 0.35, 2)

    # EN on a bar in the gap, out to the left edge
    gate_x1, gate_x2 = inv_p.span(0, 0)
    c.box("poly", gate_x1, Y_PMOS + 0.42, gate_x2, y_nmos)
    bar_y = Y_PMOS + 0.42 + INV_GAP / 2 - 0.165
    en = gate_bar(c, X_INV - 0.9, gate_x2, bar_y)
    contact(c, en, bar_y - 0.01, bar_y + 0.34, X_INV - 0.9, X_INV - 0.47)
    c.box("met1", EDGE, bar_y - 0.01, X_INV - 0.47, bar_y + 0.34)

    # ENB from the drains up to the switch gate on met2
    drain = inv_p.strips[1]
    c.box("met1", drain - 0.13, Y_PMOS, drain + 0.13, y_nmos + 0.42)
    c.via("met1", "met2", drain - 0.13, bar_y, drain + 0.13, bar_y + 0.32)
    gate = switch.bar(c, 0, 1, "top", to=drain - 0.13)
    pad = switch.pad(c, gate, drain - 0.13, drain + 0.27)
    c.via("met1", "met2", drain - 0.13, pad[1], drain + 0.13, pad[3])
    c.box("met2", drain - 0.13, bar_y, drain + 0.13, pad[3])

    # one psdm over both PMOS, as theirs would stand 0.31 um apart
    c.box("psdm", inv_p.x2, Y_PMOS - 0.125, switch.x, Y_PMOS + 0.545)

    # VOUT tap and rail under the PMOS row
    rail_top = Y_PMOS - RAIL_GAP
    tap(c, EDGE + 0.4, rail_top - 0.41, switch.x2 + 0.3, rail_top, "n")
    c.box("nwell", EDGE + 0.22, rail_top - 0.59, switch.x2 + 0.48, Y_PMOS + 0.6)
    for dev, strip in [(inv_p, 0), (switch, 0), (switch, 2)]:
        x = dev.strips[strip]
        c.box("met1", x - 0.13, rail_top - 0.1, x + 0.13, Y_PMOS)
    return inv_n, switch


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
def draw_divider(layout):
    c = Canvas(layout, "divider")
    inv_n, switch = draw_enable(c)
    ring_bottom = Y_PMOS + 4.2
    heads = draw_ladder(c, ring_bottom + RING + RING_GAP + 0.2)

    # inverter NMOS source up to the ring
    x = inv_n.strips[0]
    c.box("met1", x - 0.13, inv_n.y + 0.42, x + 0.13, ring_bottom + 0.2)

    # TOP from the switch drain to the first upper unit
    x = switch.strips[1]
    switch.strip_via(c, 1, Y_PMOS + 2.5, Y_PMOS + 2.82)
    c.box("met2", x - 0.13, Y_PMOS + 2.5, x + 0.13, heads[1][0][1] + 0.62)
    head_via(c, heads[1][0], heads[1][0][1] + 0.3)

    # hold capacitor, drawn as the rail comparator's so that VDIV and GN
    # carry the same plate parasitics, top plate strap up to the ring
    bare = mim_strapped(c, 0, 0, CAP, CAP)
    c.box("met4", 0.075, CAP - 1.0, 0.41, ring_bottom + 0.5)
    c.via("met1", "met4", 0.0, ring_bottom - 0.1, 0.6, ring_bottom + 0.5)
    c.via("met2", "met3", bare[0], CAP - 1.5, bare[2], CAP)
    vdiv_y = heads[7][0][1] + 1.5
    c.box("met2", bare[0], CAP - 1.5, bare[2], vdiv_y + 0.32)
    c.box("met2", heads[8][0][2], vdiv_y, bare[2], vdiv_y + 0.32)

    # ports and the internal net TOP
    labels = [
        ("VOUT", "met1", EDGE + 0.8, Y_PMOS - RAIL_GAP - 0.2),
        ("EN",   "met1", EDGE + 0.3, Y_PMOS + 0.42 + INV_GAP / 2),
        ("VDIV", "met2", (bare[0] + bare[2]) / 2, CAP + 2.0),
        ("VSS",  "met1", 5.0, ring_bottom + 0.2),
        ("TOP",  "met2", switch.strips[1], Y_PMOS + 3.8),
    ]
    for net, layer, lx, ly in labels:
        c.label(layer, net, lx, ly)
    return c


if __name__ == "__main__":
    main("divider", draw_divider)
