#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# divider.py  Layout of the gated half-rail divider
# ---------------------------------------------------------------------------
from primitives import (Canvas, Mos, contact, gate_bar, main, mim_strapped, res_high_po, tap,
                        tap_ring)

# ---------------------------------------------------------------------------
# Ladder
# ---------------------------------------------------------------------------
RES_W      = 0.35
RES_L      = 57.0       # segment, as the rail comparator draws its INN network
SEGMENTS   = 9          # segments in series a 513 um unit
DUMMIES    = 1          # dummy segments at each end of the row
RES_X      = 23.4       # left dummy, the ring clear of the capacitor plate
PITCH      = 2.11       # 0.84 um between the rpm of neighbours
RING       = 0.41       # substrate ring width
RING_GAP   = 0.5        # rpm to ring
RING_LOW   = -2.0       # inner edge of the ring under the VDIV route
Y_VDIV     = -0.94      # VDIV route under the row, as GN runs in the comparator
TOP_RISE   = 1.5        # met2 tracks over the top heads
FOOT_RISE  = 0.3        # met2 tracks over the bottom heads

# Upper (T) and lower (B) units in the order T B B T T B B T, so both halves
# share one centroid. Each unit runs as a serpentine from its left segment
# to its right one. Entry: left net, right net, end of the left net (0 at
# the bottom, 1 at the top).
UNITS = [
    ("NT3",  "VDIV", 1),    # XRT4
    ("VDIV", "NB1",  0),    # XRB1
    ("NB1",  "NB2",  1),    # XRB2
    ("NT3",  "NT2",  1),    # XRT3
    ("NT2",  "NT1",  0),    # XRT2
    ("NB2",  "NB3",  0),    # XRB3
    ("NB3",  "VSS",  1),    # XRB4
    ("NT1",  "TOP",  1),    # XRT1
]

# ---------------------------------------------------------------------------
# Enable and hold capacitor
# ---------------------------------------------------------------------------
CAP        = 20.0
X_INV      = 1.54       # inverter column, from the enable's left edge
X_SWITCH   = 2.87       # XMSW, its nwell 0.34 um from the inverter NMOS
Y_PMOS     = 2.0        # PMOS diffusions
INV_GAP    = 1.0        # PMOS to NMOS diffusion in the inverter column
RAIL_GAP   = 0.4        # PMOS diffusion to the VOUT tap
ENABLE_GAP = 0.6        # ring to the enable's left edge


def head_via(c, head, y):
    x1, _, x2, _ = head
    c.via("met1", "met2", x1, y, x2, y + 0.32)


def link(c, first, last, net):
    """met1 bar across the middle of two neighbouring heads."""
    y = (first[1] + first[3]) / 2
    c.box("met1", first[0], y - 0.2, last[2], y + 0.2)
    if net:
        c.label("met1", net, (first[2] + last[0]) / 2, y)


def track(c, first, last, rise, net):
    """met2 track between two heads, rise above their feet."""
    y = first[1] + rise
    head_via(c, first, y)
    head_via(c, last, y)
    c.box("met2", first[0], y, last[2], y + 0.32)
    c.label("met2", net, (first[2] + last[0]) / 2, y + 0.16)


# ---------------------------------------------------------------------------
# Ladder
# ---------------------------------------------------------------------------
def draw_ladder(c):
    """Draws the row and its ring, links the units and returns the ring and
    each net's unit ends as (head, end)."""
    count = len(UNITS) * SEGMENTS + 2 * DUMMIES
    heads = [res_high_po(c, RES_X + i * PITCH, 0.0, RES_W, RES_L) for i in range(count)]
    top = RES_L + 4.32
    ring = tap_ring(c, RES_X - 0.46 - RING_GAP, RING_LOW,
                    heads[-1][0][2] + 0.46 + RING_GAP, top + 0.2 + RING_GAP, "p", RING)

    # serpentines
    ends = {}
    for unit, (left, right, start) in enumerate(UNITS):
        first = DUMMIES + unit * SEGMENTS
        for k in range(SEGMENTS - 1):
            end = 1 - start if k % 2 == 0 else start
            link(c, heads[first + k][end], heads[first + k + 1][end], "")
        last = first + SEGMENTS - 1
        ends.setdefault(left, []).append((first, start))
        ends.setdefault(right, []).append((last, 1 - start))

    # joins between units, met1 where the ends are neighbours
    for net, pair in ends.items():
        if len(pair) != 2 or net == "VDIV":
            continue
        (a, end_a), (b, end_b) = sorted(pair)
        if end_a != end_b:
            raise ValueError(f"{net} joins a top end to a bottom end")
        if b == a + 1:
            link(c, heads[a][end_a], heads[b][end_b], net)
        else:
            track(c, heads[a][end_a], heads[b][end_b], TOP_RISE if end_a else FOOT_RISE, net)

    # dummies onto the ring
    inner_left, inner_right = ring[0] + RING, ring[2] - RING
    for column in range(DUMMIES):
        for x1, _, _, y2 in heads[column]:
            c.box("met1", inner_left - 0.1, y2 - 0.4, x1 + RES_W, y2)
        for _, _, x2, y2 in heads[count - 1 - column]:
            c.box("met1", x2 - RES_W, y2 - 0.4, inner_right + 0.1, y2)

    # lower end of XRB4 onto the ring
    column, end = ends["VSS"][0]
    x1, y1, x2, _ = heads[column][end]
    c.box("met1", x1, ring[1] + 0.2, x2, y1 + 0.4)

    return ring, {net: [heads[i][end] for i, end in pair] for net, pair in ends.items()}


