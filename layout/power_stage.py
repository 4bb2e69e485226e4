#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# power_stage.py  Layout of the boost switches and damping switch
# ---------------------------------------------------------------------------
from primitives import (Canvas, ENDCAP, GATE_BAR, Mos, contact, gate_bar, main,
                        mim, res_high_po, snap, tap, tap_ring)

FINGER     = 5.0      # finger width
GATE_CLEAR = 0.34     # diffusion to a bar that gates of another net stop short of
TAP_WIDTH  = 0.6      # tap ring and tap strip
TAP_GAP    = 0.55     # diffusion or gate bar to a tap
RING_GAP   = 1.0      # row end to the ring

# PMOS unit, strips VOUT | LX | VSTO | LX | VSTO | LX | VSTO | LX | VOUT
PMOS_UNIT  = [("GPO", 0.25)] + [("GPS", 0.2)] * 6 + [("GPO", 0.25)]
UNITS      = 25       # per row
PAIRS      = 4        # mirrored row pairs, 8 rows of 200 fingers
N_ROW      = 200      # MN fingers per row, 2 rows
MD_W       = 2.0      # MD fingers
MD_NF      = 4

# met2 bars over a row, from the diffusion edge facing away from the shared bar
P_BARS     = [("VOUT", 0.1, 1.1), ("VSTO", 1.4, 2.8), ("LX", 3.1, 4.9)]
N_BARS     = [("VSS", 0.1, 2.35), ("LX", 2.65, 4.9)]

# met3 strap group over the arrays: net over the PMOS, net over the NMOS, x, width
STRAPS     = [("LX", "LX", 0.0, 3.6), ("VSTO", "VSS", 4.2, 2.6), ("VOUT", "VSS", 7.4, 2.6)]
GROUP      = 10.6
GROUPS     = 10

X0         = 6.0      # left end of every switch row


def p_net(strip):
    return "VOUT" if strip % 8 == 0 else "LX" if strip % 2 else "VSTO"


def n_net(strip):
    return "LX" if strip % 2 else "VSS"


def strap(c, li, metal, met1_from, met2_from):
    """Gate bar contact strapped by met1 and met2 over metal = (y1, y2). The
    met1 runs back to met1_from and the met2 on to met2_from."""
    y1, y2 = metal
    x2 = li[2]
    contact(c, li, y1, y2, met1_from)
    c.cuts("via1", met1_from + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085)
    c.box("met2", met2_from, y1, x2, y2)


def switch_row(layout, name, kind, lengths, reach, bars, net_of):
    """One row of switch fingers, diffusion from (0, 0), with its met2 bars."""
    c = Canvas(layout, name)
    mos = Mos(c, 0, 0, kind, FINGER, lengths, reach=reach)
    for net, y1, y2 in bars:
        c.box("met2", mos.strips[0] - 0.13, y1, mos.strips[-1] + 0.13, y2)
        for strip in range(mos.nf + 1):
            if net_of(strip) == net:
                mos.strip_via(c, strip, y1, y2)
    return c, mos


def row_bars(bars, x1, x2, y, mirror):
    """Absolute met2 bars of a placed row as (net, x1, x2, y1, y2)."""
    out = []
    for net, b1, b2 in bars:
        if mirror:
            b1, b2 = FINGER - b2, FINGER - b1
        out.append((net, x1, x2, y + b1, y + b2))
    return out


def overlap(a, b):
    return max(a[0], b[0]), min(a[1], b[1])


