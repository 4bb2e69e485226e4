#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py  Layout of the power stage, gate drivers and ZCS comparator
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut: size, space
CUTS = {
    "licon": (0.17, 0.17),
    "mcon":  (0.17, 0.19),
    "via1":  (0.15, 0.17),
    "via2":  (0.20, 0.20),
    "via3":  (0.20, 0.20),
}

# cut: enclosure by the metals across a rectangle, along it
ENCLOSURE = {
    "mcon": (0.03, 0.06),
    "via1": (0.055, 0.085),
    "via2": (0.065, 0.085),
    "via3": (0.065, 0.09),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}

SD       = 0.33     # source or drain strip between gates
SD_END   = 0.31     # outer strips
ENDCAP   = 0.13     # poly past the diffusion
GATE_BAR = 0.33     # contacted poly bar
IMPLANT  = 0.125
WELL     = 0.18
HEAD     = 2.16     # contact head of a precision resistor


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ===========================================================================
# Primitives
# ===========================================================================
class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def cuts(self, layer, x1, y1, x2, y2, space=None):
        """Centred array of cuts filling the rectangle, at least one."""
        size = CUTS[layer][0]
        space = space or CUTS[layer][1]
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = snap((x1 + x2 - (nx * pitch - space)) / 2)
        y0 = snap((y1 + y2 - (ny * pitch - space)) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, x0 + i * pitch, y0 + j * pitch,
                         x0 + i * pitch + size, y0 + j * pitch + size)

    def via(self, lower, upper, x1, y1, x2, y2):
        """Metal on every level from lower to upper over the rectangle, joined
        by cut arrays. Cuts take the smaller enclosure across the rectangle,
        so that a via1 fits on a 0.26 um strip."""
        levels = STACK[STACK.index(lower):STACK.index(upper) + 1]
        for level in levels:
            self.box(level, x1, y1, x2, y2)
        for level in levels[:-1]:
            cut = CUT_ABOVE[level]
            across, along = ENCLOSURE[cut]
            mx, my = (across, along) if x2 - x1 <= y2 - y1 else (along, across)
            size = CUTS[cut][0]
            if x2 - x1 < size + 2 * mx - 1e-6 or y2 - y1 < size + 2 * my - 1e-6:
                raise ValueError(f"{cut} does not fit in {x2 - x1:.3f} x {y2 - y1:.3f} um")
            self.cuts(cut, x1 + mx, y1 + my, x2 - mx, y2 - my)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(
            db.DText(text, db.DTrans(snap(x), snap(y))))

    def place(self, child, x, y, mirror=""):
        """Instance of a Canvas or a cell, mirrored about the x or y axis if asked."""
        cell = child.cell if isinstance(child, Canvas) else child
        code = {"": db.DTrans.R0, "x": db.DTrans.M0, "y": db.DTrans.M90}[mirror]
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(code, snap(x), snap(y))))


class Mos:
    """Fingered MOSFET, strips numbered from the left. Every strip carries
    licon and li, and mcon and met1 if full. Gate lengths and the poly reach
    (below, above) the diffusion may be given per finger."""

    def __init__(self, c, x, y, kind, w, l, nf=1, sd=SD, end=SD_END, reach=None,
                 vt="", full=True):
        self.x, self.y, self.w, self.kind, self.full = x, y, w, kind, full
        self.lengths = list(l) if isinstance(l, list) else [l] * nf
        self.nf = len(self.lengths)
        # a p-type poly contact keeps 0.235 um from its diffusion
        self.endcap = ENDCAP + (0.025 if kind == "p" else 0)
        self.reach = reach or [(self.endcap, self.endcap)] * self.nf
        self.x2 = x + 2 * end + sum(self.lengths) + (self.nf - 1) * sd
        self.bars = []

        c.box("diff", x, y, self.x2, y + w)
        implant = "nsdm" if kind == "n" else "psdm"
        c.box(implant, x - IMPLANT, y - IMPLANT, self.x2 + IMPLANT, y + w + IMPLANT)
        if kind == "p":
            c.box("nwell", x - WELL, y - WELL, self.x2 + WELL, y + w + WELL)
        if vt == "lvt":
            c.box("lvtn", x - 0.18, y - 0.18, self.x2 + 0.18, y + w + 0.18)

        # fingers
        self.gates = []
        gx = x + end
        for length, (below, above) in zip(self.lengths, self.reach):
            self.gates.append(gx)
            c.box("poly", gx, y - below, gx + length, y + w + above)
            gx += length + sd

        # strips
        rights = [gx + length for gx, length in zip(self.gates, self.lengths)]
        middles = [x + end - 0.165] + [right + sd / 2 for right in rights[:-1]]
        self.strips = [snap(sx) for sx in middles + [rights[-1] + 0.165]]
        for strip, sx in enumerate(self.strips):
            c.cuts("licon", sx - 0.085, y + 0.08, sx + 0.085, y + w - 0.08)
            c.box("li", sx - 0.085, y, sx + 0.085, y + w)
            if full:
                self.metal(c, strip, y, y + w)

    def span(self, first, last):
        return self.gates[first], self.gates[last] + self.lengths[last]

    def metal(self, c, strip, y1, y2):
        """mcon and met1 over part of a strip. The mcon array keeps 0.06 um
        inside the met1 ends (met1.5), as li.5 governs licon only."""
        sx = self.strips[strip]
        c.cuts("mcon", sx - 0.085, y1 + 0.06, sx + 0.085, y2 - 0.06)
        c.box("met1", sx - 0.13, y1, sx + 0.13, y2)

    def strip_via(self, c, strip, y1, y2, upper="met2"):
        sx = self.strips[strip]
        c.via("met1", upper, sx - 0.13, y1, sx + 0.13, y2)

    def bar(self, c, first, last, side, gap=0.2, shortest=0.5, to=None):
        """Poly bar joining fingers first to last, gap off the diffusion, no
        shorter than shortest and stretched sideways to x = to if given.
        Returns its li."""
        x1, x2 = self.span(first, last)
        if x2 - x1 < shortest:
            x1, x2 = (x1 + x2) / 2 - shortest / 2, (x1 + x2) / 2 + shortest / 2
        if to is not None:
            x1, x2 = min(x1, to), max(x2, to)
        top = self.y + self.w
        y = top + gap if side == "top" else self.y - gap - GATE_BAR
        for finger in range(first, last + 1):
            gx, length = self.gates[finger], self.lengths[finger]
            below, above = self.reach[finger]
            if side == "top" and gap > above:
                c.box("poly", gx, top + above, gx + length, y)
            if side == "bottom" and gap > below:
                c.box("poly", gx, y + GATE_BAR, gx + length, self.y - below)
        self.bars.append(gate_bar(c, x1, x2, y))
        return self.bars[-1]

    def pad(self, c, li, x1=None, x2=None):
        """Gate contact 0.35 um tall, centred on the bar but kept 0.14 um off
        the strips (met1.2)."""
        middle = (li[1] + li[3]) / 2
        if middle > self.y:
            y1 = max(middle - 0.175, self.y + self.w + 0.14)
        else:
            y1 = min(middle + 0.175, self.y - 0.14) - 0.35
        return contact(c, li, y1, y1 + 0.35, x1, x2)