# ---------------------------------------------------------------------------
# Enable
# ---------------------------------------------------------------------------
def draw_enable(c, edge):
    """Inverter as one column, PMOS below NMOS on a shared gate, and the
    switch to its right in the same nwell, all right of x = edge. Returns
    the inverter NMOS, the switch and the EN bar's height."""
    x_inv, x_switch = edge + X_INV, edge + X_SWITCH
    y_nmos = Y_PMOS + 0.42 + INV_GAP
    inv_p = Mos(c, x_inv, Y_PMOS, "p", 0.42, 0.15)
    inv_n = Mos(c, x_inv, y_nmos, "n", 0.42, 0.15)
    switch = Mos(c, x_switch, Y_PMOS, "p", 3.0, 0.35, 2)

    # EN on a bar in the gap, out to the left edge
    gate_x1, gate_x2 = inv_p.span(0, 0)
    c.box("poly", gate_x1, Y_PMOS + 0.42, gate_x2, y_nmos)
    bar_y = Y_PMOS + 0.42 + INV_GAP / 2 - 0.165
    en = gate_bar(c, x_inv - 0.9, gate_x2, bar_y)
    contact(c, en, bar_y - 0.01, bar_y + 0.34, x_inv - 0.9, x_inv - 0.47)
    c.box("met1", edge, bar_y - 0.01, x_inv - 0.47, bar_y + 0.34)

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
    tap(c, edge + 0.4, rail_top - 0.41, switch.x2 + 0.3, rail_top, "n")
    c.box("nwell", edge + 0.22, rail_top - 0.59, switch.x2 + 0.48, Y_PMOS + 0.6)
    for dev, strip in [(inv_p, 0), (switch, 0), (switch, 2)]:
        x = dev.strips[strip]
        c.box("met1", x - 0.13, rail_top - 0.1, x + 0.13, Y_PMOS)
    return inv_n, switch, bar_y


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
def draw_divider(layout):
    c = Canvas(layout, "divider")
    ring, ends = draw_ladder(c)
    edge = ring[2] + ENABLE_GAP
    inv_n, switch, bar_y = draw_enable(c, edge)

    # inverter NMOS source across to the ring
    x = inv_n.strips[0]
    y = inv_n.y + 0.42
    c.box("met1", x - 0.13, y, x + 0.13, y + 0.6)
    c.box("met1", ring[2] - 0.2, y + 0.3, x + 0.13, y + 0.6)

    # TOP from the switch drain to the last upper unit, under the enable
    head = ends["TOP"][0]
    y = head[1] + FOOT_RISE
    x = switch.strips[1]
    head_via(c, head, y)
    switch.strip_via(c, 1, Y_PMOS + 0.05, Y_PMOS + 0.37)
    c.box("met2", head[0], y, x + 0.13, y + 0.32)
    c.box("met2", x - 0.13, y, x + 0.13, Y_PMOS + 0.37)

    # Hold capacitor, drawn as the rail comparator's with VDIV on met3 under
    # the row, so that VDIV and GN carry the same plate and route parasitics.
    mim_strapped(c, 0, 0, CAP, CAP)
    plate = CAP + 1.5
    inner = ends["VDIV"]
    c.box("met3", plate - 0.4, Y_VDIV, max(h[2] for h in inner) + 0.01, Y_VDIV + 0.4)
    c.box("met3", plate - 0.4, Y_VDIV, plate, 0.0)
    for x1, y1, x2, _ in inner:
        c.box("met3", x1 - 0.01, Y_VDIV, x2 + 0.01, y1 + 1.5)
        c.via("met1", "met3", x1, y1 + 0.3, x2, y1 + 1.5)

    # top plate strap up to VSS, across to the ring
    c.box("met4", 0.075, CAP - 0.2, 0.41, CAP + 2.1)
    c.via("met1", "met4", 0.0, CAP + 1.5, 0.6, CAP + 2.1)
    c.box("met1", 0.0, CAP + 1.5, ring[0] + 0.2, CAP + 2.1)

    # ports and the internal net TOP
    labels = [
        ("VOUT", "met1", edge + 0.8, Y_PMOS - RAIL_GAP - 0.2),
        ("EN",   "met1", edge + 0.3, bar_y + 0.165),
        ("VDIV", "met3", plate - 0.2, Y_VDIV + 0.2),
        ("VSS",  "met1", ring[0] + RING / 2, CAP + 1.8),
        ("TOP",  "met2", (head[2] + x) / 2, y + 0.16),
    ]
    for net, layer, lx, ly in labels:
        c.label(layer, net, lx, ly)
    return c


if __name__ == "__main__":
    main("divider", draw_divider)