def draw_power_stage(layout):
    c = Canvas(layout, "power_stage")

    # MN and GPO gates reach up to the bar above, GPS gates down to the bar below
    up, down = (ENDCAP, GATE_CLEAR + GATE_BAR), (GATE_CLEAR + GATE_BAR, ENDCAP)
    fingers = PMOS_UNIT * UNITS
    prow, p = switch_row(layout, "power_stage_prow", "p", [l for _, l in fingers],
                         [up if net == "GPO" else down for net, _ in fingers], P_BARS, p_net)
    nrow, n = switch_row(layout, "power_stage_nrow", "n", [0.15] * N_ROW,
                         [up] * N_ROW, N_BARS, n_net)
    ring_x1, ring_x2 = X0 - RING_GAP, X0 + snap(p.x2) + RING_GAP

    # vertical plan, bottom up
    rail_top   = 4.0      # VSS rail
    slab_top   = 49.5     # XCLX bottom plate, widened into a VSS slab
    lx_bottom  = 47.0     # LX plane over MN
    n_ring_y1  = 55.0     # inner edge of the p-tap ring
    bars = []             # met2 row bars as (net, x1, x2, y1, y2)

    # MN, two mirrored rows sharing the GN bar
    ya = n_ring_y1 + TAP_GAP
    gn_bar = ya + FINGER + GATE_CLEAR
    yb = gn_bar + GATE_BAR + GATE_CLEAR
    n_ring_y2 = yb + FINGER + TAP_GAP
    c.place(nrow, X0, ya)
    c.place(nrow, X0, yb + FINGER, "x")
    x_n1, x_n2 = X0 + n.strips[0] - 0.13, X0 + n.strips[-1] + 0.13
    bars += row_bars(N_BARS, x_n1, x_n2, ya, False)
    bars += row_bars(N_BARS, x_n1, x_n2, yb, True)
    middle = gn_bar + GATE_BAR / 2
    gn_metal = (middle - 0.3, middle + 0.3)
    gx1, gx2 = n.span(0, N_ROW - 1)
    strap(c, gate_bar(c, X0 + gx1, X0 + gx2, gn_bar), gn_metal, ring_x1 + 0.2, 0.4)
    gn_pad = (0.4, middle - 1.5, 3.8, middle + 1.5)
    c.box("met2", *gn_pad)
    c.box("met3", *gn_pad)
    c.cuts("via2", 0.4 + 0.085, gn_metal[0] + 0.085, 3.8 - 0.085, gn_metal[1] - 0.085)

    n_outer = tap_ring(c, ring_x1, n_ring_y1, ring_x2, n_ring_y2, "p", TAP_WIDTH)

    # MD beside MN, under the last LX strap, strips VIN | LX | VIN | LX | VIN
    md_x = X0 + (GROUPS - 1) * GROUP + STRAPS[0][2] + 2.0
    md_y = ya + 2.0
    md = Mos(c, md_x, md_y, "n", MD_W, 0.15, nf=MD_NF)
    md_gate = md.bar(c, 0, MD_NF - 1, "top", GATE_CLEAR, 0.71)
    middle = (md_gate[1] + md_gate[3]) / 2
    md_metal = (middle - 0.175, middle + 0.325)
    strap(c, md_gate, md_metal, md_gate[0], md_gate[0])
    sources, drains = md.strips[0::2], md.strips[1::2]

    # drains straight up into the LX strap through one met2 plate
    for strip in range(1, MD_NF, 2):
        md.strip_via(c, strip, md_y, md_y + MD_W)
    c.via("met2", "met3", drains[0] - 0.13, md_y, drains[-1] + 0.13, md_y + MD_W)

    # sources down to a met1 bar on the VIN wire
    pad_x1, pad_x2 = ring_x2 + TAP_WIDTH + 1.2, ring_x2 + TAP_WIDTH + 4.7
    vin_wire = (md_y - 1.6, md_y - 0.4)
    for source in sources:
        c.box("met1", source - 0.13, vin_wire[0], source + 0.13, md_y)
    c.via("met1", "met2", sources[0] - 0.13, vin_wire[0], sources[-1] + 0.13, vin_wire[1])
    c.box("met2", sources[0] - 0.13, vin_wire[0], pad_x2, vin_wire[1])
    vin_pad = (pad_x1, vin_wire[0] - 1.5, pad_x2, vin_wire[1])
    c.box("met2", *vin_pad)
    c.via("met2", "met3", *vin_pad)
    c.box("met2", md_gate[0], md_metal[0], pad_x2, md_metal[1])

    # The GD pad sits low on its wire, which keeps the port where the level
    # above expects it.
    gd_pad = (pad_x1, md_metal[1] - 1.4, pad_x2, md_metal[1] + 0.6)
    c.via("met2", "met3", *gd_pad)

    # MPO and MPS, mirrored row pairs around a shared GPO bar
    p_ring_y1 = n_ring_y2 + TAP_WIDTH + 2.5
    base = p_ring_y1 + TAP_GAP
    x_p1, x_p2 = X0 + p.strips[0] - 0.13, X0 + p.strips[-1] + 0.13
    gpo = [i for i, (net, _) in enumerate(fingers) if net == "GPO"]
    gps = [i for i, (net, _) in enumerate(fingers) if net == "GPS"]
    gpo_x = [X0 + x for x in p.span(gpo[0], gpo[-1])]
    gps_x = [X0 + x for x in p.span(gps[0], gps[-1])]
    gpo_spine, gps_spine = (0.4, 1.6), (2.2, 3.4)
    gpo_rows, gps_rows = [], []
    for pair in range(PAIRS):
        ya = base + GATE_BAR + GATE_CLEAR
        gpo_bar = ya + FINGER + GATE_CLEAR
        yb = gpo_bar + GATE_BAR + GATE_CLEAR
        gps_top = yb + FINGER + GATE_CLEAR
        c.place(prow, X0, ya)
        c.place(prow, X0, yb + FINGER, "x")
        bars += row_bars(P_BARS, x_p1, x_p2, ya, False)
        bars += row_bars(P_BARS, x_p1, x_p2, yb, True)

        middle = gpo_bar + GATE_BAR / 2
        gpo_rows.append((middle - 0.3, middle + 0.3))
        gps_rows.append((base + GATE_BAR / 2 - 0.575, base + GATE_BAR / 2 + 0.175))
        gps_rows.append((gps_top + GATE_BAR / 2 - 0.175, gps_top + GATE_BAR / 2 + 0.575))
        strap(c, gate_bar(c, *gpo_x, gpo_bar), gpo_rows[-1], ring_x1 + 0.2, gpo_spine[0])
        strap(c, gate_bar(c, *gps_x, base), gps_rows[-2], ring_x1 + 0.2, gps_spine[0])
        strap(c, gate_bar(c, *gps_x, gps_top), gps_rows[-1], ring_x1 + 0.2, gps_spine[0])

        top_edge = gps_top + GATE_BAR
        if pair < PAIRS - 1:
            y = top_edge + TAP_GAP
            tap(c, ring_x1, y, ring_x2, y + TAP_WIDTH, "n", lap=0.2)
        base = top_edge + 2 * TAP_GAP + TAP_WIDTH
    p_ring_y2 = top_edge + TAP_GAP
    p_outer = tap_ring(c, ring_x1, p_ring_y1, ring_x2, p_ring_y2, "n", TAP_WIDTH)

    for spine, rows in ((gpo_spine, gpo_rows), (gps_spine, gps_rows)):
        c.box("met3", spine[0], rows[0][0], spine[1], rows[-1][1])
        for y1, y2 in rows:
            c.cuts("via2", spine[0] + 0.085, y1 + 0.085, spine[1] - 0.085, y2 - 0.085)

    # met3 straps across the rows
    lx_plane   = (lx_bottom, n_outer[3])
    vout_plane = (p_outer[1], p_outer[3] + 6.0)
    vsto_bar   = (vout_plane[1] + 1.0, vout_plane[1] + 6.0)
    reach = {
        "LX":   (slab_top + 0.6, p_outer[3]),
        "VSS":  (slab_top - 0.5, n_outer[3] + 0.3),
        "VOUT": (p_outer[1] - 0.6, vout_plane[1] - 0.3),
        "VSTO": (p_outer[1] - 0.6, vsto_bar[1] - 0.3),
    }
    straps = []           # (net, x1, x2, y1, y2)
    for group in range(GROUPS):
        gx = X0 + 0.4 + group * GROUP
        for p_net_name, n_net_name, dx, width in STRAPS:
            for net in sorted({p_net_name, n_net_name}):
                straps.append((net, gx + dx, gx + dx + width, *reach[net]))
    for net, x1, x2, y1, y2 in straps:
        c.box("met3", x1, y1, x2, y2)

    # Straps to row bars, rings and met4. LX reaches met4 only over MN,
    # because the VOUT plane covers the PMOS rows.
    for net, sx1, sx2, sy1, sy2 in straps:
        for bar_net, bx1, bx2, by1, by2 in bars:
            x1, x2 = overlap((sx1, sx2), (bx1, bx2))
            if bar_net == net and x2 - x1 > 0.5 and sy1 < by1 and by2 < sy2:
                plane = net == "VOUT" or (net == "LX" and by2 < lx_plane[1])
                c.via("met2", "met4" if plane else "met3", x1, by1, x2, by2)
        if net == "VSS":
            for ring_y in (n_outer[1], n_outer[3] - TAP_WIDTH):
                c.via("met1", "met3", sx1, ring_y + 0.035, sx2, ring_y + TAP_WIDTH - 0.035)
        if net == "VOUT":
            for ring_y in (p_outer[1], p_outer[3] - TAP_WIDTH):
                c.via("met1", "met3", sx1, ring_y + 0.035, sx2, ring_y + TAP_WIDTH - 0.035)
            c.via("met3", "met4", sx1, p_outer[3] + 1.0, sx2, sy2)
        if net == "VSTO":
            c.via("met3", "met4", sx1, vsto_bar[0], sx2, sy2)
        if net == "LX":
            c.via("met3", "met4", sx1, sy1, sx2, sy1 + 2.9)

    x_left = X0 + 0.4
    x_right = X0 + 0.4 + (GROUPS - 1) * GROUP + STRAPS[-1][2] + STRAPS[-1][3]
    c.box("met4", x_left, lx_plane[0], x_right, lx_plane[1])
    c.box("met4", x_left, vsto_bar[0], x_right, vsto_bar[1])

    # Capacitors with a via3 every 6 um. A full via3 array on the 224 um
    # plate is some 300,000 cuts, which slows DRC and extraction for no gain
    # at these currents.
    clx = (40.0, 6.0, 40.0)
    cdec = (p_outer[2] + 8.6, 13.0, 224.0)
    cdms = (8.0, vsto_bar[1] + 2.0, 100.0)
    cdmo = (cdec[0] + cdec[2] + 2.0, 14.0, 158.0)
    for x, y, size in (clx, cdec, cdms, cdmo):
        mim(c, x, y, size, size, bare=0.14, pitch=6.0)
    top_y = cdms[1] + cdms[2] + 10.0
    right = cdmo[0] + 160.5

    # XCLX, LX top plate into the LX plane, bottom plate grown into a VSS slab
    c.box("met3", 0.4, 0.0, p_outer[2], slab_top)
    c.box("met4", clx[0] + 0.07, clx[1] + 0.07, clx[0] + clx[2] - 0.07, lx_bottom + 1.0)

    # XCDEC, VOUT top plate to the VOUT plane, bottom plate from rail to rail
    c.box("met3", cdec[0] - 0.14, 0.0, cdec[0] + cdec[2] + 0.14, top_y)
    c.box("met4", x_left, vout_plane[0], cdec[0] + 1.0, vout_plane[1])

    # XCDMS, VSTO top plate to the VSTO bar, DMPS plate up to XRDMS
    c.box("met4", cdms[0] + 0.07, vsto_bar[0], cdms[0] + cdms[2] - 0.07, cdms[1] + 1.0)
    rdms = (3.0, cdms[1] + cdms[2] + 1.5, 110.0)
    low, high = res_high_po(c, rdms[0], rdms[1], rdms[2], 1.0)
    c.box("met3", rdms[0], cdms[1] + cdms[2], rdms[0] + rdms[2], low[3])
    c.via("met1", "met3", *low)
    c.via("met1", "met3", *high)
    c.box("met3", rdms[0], high[1], cdec[0], top_y)

    # XCDMO, VOUT top plate bridged from XCDEC, DMPO plate down to XRDMO
    c.box("met4", cdec[0] + cdec[2] - 1.0, cdmo[1] + 6.0, cdmo[0] + 1.0,
          cdmo[1] + cdmo[2] - 6.0)
    rdmo = (cdmo[0], rail_top + 0.5, 160.0)
    low, high = res_high_po(c, rdmo[0], rdmo[1], rdmo[2], 1.0)
    c.via("met1", "met3", *low)
    c.via("met1", "met3", *high)
    c.box("met3", rdmo[0], high[1], rdmo[0] + rdmo[2], cdmo[1])
    c.box("met3", 0.4, 0.0, right, rail_top)
    c.box("met3", rdmo[0], rail_top, rdmo[0] + rdmo[2], low[3])

    # ports
    c.label("met4", "LX", x_left + 2.0, lx_bottom + 3.0)
    c.label("met3", "VIN", (vin_pad[0] + vin_pad[2]) / 2, (vin_pad[1] + vin_pad[3]) / 2)
    c.label("met4", "VOUT", x_left + 2.0, vout_plane[1] - 2.5)
    c.label("met4", "VSTO", x_left + 2.0, sum(vsto_bar) / 2)
    c.label("met3", "VSS", 2.0, rail_top / 2)
    c.label("met3", "GN", 2.0, (gn_pad[1] + gn_pad[3]) / 2)
    c.label("met3", "GPO", sum(gpo_spine) / 2, gpo_rows[0][0] + 0.5)
    c.label("met3", "GPS", sum(gps_spine) / 2, gps_rows[0][0] + 0.5)
    c.label("met3", "GD", (gd_pad[0] + gd_pad[2]) / 2, (gd_pad[1] + gd_pad[3]) / 2)
    c.label("met3", "DMPO", cdmo[0] + cdmo[2] / 2, (rdmo[1] + cdmo[1]) / 2 + 2.5)
    c.label("met3", "DMPS", cdms[0] + cdms[2] / 2, cdms[1] + cdms[2] + 0.8)
    return c


if __name__ == "__main__":
    main("power_stage", draw_power_stage)
