# ---------------------------------------------------------------------------
# primitives.py  Drawing primitives shared by the block layouts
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


def latch_crossing(c, axis, spine_a, spine_b, low, high):
    """OA and OB of a StrongARM latch crossed over at the axis, OA from the
    left spine on met2 up through met3 to the right, OB from the left on met2
    down to the right spine, each tapped by a via1 at both ends."""
    a = axis
    c.box("met2", spine_a - 0.13, low, a - 0.55, low + 0.35)
    c.via("met2", "met3", a - 0.95, low, a - 0.55, low + 0.4)
    c.box("met3", a - 0.95, low, a - 0.55, high + 0.4)
    c.box("met3", a - 0.95, high, a + 0.95, high + 0.4)
    c.via("met2", "met3", a + 0.55, high, a + 0.95, high + 0.4)
    c.box("met2", a + 0.55, high, a + 1.83, high + 0.35)
    c.box("met2", a - 1.83, high, a + 0.2, high + 0.35)
    c.box("met2", a - 0.2, low, a + 0.2, high + 0.35)
    c.box("met2", a - 0.2, low, spine_b + 0.13, low + 0.35)
    for x, y in [(spine_a, low), (a + 1.685, high), (a - 1.685, high), (spine_b, low)]:
        c.via("met1", "met2", x - 0.13, y, x + 0.13, y + 0.35)


def mim_strapped(c, x, y, w, l, bare=1.5):
    """cap_mim_m3_1 as mim() draws it, but with its top plate reached by one
    via3 column and a met4 strap along the left edge. Magic adds the met3 to
    met4 overlap under a whole met4 plate to the device, 35 fF at 20 x 20 um,
    so two capacitors that must match are both drawn this way."""
    c.box("capm", x, y, x + w, y + l)
    c.box("met3", x - 0.14, y - 0.14, x + w + bare, y + l + 0.14)
    c.cuts("via3", x + 0.14, y + 0.14, x + 0.34, y + l - 0.14)
    c.box("met4", x + 0.075, y + 0.07, x + 0.41, y + l - 0.07)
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


KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def path(c, layer, points, width):
    """Manhattan path of the given width through the points."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        c.box(layer, min(xa, xb) - half, min(ya, yb) - half,
              max(xa, xb) + half, max(ya, yb) + half)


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


def kit_cell(c, kind, cache):
    """The kit cell sky130_fd_sc_hd__KIND, copied into c's layout once."""
    if "library" not in cache:
        cache["library"] = db.Layout()
        cache["library"].read(str(KIT_GDS))
    if kind not in cache:
        cache[kind] = c.layout.create_cell("sky130_fd_sc_hd__" + kind)
        cache[kind].copy_tree(cache["library"].cell("sky130_fd_sc_hd__" + kind))
    return cache[kind]


def kit_row(c, row, x0, y0, widths, pins, custom=None):
    """Kit cells placed side by side from (x0, y0), one for each (name, kind,
    mirrored) of row. custom maps an instance name to a function (c, x,
    mirrored) that draws it in place of its kit cell. Returns the pin
    finder: pin(name, key) is the centre of that cell's li pin."""
    cells, origin, x = {}, {}, x0
    for name, kind, flip in row:
        width = widths[kind]
        if custom and name in custom:
            custom[name](c, x, flip)
        else:
            cell = kit_cell(c, kind, cells)
            c.place(cell, x + width if flip else x, y0, "y" if flip else "")
        if name:
            origin[name] = (kind, x, flip)
        x += width

    def pin(name, key):
        kind, x_cell, flip = origin[name]
        px, py = pins[kind][key]
        return snap(x_cell + (widths[kind] - px if flip else px)), snap(y0 + py)
    return pin


def main(name, draw):
    """Draws one block into OUTDIR/NAME.gds, OUTDIR from the command line."""
    if len(sys.argv) != 2:
        sys.exit(f"usage: {name}.py OUTDIR")
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    layout.write(str(out / f"{name}.gds"))
