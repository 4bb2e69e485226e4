#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# drivers.py  Layout of the gate drivers
# ---------------------------------------------------------------------------
import klayout.db as db

from primitives import Canvas, Mos, contact, main, tap_ring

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


if __name__ == "__main__":
    main("drivers", draw_drivers)