def gate_bar(c, x1, x2, y):
    """Contacted poly bar from x1 to x2 with its bottom at y. Returns its li."""
    c.box("poly", x1, y, x2, y + GATE_BAR)
    c.box("npc", x1 - 0.02, y - 0.02, x2 + 0.02, y + GATE_BAR + 0.02)
    c.cuts("licon", x1 + 0.08, y + 0.08, x2 - 0.08, y + GATE_BAR - 0.08)
    return c.box("li", x1, y + 0.08, x2, y + GATE_BAR - 0.08)


def contact(c, li, y1, y2, x1=None, x2=None):
    """mcon on a gate bar's li and a met1 pad from x1 to x2 and y1 to y2."""
    bx1, by1, bx2, by2 = li
    x1 = bx1 if x1 is None else x1
    x2 = bx2 if x2 is None else x2
    c.cuts("mcon", max(x1, bx1) + 0.03, by1, min(x2, bx2) - 0.03, by2)
    return c.box("met1", x1, y1, x2, y2)


def tap(c, x1, y1, x2, y2, kind, cut=True, lap=-0.035):
    """Substrate (p) or well (n) tap under li and met1, which run lap past
    its ends. Contacted unless cut is False."""
    implant = "psdm" if kind == "p" else "nsdm"
    c.box("tap", x1, y1, x2, y2)
    c.box(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    for layer in ("li", "met1"):
        c.box(layer, x1 - lap, y1 + 0.035, x2 + lap, y2 - 0.035)
    if cut:
        tap_cuts(c, x1, y1, x2, y2)


def tap_cuts(c, x1, y1, x2, y2):
    for layer in ("licon", "mcon"):
        c.cuts(layer, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)


def tap_ring(c, x1, y1, x2, y2, kind, width, open_side=""):
    """Tap ring with its inner edge on the rectangle, the long side named by
    open_side left off. Returns the outer edge."""
    outer = ox1, oy1, ox2, oy2 = (x1 - width, y1 - width, x2 + width, y2 + width)
    low = y1 if open_side == "bottom" else oy1
    high = y2 if open_side == "top" else oy2
    if open_side != "bottom":
        tap(c, ox1, oy1, ox2, y1, kind)
    if open_side != "top":
        tap(c, ox1, y2, ox2, oy2, kind)
    for a1, a2 in ((ox1, x1), (x2, ox2)):
        tap(c, a1, low, a2, high, kind, cut=False)
        tap_cuts(c, a1, y1, a2, y2)
    if kind == "n":
        c.box("nwell", ox1 - WELL, low - WELL, ox2 + WELL, high + WELL)
    return outer


def mim(c, x, y, w, l, bare=1.5, pitch=0.4):
    """cap_mim_m3_1 of w x l, its top plate on met4 with via3 at the given
    pitch, its bottom plate on met3 left bare to the right. Returns the bare
    strip."""
    c.box("capm", x, y, x + w, y + l)
    c.box("met3", x - 0.14, y - 0.14, x + w + bare, y + l + 0.14)
    c.cuts("via3", x + 0.14, y + 0.14, x + w - 0.14, y + l - 0.14, space=pitch - 0.2)
    c.box("met4", x + 0.07, y + 0.07, x + w - 0.07, y + l - 0.07)
    return (snap(x + w + 0.5), snap(y), snap(x + w + 1.36), snap(y + l))


def res_high_po(c, x, y, w, l):
    """res_high_po of width w and body length l, running up from (x, y).
    Returns the two met1 heads, bottom first."""
    y2 = y + l + 2 * HEAD
    c.box("poly", x, y, x + w, y2)
    c.box("rpm", x - 0.46, y - 0.2, x + w + 0.46, y2 + 0.2)
    c.box("psdm", x - 0.11, y - 0.11, x + w + 0.11, y2 + 0.11)
    c.box("npc", x - 0.095, y - 0.095, x + w + 0.095, y2 + 0.095)
    c.box("polyres", x, y + HEAD, x + w, y + HEAD + l)
    heads = []
    for (h1, h2) in [(y, y + HEAD), (y + HEAD + l, y2)]:
        slots = max(1, int((w - 0.16 + 0.21) / 0.4 + 1e-6))
        x0 = x + (w - (slots * 0.4 - 0.21)) / 2
        for i in range(slots):
            c.box("licon", x0 + i * 0.4, h1 + 0.08, x0 + i * 0.4 + 0.19, h1 + 2.08)
        c.box("li", x, h1, x + w, h2)
        c.cuts("mcon", x + 0.03, h1 + 0.08, x + w - 0.03, h2 - 0.08)
        c.box("met1", x, h1 + 0.02, x + w, h2 - 0.02)
        heads.append((snap(x), snap(h1 + 0.02), snap(x + w), snap(h2 - 0.02)))
    return heads


# ===========================================================================
# Power stage
# ===========================================================================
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
MD_W       = 1.1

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

    # MD beside MN, under the last LX strap
    md_x = X0 + (GROUPS - 1) * GROUP + STRAPS[0][2] + 2.0
    md_y = ya + 2.0
    md = Mos(c, md_x, md_y, "n", MD_W, 0.15)
    md_gate = md.bar(c, 0, 0, "top", GATE_CLEAR, 0.71)
    middle = (md_gate[1] + md_gate[3]) / 2
    md_metal = (middle - 0.175, middle + 0.325)
    strap(c, md_gate, md_metal, md_gate[0], md_gate[0])
    source, drain = md.strips
    md.strip_via(c, 0, md_y + 0.015, md_y + MD_W - 0.015)
    md.strip_via(c, 1, md_y + 0.015, md_y + MD_W - 0.015)
    c.via("met2", "met3", drain - 0.13, md_y + 0.015, drain + 0.33, md_y + MD_W - 0.015)

    pad_x1, pad_x2 = ring_x2 + TAP_WIDTH + 1.2, ring_x2 + TAP_WIDTH + 4.7
    vin_wire = (md_y - 1.6, md_y - 0.4)
    c.box("met2", source - 0.13, vin_wire[0], source + 0.13, md_y + MD_W - 0.015)
    c.box("met2", source - 0.13, vin_wire[0], pad_x2, vin_wire[1])
    vin_pad = (pad_x1, vin_wire[0] - 1.5, pad_x2, vin_wire[1])
    c.box("met2", *vin_pad)
    c.via("met2", "met3", *vin_pad)
    c.box("met2", md_gate[0], md_metal[0], pad_x2, md_metal[1])
    gd_pad = (pad_x1, md_metal[0], pad_x2, md_metal[1] + 1.5)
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


# ===========================================================================
# Gate drivers
# ===========================================================================
SD_NARROW   = 0.29      # source or drain strip, as the schematic takes it
RING        = 0.55      # tap ring width
RING_CLEAR  = 0.4       # diffusion to ring
CHANNEL     = 1.4       # p ring to n ring between the rows
SLICE_GAP   = 0.6
LINK        = 0.4       # vertical gate link
JOIN        = 0.4       # vertical drain join
BUS_CHAIN   = 0.6       # drain bus of a chain device
BUS_OUT     = 2.55      # drain bus of an output stage
RAIL        = 0.5       # met1 at the rail end of a chain source strip
GAP         = 0.6       # join to the next column
NAND_PITCH  = 1.3
STRAP       = 1.2       # output strap on met3
STRAP_PITCH = 8.0
EDGE        = 2.0       # output strap at the right edge
XL          = 4.6       # first column

# Routing tracks from the top of the nmos diffusion: four between the rows
# over ring sides, one at the level of the pmos gate pads, one over the pmos
# row and two over the nmos row.
TRACK = [(0.85, 1.25), (1.55, 1.95), (2.25, 2.65), (2.95, 3.35), (3.68, 4.08),
         (7.245, 7.645), (-1.25, -0.85), (-2.45, -2.05)]

# device: nmos and pmos as finger width, length, fingers
NAND3 = {                                   # nmos stack, pmos in parallel
    "gd": ((0.42, 0.15, 1), (0.42, 0.2, 1)),
    "gn": ((1.26, 0.15, 1), (1.0, 0.2, 1)),
    "po": ((2.5, 0.15, 1), (1.5, 0.2, 1)),
    "ps": ((2.5, 0.15, 1), (1.5, 0.2, 1)),
}
INVERTER = {
    "XSEL": ((0.42, 0.15, 1), (0.84, 0.2, 1)),
    "XGD1": ((1.0, 0.15, 1), (2.0, 0.2, 1)),
    "XSGD": ((2.0, 0.15, 1), (0.42, 0.2, 1)),
    "XGN1": ((4.0, 0.15, 1), (6.0, 0.2, 1)),
    "XGN2": ((5.0, 0.15, 5), (5.0, 0.2, 7)),
    "XPO1": ((2.5, 0.15, 1), (7.0, 0.2, 1)),
    "XPO2": ((4.8, 0.15, 5), (4.335, 0.2, 3)),
    "XPO3": ((5.0, 0.15, 9), (5.0, 0.2, 21)),
    "XPS1": ((3.0, 0.15, 1), (4.5, 0.2, 2)),
    "XPS2": ((4.75, 0.15, 8), (5.0, 0.2, 4)),
    "XPS3": ((5.0, 0.15, 18), (5.0, 0.2, 40)),
}
OUTPUT = {"XGN3": (36, 36), "XPO4": (60, 52), "XPS4": (140, 100)}
SENSE_GN = ((4.0, 0.15, 2), (4.0, 0.2, 1))          # XSGNN, XSGNP
SENSE_PMOS = {
    "XSPON": (0.42, 0.15, 1), "XSPOP": (0.84, 0.2, 1),
    "XSGPN": (0.42, 1.0, 1), "XSGPP": (2.0, 0.2, 1),
}


# ---------------------------------------------------------------------------
# Slice, a ringed nmos row and a ringed pmos row with tracks between them
# ---------------------------------------------------------------------------
class Slice:
    def __init__(self, canvas, y0, wn, wp):
        self.c = canvas
        self.y0 = y0
        self.n_top = y0 + RING + RING_CLEAR + wn
        self.n_ring = self.n_top + 0.86             # inner top edge of the p ring
        self.ch_bot = self.n_ring + RING
        self.ch_top = self.ch_bot + CHANNEL
        self.p_bot = self.ch_top + RING + 0.885
        self.p_ring = self.p_bot + wp + RING_CLEAR  # inner top edge of the n ring
        self.top = self.p_ring + RING
        self.n_pad = (self.n_top + 0.14, self.n_top + 0.49)
        self.p_pad = (self.p_bot - 0.515, self.p_bot - 0.165)

    def track(self, index):
        bottom, top = TRACK[index]
        return self.n_top + bottom, self.n_top + top

    def mos(self, x, device, kind, full):
        """Device with its gate bar facing the channel. Unless full, a strip
        gets met1 only where a bus or rail calls for it, so that source and
        drain metal do not face each other along the finger and load the
        chain."""
        w, l, nf = device
        y = self.n_top - w if kind == "n" else self.p_bot
        mos = Mos(self.c, x, y, kind, w, l, nf, SD_NARROW, SD_NARROW, full=full)
        mos.bar(self.c, 0, nf - 1, "top" if kind == "n" else "bottom", mos.endcap, 0.71)
        return mos

    def nmos(self, x, device, full=False):
        return self.mos(x, device, "n", full)

    def pmos(self, x, device, full=False):
        return self.mos(x, device, "p", full)

    def pad(self, mos):
        """met1 over the whole gate bar, level with the link ends."""
        return contact(self.c, mos.bars[0], *(self.n_pad if mos.kind == "n" else self.p_pad))

    def rail(self, mos, strips):
        for index in strips:
            sx = mos.strips[index]
            tail = min(mos.w, RAIL)
            if mos.y < self.ch_bot:
                y1, y2 = mos.y, mos.y + tail
                self.c.box("met1", sx - 0.13, self.y0 + RING / 2, sx + 0.13, mos.y)
            else:
                y1, y2 = mos.y + mos.w - tail, mos.y + mos.w
                self.c.box("met1", sx - 0.13, mos.y + mos.w, sx + 0.13, self.top - RING / 2)
            if not mos.full:
                mos.metal(self.c, index, y1, y2)

    def bus(self, mos, strips, x1, x2, height=BUS_CHAIN):
        """Drain bus on met2 along the gate side of the device."""
        height = min(mos.w, height)
        if mos.y < self.ch_bot:
            y1, y2 = self.n_top - height, self.n_top - 0.05
        else:
            y1, y2 = self.p_bot + 0.05, self.p_bot + height
        self.c.box("met2", x1, y1, x2, y2)
        for index in strips:
            if not mos.full:
                mos.metal(self.c, index, y1, y2)
            mos.strip_via(self.c, index, y1, y2)
        return (x1, y1, x2, y2)

    def link(self, x, layer="met2", vias=True):
        """Gate link from the nmos pad to the pmos pad."""
        if vias:
            self.c.via("met1", layer, x, self.n_pad[0], x + LINK, self.n_pad[0] + 0.4)
            self.c.via("met1", layer, x, self.p_pad[1] - 0.4, x + LINK, self.p_pad[1])
        return self.c.box(layer, x, self.n_pad[0], x + LINK, self.p_pad[1])

    def join(self, x, bus_n, bus_p, layer="met2"):
        if layer != "met2":
            self.c.via("met2", layer, x, bus_n[1], x + JOIN, bus_n[3])
            self.c.via("met2", layer, x, bus_p[1], x + JOIN, bus_p[3])
        return self.c.box(layer, x, bus_n[1], x + JOIN, bus_p[3])

    def wire(self, layer, index, x1, x2):
        y1, y2 = self.track(index)
        return self.c.box(layer, min(x1, x2), y1, max(x1, x2), y2)

    def land(self, index, x, lower="met2", upper="met3"):
        y1, y2 = self.track(index)
        self.c.via(lower, upper, x, y1, x + LINK, y2)
        if (lower, upper) == ("met2", "met4"):
            self.c.box("met3", x - 0.1, y1, x + LINK + 0.1, y2)

    def drop(self, index, x):
        """Link carried down on met2 to a track over the nmos row."""
        y1, y2 = self.track(index)
        self.c.via("met2", "met3", x, y1, x + LINK, y2)
        self.c.box("met2", x, y1, x + LINK, self.n_pad[0] + 0.4)

    def rings(self, x1, x2, full=True):
        """p ring around the nmos row and n ring around the pmos row. Open
        rings leave out the sides between the rows, which no link or join
        then has to cross."""
        tap_ring(self.c, x1, self.y0 + RING, x2, self.n_ring, "p", RING, "" if full else "top")
        tap_ring(self.c, x1, self.ch_top + RING, x2, self.p_ring, "n", RING,
                 "" if full else "bottom")


# ---------------------------------------------------------------------------
# Columns
# ---------------------------------------------------------------------------
def inverter(s, x, name):
    """Returns the gate link x, the output join x and the next column x."""
    n, p = INVERTER[name]
    mn, mp = s.nmos(x, n), s.pmos(x, p)
    s.pad(mn)
    s.pad(mp)
    s.link(x + 0.32)
    s.rail(mn, range(0, n[2] + 1, 2))
    s.rail(mp, range(0, p[2] + 1, 2))
    xj = max(mn.x2, mp.x2) + 0.25
    drains = range(1, n[2] + 1, 2), range(1, p[2] + 1, 2)
    bus_n = s.bus(mn, drains[0], mn.strips[1] - 0.13, xj + JOIN)
    bus_p = s.bus(mp, drains[1], mp.strips[1] - 0.13, xj + JOIN)
    s.join(xj, bus_n, bus_p)
    return x + 0.32, xj, xj + JOIN + GAP


def nand3(s, x, name):
    """Stack C, B, A from VSS to the output. Returns the links [C, B, A],
    the output join x and the next column x."""
    n, p = NAND3[name]
    xs = [x, x + NAND_PITCH, x + 2 * NAND_PITCH]
    mn = [s.nmos(xi, n) for xi in xs]
    mp = [s.pmos(xi, p) for xi in xs]
    for mos in mn + mp:
        s.pad(mos)
    for xi in xs:
        s.link(xi + 0.32)

    # stack nodes joined at the rail end, away from the gate pads
    y1 = s.n_top - n[0]
    y2 = y1 + min(n[0], RAIL)
    for lower, upper in zip(mn, mn[1:]):
        lower.metal(s.c, 1, y1, y2)
        upper.metal(s.c, 0, y1, y2)
        s.c.box("met1", lower.strips[1] - 0.13, y1, upper.strips[0] + 0.13, y2)
    s.rail(mn[0], [0])
    for mos in mp:
        s.rail(mos, [0])

    xj = mp[2].x2 + 0.65
    bus_n = s.bus(mn[2], [1], mn[2].strips[1] - 0.13, xj + JOIN)
    for mos in mp[1:]:
        s.bus(mos, [1], mos.strips[1] - 0.13, mos.strips[1] + 0.13)
    bus_p = s.bus(mp[0], [1], mp[0].strips[1] - 0.13, xj + JOIN)
    s.join(xj, bus_n, bus_p)
    return [xi + 0.32 for xi in xs], xj, xj + JOIN + GAP


def sense_gn(s, x):
    """XSGNN and XSGNP, GN to NOFF. Gate link and NOFF join on met3 so that
    the chain track passes underneath. Returns the link x, join x, and end."""
    n, p = SENSE_GN
    xd = x + JOIN + GAP
    mn, mp = s.nmos(xd, n), s.pmos(xd + 0.2, p)
    s.pad(mn)
    s.pad(mp)
    s.link(xd + 0.42, "met3")
    s.rail(mn, [0, 2])
    s.rail(mp, [1])
    bus_n = s.bus(mn, [1], x, mn.strips[1] + 0.13)
    bus_p = s.bus(mp, [0], x, mp.strips[0] + 0.13)
    s.join(x, bus_n, bus_p, "met3")
    return xd + 0.42, x, max(mn.x2, mp.x2)


def sense_pmos(s, x):
    """Interlock on GPO and GPS, the NAND of the two gates (pmos_on) and its
    inverter (pmos_off). Links and joins on met3."""
    d = SENSE_PMOS
    xa = x + JOIN + GAP
    xb = xa + 1.42
    c = s.c

    # pmos_on to pmos_off, drains on the left
    mn, mp = s.nmos(xa, d["XSPON"]), s.pmos(xa, d["XSPOP"])
    s.pad(mn)
    s.pad(mp)
    s.link(xa + 0.32, "met3")
    s.rail(mn, [1])
    s.rail(mp, [1])
    bus_n = s.bus(mn, [0], x, mn.strips[0] + 0.13)
    bus_p = s.bus(mp, [0], x, mp.strips[0] + 0.13)
    s.join(x, bus_n, bus_p, "met3")

    # GPS (B) and GPO (A) gate sense, nmos in series
    nb, na = s.nmos(xb, d["XSGPN"]), s.nmos(xb + 1.95, d["XSGPN"])
    pb, pa = s.pmos(xb + 0.4, d["XSGPP"]), s.pmos(xb + 2.35, d["XSGPP"])
    for mos in (nb, na, pb, pa):
        s.pad(mos)
    s.link(xb + 0.61, "met3")
    s.link(xb + 2.56, "met3")
    nb.metal(c, 1, s.n_top - nb.w, s.n_top)
    na.metal(c, 0, s.n_top - nb.w, s.n_top)
    c.box("met1", nb.strips[1] - 0.13, s.n_top - nb.w, na.strips[0] + 0.13, s.n_top)
    s.rail(nb, [0])
    s.rail(pb, [0])
    s.rail(pa, [0])
    xj = na.strips[1] + 0.13 + 0.35
    on_n = s.bus(na, [1], na.strips[1] - 0.13, xj + JOIN)
    s.bus(pb, [1], pb.strips[1] - 0.13, pb.strips[1] + 0.13)
    on_p = s.bus(pa, [1], pb.strips[1] - 0.13, xj + JOIN)
    s.join(xj, on_n, on_p, "met3")

    # pmos_on back to its inverter
    s.wire("met2", 1, xa + 0.32, xj + JOIN)
    s.land(1, xa + 0.32)
    s.land(1, xj)
    return {"off": x, "gps": xb + 0.61, "gpo": xb + 2.56, "end": max(na.x2, pa.x2)}


def output(s, xo, name, xr):
    """Output stage in its own rings from xo, strap at the right edge xr.
    Returns the gate link x and the straps."""
    nf_n, nf_p = OUTPUT[name]
    c = s.c
    xi = xo + RING
    xd = xi + RING_CLEAR
    mn = s.nmos(xd, (5.0, 0.15, nf_n), full=True)
    mp = s.pmos(xd, (5.0, 0.2, nf_p), full=True)
    xi2 = max(mn.x2, mp.x2) + RING_CLEAR
    s.rings(xi, xi2)
    assert xi2 + RING + 0.3 + EDGE <= xr + 1e-6, name

    # gates on met2 along both bars, joined at the right end
    for mos in (mn, mp):
        c.via("met1", "met2", *s.pad(mos))
    lx = min(mn.bars[0][2], mp.bars[0][2]) - 0.5
    s.link(lx, vias=False)

    s.rail(mn, range(0, nf_n + 1, 2))
    s.rail(mp, range(0, nf_p + 1, 2))
    bus_n = s.bus(mn, range(1, nf_n + 1, 2), mn.strips[1] - 0.13, xr, BUS_OUT)
    bus_p = s.bus(mp, range(1, nf_p + 1, 2), mp.strips[1] - 0.13, xr, BUS_OUT)

    # straps across the channel, the last one at the edge
    straps = []
    x = xd + 0.3
    while x + STRAP < min(mn.x2, mp.x2) - 0.3:
        straps.append((x, x + STRAP))
        x += STRAP_PITCH
    straps.append((xr - EDGE, xr))
    for x1, x2 in straps:
        c.via("met2", "met3", x1, bus_n[1], x2, bus_n[3])
        c.via("met2", "met3", x1, bus_p[1], x2, bus_p[3])
        c.box("met3", x1, bus_n[1], x2, bus_p[3])
    return {"link": lx, "straps": straps, "ring": (xo, xi2 + RING), "bus_n": bus_n}


def bridge(s, x1, x2):
    """met1 across the gap between two rings side by side, both rows."""
    s.c.box("met1", x1 - 0.035, s.y0 + 0.035, x2 + 0.035, s.n_ring + RING - 0.035)
    s.c.box("met1", x1 - 0.035, s.ch_top + 0.035, x2 + 0.035, s.top - 0.035)


def chain(s, x, names, first_join):
    """Inverters in a row, each driven from the previous join on track 0."""
    xj = first_join
    for name in names:
        link, join, x = inverter(s, x, name)
        s.wire("met2", 0, xj, link + LINK)
        xj = join
    return xj, x


def finish(s, ring_end, xo, name, xr):
    """Chain rings up to ring_end, then the output stage from xo."""
    out = output(s, xo, name, xr)
    s.rings(0.5 + RING, ring_end, full=False)
    bridge(s, ring_end + RING, xo)
    return out


# ---------------------------------------------------------------------------
# Slices
# ---------------------------------------------------------------------------
def slice_gn(c, y0, x, xr):
    """MN chain, then the front ends of MD, MPO and MPS packed against the MN
    gate sense, so that NOFF and PON stay short."""
    s = Slice(c, y0, 5.0, 7.0)
    gn_links, xj, x = nand3(s, x, "gn")
    gn3_join, x = chain(s, x, ["XGN1", "XGN2"], xj)
    gd_links, xj, x = nand3(s, x, "gd")
    gd_join, x = chain(s, x, ["XGD1"], xj)
    sgd_link, sgd_join, x = inverter(s, x, "XSGD")
    s.wire("met2", 0, gd_join, sgd_link + LINK)
    sel_link, sel_join, x = inverter(s, x, "XSEL")
    po_links, xj, x = nand3(s, x, "po")
    po_join, x = chain(s, x, ["XPO1", "XPO2"], xj)
    ps_links, xj, x = nand3(s, x, "ps")
    ps_join, x = chain(s, x, ["XPS1", "XPS2"], xj)
    drop = ps_join + JOIN + 0.3
    sense_link, sense_join, end = sense_gn(s, drop + LINK + 0.3)
    ring_end = end + RING_CLEAR
    out = finish(s, ring_end, ring_end + RING + 0.3, "XGN3", xr)

    # gn_3 over the pmos row, clear of NOFF and PON, then under the sense
    # column on met2
    c.box("met2", gn3_join, s.p_bot + 0.3, gn3_join + JOIN, s.track(5)[1])
    s.land(5, gn3_join)
    s.wire("met3", 5, gn3_join, drop + LINK)
    s.land(5, drop)
    c.box("met2", drop, s.track(1)[0], drop + LINK, s.track(5)[1])
    s.wire("met2", 1, drop, out["link"] + LINK)

    # GN to its sense
    feed = out["straps"][0][0]
    s.wire("met2", 2, sense_link, feed + LINK)
    s.land(2, sense_link)
    s.land(2, feed)

    # NOFF and SEL over the nmos row, PON alone between the rows
    c.box("met3", sense_join, s.track(6)[0], sense_join + JOIN, s.n_top)
    s.wire("met3", 6, gd_links[1], sense_join + JOIN)
    for x in (gd_links[1], po_links[0], ps_links[0]):
        s.drop(6, x)
    s.wire("met3", 7, sel_link, ps_links[1] + LINK)
    s.land(7, sel_link, "met3", "met4")
    s.drop(7, ps_links[1])
    s.wire("met3", 2, po_links[2], ps_links[2] + LINK)
    s.land(2, po_links[2])
    s.land(2, ps_links[2])

    # sel_b and damp_off
    s.wire("met3", 3, sel_join, po_links[1] + LINK)
    s.land(3, sel_join)
    s.land(3, po_links[1])
    s.wire("met3", 3, gn_links[1], sgd_join + JOIN)
    s.land(3, gn_links[1])
    s.land(3, sgd_join)

    # pins below on met4, landing on a free track
    pins = {"NON": (gn_links[2], 1), "DAMP": (gd_links[2], 1), "GD": (gd_join, 1),
            "SEL": (sel_link, 4), "PON": (po_links[2], 2)}
    for name, (x, index) in pins.items():
        s.land(index, x, "met2", "met4")
    pins["NOFF"] = (sense_join, 6)
    s.land(6, sense_join, "met3", "met4")
    for name, (x, index) in pins.items():
        c.box("met4", x, y0, x + LINK, s.track(index)[1])
        c.label("met4", name, x + LINK / 2, y0 + 0.3)

    # po_3 and ps_3 leave upwards on met4 from the pmos row
    for x in (po_join, ps_join):
        c.via("met2", "met4", x, s.p_bot + 0.35, x + JOIN, s.p_bot + 0.75)
        c.box("met3", x, s.p_bot + 0.35, x + JOIN, s.p_bot + 0.95)
    return s, {"off": (gn_links[0], gd_links[0]), "po_3": po_join, "ps_3": ps_join,
               "out": out}


def slice_po(c, y0, x, xr):
    s = Slice(c, y0, 5.0, 5.0)
    po3_link, xj, x = inverter(s, x, "XPO3")
    sense = sense_pmos(s, x)
    ring_end = sense["end"] + RING_CLEAR
    out = finish(s, ring_end, ring_end + RING + 0.3, "XPO4", xr)
    s.wire("met2", 0, xj, out["link"] + LINK)

    # GPO to its sense
    feed = out["straps"][0][0]
    s.wire("met2", 2, sense["gpo"], feed + LINK)
    s.land(2, sense["gpo"])
    s.land(2, feed)
    return s, {"po3": po3_link, "sense": sense, "out": out}


def slice_ps(c, y0, x, xr):
    s = Slice(c, y0, 5.0, 5.0)
    ps3_link, xj, x = inverter(s, x, "XPS3")
    ring_end = xj - 0.25 + RING_CLEAR
    out = finish(s, ring_end, ring_end + RING + 0.3, "XPS4", xr)
    s.wire("met2", 0, xj, out["link"] + LINK)
    return s, {"ps3": ps3_link, "out": out}


def close_implants(c):
    """Devices and rings closer than the implant spacing share one implant."""
    grow = round(0.19 / c.layout.dbu)
    for layer in ("nsdm", "psdm"):
        shapes = c.cell.shapes(c.index[layer])
        region = db.Region(shapes).merged().sized(grow).sized(-grow)
        shapes.clear()
        shapes.insert(region)


def draw_drivers(layout):
    c = Canvas(layout, "drivers")

    # The storage slice sets the width and the others sit against the right
    # edge, placed from a trial on a scratch layout.
    scratch = db.Layout()
    scratch.dbu = layout.dbu
    _, trial = slice_ps(Canvas(scratch, "trial_ps"), 0, XL, 1000)
    xr = trial["out"]["ring"][1] + 0.3 + EDGE
    starts = {}
    for name, draw in (("gn", slice_gn), ("po", slice_po)):
        _, trial = draw(Canvas(scratch, "trial_" + name), 0, 0, 1000)
        starts[name] = xr - trial["out"]["ring"][1] - 0.3 - EDGE

    gn, g = slice_gn(c, 0, starts["gn"], xr)
    po, p = slice_po(c, gn.top + SLICE_GAP, starts["po"], xr)
    ps, q = slice_ps(c, po.top + SLICE_GAP, XL, xr)
    top = ps.top

    # supplies on met2 at the left edge
    vss, vdd = (0.5, 2.0), (2.5, 4.0)
    c.box("met2", vss[0], 0, vss[1], top)
    c.box("met2", vdd[0], 0, vdd[1], top)
    for s in (gn, po, ps):
        c.via("met1", "met2", 0.55, s.y0 + 0.1, 1.0, s.n_ring - 0.1)
        c.via("met1", "met2", 2.55, s.ch_top + RING + 0.1, 3.0, s.top - 0.1)
    c.label("met2", "VSS", sum(vss) / 2, gn.y0 + 1.0)
    c.label("met2", "VDD", sum(vdd) / 2, gn.top - 1.0)

    # pmos_off from the pmos sense down to the MN and MD gates
    x_off = p["sense"]["off"]
    po.wire("met3", 3, min(g["off"]), x_off + JOIN)
    for x in g["off"]:
        po.land(3, x, "met3", "met4")
        gn.land(1, x, "met2", "met4")
        c.box("met4", x, gn.track(1)[0], x + LINK, po.track(3)[1])

    # po_3 up one slice, across under the pmos sense, ps_3 up two
    x, x3, y = g["po_3"], p["po3"], po.n_top - 1.0
    c.box("met4", x, gn.p_bot + 0.35, x + JOIN, y + LINK)
    c.box("met4", x3, y, x + JOIN, y + LINK)
    c.box("met4", x3, y, x3 + LINK, po.track(1)[1])
    po.land(1, x3, "met2", "met4")
    x = g["ps_3"]
    c.box("met4", x, gn.p_bot + 0.35, x + JOIN, ps.track(1)[1])
    ps.wire("met4", 1, q["ps3"], x + JOIN)
    ps.land(1, q["ps3"], "met2", "met4")

    # GPS from the storage stage down to its sense link
    x_gps = p["sense"]["gps"]
    bus = q["out"]["bus_n"]
    assert bus[0] < x_gps and x_gps + LINK < bus[2]
    if not any(x1 < x_gps + LINK and x_gps < x2 for x1, x2 in q["out"]["straps"]):
        c.via("met2", "met3", x_gps, bus[1], x_gps + LINK, bus[3])
    c.box("met3", x_gps, po.p_pad[1], x_gps + LINK, bus[3])

    for s, name in ((gn, "GN"), (po, "GPO"), (ps, "GPS")):
        c.label("met3", name, xr - EDGE / 2, (s.n_top + s.p_bot) / 2)
    close_implants(c)
    return c


# ===========================================================================
# ZCS comparator
# ===========================================================================
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def path(c, layer, points, width):
    """Manhattan path of the given width through the points."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        c.box(layer, min(xa, xb) - half, min(ya, yb) - half,
              max(xa, xb) + half, max(ya, yb) + half)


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
    c.box("met2", spine_a - 0.13, low, a - 0.55, low + 0.35)           # OA
    c.via("met2", "met3", a - 0.95, low, a - 0.55, low + 0.4)
    c.box("met3", a - 0.95, low, a - 0.55, high + 0.4)
    c.box("met3", a - 0.95, high, a + 0.95, high + 0.4)
    c.via("met2", "met3", a + 0.55, high, a + 0.95, high + 0.4)
    c.box("met2", a + 0.55, high, a + 1.83, high + 0.35)
    c.box("met2", a - 1.83, high, a + 0.2, high + 0.35)                # OB
    c.box("met2", a - 0.2, low, a + 0.2, high + 0.35)
    c.box("met2", a - 0.2, low, spine_b + 0.13, low + 0.35)
    for x, y in [(spine_a, low), (a + 1.685, high), (a - 1.685, high), (spine_b, low)]:
        c.via("met1", "met2", x - 0.13, y, x + 0.13, y + 0.35)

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
    ("", TAP_CELL, False),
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
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    cells, origin, x = {}, {}, ROW_X
    for name, kind, flip in ROW:
        width = WIDTH[kind]
        if name in CUSTOM:
            custom_inverter(c, x, flip)
        else:
            if kind not in cells:
                cells[kind] = c.layout.create_cell("sky130_fd_sc_hd__" + kind)
                cells[kind].copy_tree(kit.cell("sky130_fd_sc_hd__" + kind))
            c.place(cells[kind], x + width if flip else x, ROW_Y, "y" if flip else "")
        if name:
            origin[name] = (kind, x, flip)
        x += width

    def pin(name, key):
        kind, x0, flip = origin[name]
        px, py = PIN[kind][key]
        return snap(x0 + (WIDTH[kind] - px if flip else px)), snap(ROW_Y + py)
    return pin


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


def pin_pad(c, x, y, flat=False):
    """mcon on a li pin with its met1 pad. A flat pad keeps clear of a rail."""
    c.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    if flat:
        return c.box("met1", x - 0.185, y - 0.115, x + 0.185, y + 0.115)
    return c.box("met1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)


def stub(c, x, y, to, track=True):
    """via1 at (x, y) and a met2 stub to height to, with a via1 onto a met1
    track there unless track is False."""
    c.via("met1", "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    c.box("met2", x - 0.13, min(y, to) - 0.16, x + 0.13, max(y, to) + 0.16)
    if track:
        c.via("met1", "met2", x - 0.16, to - 0.13, x + 0.16, to + 0.13)


TRACK_Y    = {"t1": 45.0, "t2": 45.5, "RC1": 50.1, "RSTD1B": 50.6, "RC2": 51.1, "RSTB": 51.6}
SOUTH      = 39.6   # via2 height of the lines that drop into the StrongARM
SETN_TRACK = ROW_Y - 1.65
Q_TRACK    = ROW_Y - 1.2
QB_TRACK   = ROW_Y - 0.75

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
    (("XGOUT", "Y"), 33.785), (("XGST", "Y"), 34.365),
    (("XID1", "Y"), 33.785),
]


def draw_logic(c):
    pin = place_row(c)
    used = {p for _, a, b in JUMPERS for p in (a, b)} | {p for p, _ in NORTH + SOUTH_PINS}
    used |= {("XSTB", "A"), ("XBUF", "Y"), ("XTWIN", "Y"), ("XGST", "A"), ("XSTI", "A"), ("XSRA", "B")}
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
    setn = [pin("XIA2", "Y")[0], pin("XBUF", "A")[0]]
    c.box("met1", setn[0] - 0.16, SETN_TRACK - 0.13, setn[1] + 0.16, SETN_TRACK + 0.13)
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


# ===========================================================================
# Main
# ===========================================================================
BLOCKS = {"power_stage": draw_power_stage, "drivers": draw_drivers, "cmp_zcs": draw_cmp_zcs}

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: core.py OUTDIR")
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in BLOCKS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        layout.write(str(out / f"{name}.gds"))
