# ============================================================================
# devices.py  Device primitives shared by the layout scripts
# ============================================================================
import sys
from pathlib import Path

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "diode": (81, 23),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))


def square(cell, layer, x, y, half):
    x, y = snap(x), snap(y)
    box(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0],
                         texttype=TEXT[layer][1]))


def wire(cell, layer, points, width):
    """Manhattan wire through the points, square ends half a width long."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        h = width / 2
        box(cell, layer, min(xa, xb) - h, min(ya, yb) - h,
            max(xa, xb) + h, max(ya, yb) + h)


# ----------------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------------
def cuts(length, size, space, margin):
    """Centres of a row of cuts along a length, centred, with a margin at each end."""
    count = max(1, int((length - 2 * margin - size) // (size + space)) + 1)
    span = count * size + (count - 1) * space
    first = (length - span) / 2 + size / 2
    return [first + k * (size + space) for k in range(count)]


def via1(cell, x, y):
    square(cell, "via1", x, y, 0.075)
    square(cell, "m1", x, y, 0.165)
    square(cell, "m2", x, y, 0.165)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.1)
    square(cell, "m2", x, y, 0.185)
    square(cell, "m3", x, y, 0.25)


def via3(cell, x, y):
    square(cell, "via3", x, y, 0.1)
    square(cell, "m3", x, y, 0.25)
    square(cell, "m4", x, y, 0.25)


def stack(cell, x, y, top):
    """Vias from met1 up to the given metal, all at one point."""
    via1(cell, x, y)
    if top >= 3:
        via2(cell, x, y)
    if top >= 4:
        via3(cell, x, y)


def poly_contact(cell, x, y):
    square(cell, "poly", x, y, 0.205)
    square(cell, "licon", x, y, 0.085)
    square(cell, "npc", x, y, 0.19)
    square(cell, "li", x, y, 0.165)
    square(cell, "mcon", x, y, 0.085)
    square(cell, "m1", x, y, 0.175)


def sd_strip(cell, x, y0, y1):
    """Contacts from diffusion to met1 along a vertical strip."""
    centres = [y0 + yc for yc in cuts(y1 - y0, 0.17, 0.17, 0.06)]
    for yc in centres:
        square(cell, "licon", x, yc, 0.085)
    lo, hi = centres[0] - 0.165, centres[-1] + 0.165
    box(cell, "li", x - 0.085, lo, x + 0.085, hi)
    for yc in cuts(hi - lo, 0.17, 0.19, 0.0):
        square(cell, "mcon", x, lo + yc, 0.085)
    return lo, hi


# ----------------------------------------------------------------------------
# Transistor
# ----------------------------------------------------------------------------
END = 0.29      # diffusion beyond the outer gates
INNER = 0.31    # diffusion between gates


class Mos:
    """Multi-finger MOS with its source bar below, drain bar above and the
    gate pad to the left, all in met1. Strips alternate s, d, s, ... from the
    left, so an even nf has sources at both ends."""

    def __init__(self, cell, x, y, kind, w, l, nf=1, lvt=False):
        fw = w / nf
        width = 2 * END + nf * l + (nf - 1) * INNER
        self.width = width
        box(cell, "diff", x, y, x + width, y + fw)
        implant = "nsdm" if kind == "n" else "psdm"
        box(cell, implant, x - 0.125, y - 0.125, x + width + 0.125, y + fw + 0.125)
        if lvt:
            box(cell, "lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + fw + 0.18)

        # gates and the poly bar above the diffusion
        bar0, bar1 = y + fw + 0.2, y + fw + 0.61
        gates = [x + END + k * (l + INNER) for k in range(nf)]
        for gx in gates:
            box(cell, "poly", gx, y - 0.13, gx + l, bar1)
        box(cell, "poly", x - 0.71, bar0, gates[-1] + l, bar1)
        self.gate = (x - 0.505, (bar0 + bar1) / 2)
        poly_contact(cell, *self.gate)

        # source and drain strips
        strips = [x + 0.145] + [gx + l + INNER / 2 for gx in gates[:-1]] + [x + width - 0.145]
        source = strips[0::2]
        drain = strips[1::2]
        self.sbar = (y - 1.0, y - 0.7)
        self.dbar = (y + fw + 0.85, y + fw + 1.15)
        for sx in source:
            lo, hi = sd_strip(cell, sx, y, y + fw)
            box(cell, "m1", sx - 0.115, self.sbar[0], sx + 0.115, hi + 0.06)
        for dx in drain:
            lo, hi = sd_strip(cell, dx, y, y + fw)
            box(cell, "m1", dx - 0.115, lo - 0.06, dx + 0.115, self.dbar[1])
        self.sx = (min(source) - 0.115, max(source) + 0.115)
        self.dx = (min(drain) - 0.115, max(drain) + 0.115)
        box(cell, "m1", self.sx[0], self.sbar[0], max(self.sx[1], self.sx[0] + 0.33), self.sbar[1])
        box(cell, "m1", self.dx[0], self.dbar[0], max(self.dx[1], self.dx[0] + 0.33), self.dbar[1])

    def s(self, where=0.0):
        """Point on the source bar, 0 at its left end, 1 at its right."""
        x0, x1 = self.sx[0] + 0.165, max(self.sx[1], self.sx[0] + 0.33) - 0.165
        return (x0 + where * (x1 - x0), sum(self.sbar) / 2)

    def d(self, where=0.0):
        x0, x1 = self.dx[0] + 0.165, max(self.dx[1], self.dx[0] + 0.33) - 0.165
        return (x0 + where * (x1 - x0), sum(self.dbar) / 2)

    def g(self):
        return self.gate


def tap(cell, kind, x0, y0, x1, y1, metal=True):
    """Substrate or well tap strip, contacted to li, and to met1 along its
    length unless metal is false."""
    box(cell, "tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    yc = (y0 + y1) / 2
    centres = [x0 + c for c in cuts(x1 - x0, 0.17, 0.17, 0.06)]
    for xc in centres:
        square(cell, "licon", xc, yc, 0.085)
    box(cell, "li", centres[0] - 0.165, yc - 0.085, centres[-1] + 0.165, yc + 0.085)
    if not metal:
        return
    for xc in [centres[0] - 0.165 + c for c in cuts(centres[-1] - centres[0] + 0.33, 0.17, 0.19, 0.0)]:
        square(cell, "mcon", xc, yc, 0.085)
    box(cell, "m1", centres[0] - 0.195, yc - 0.145, centres[-1] + 0.195, yc + 0.145)


def clamp_diode(cell, x, y):
    """n+ diode in the substrate (diode_pw2nd_05v5), the smallest contacted
    diffusion: 0.29 x 0.25 round one licon, p-tap strips in li above and
    below. Returns the met1 contact point."""
    box(cell, "diff", x - 0.145, y - 0.125, x + 0.145, y + 0.125)
    box(cell, "diode", x - 0.145, y - 0.125, x + 0.145, y + 0.125)
    box(cell, "nsdm", x - 0.27, y - 0.25, x + 0.27, y + 0.25)
    square(cell, "licon", x, y, 0.085)
    square(cell, "li", x, y, 0.165)
    square(cell, "mcon", x, y, 0.085)
    square(cell, "m1", x, y, 0.175)
    for side in (-1, 1):
        ytap = y + side * 0.7
        tap(cell, "p", x - 0.6, ytap - 0.205, x + 0.6, ytap + 0.205, metal=False)
    return (x, y)


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------
def mim(cell, x, y, side, bottom=0.2, edges="bltr", half=1.5):
    """cap_mim_m3_1 with its capm square at (x, y) over a met3 bottom plate."""
    box(cell, "capm", x, y, x + side, y + side)
    box(cell, "m3", x - bottom, y - bottom, x + side + bottom, y + side + bottom)

    # Magic adds met4 over met3 (84 aF/um2 and the fringe) wherever met4 lies
    # over the plate, as if capm did not screen it; a full met4 plate read 4 %
    # above the MIM. The top plate is contacted by four small pads instead,
    # one at the middle of each edge, where the bridges between units land.
    inset, depth = 0.195, 0.8
    middle = side / 2
    pads = {"b": (middle, inset, True), "t": (middle, side - inset - depth, True),
            "l": (inset, middle, False), "r": (side - inset - depth, middle, False)}
    for (px, py, horizontal) in (pads[edge] for edge in edges):
        if horizontal:
            box(cell, "m4", x + px - half, y + py, x + px + half, y + py + depth)
            for along in cuts(2 * half, 0.2, 0.2, 0.1):
                square(cell, "via3", x + px - half + along, y + py + depth / 2, 0.1)
        else:
            box(cell, "m4", x + px, y + py - half, x + px + depth, y + py + half)
            for along in cuts(2 * half, 0.2, 0.2, 0.1):
                square(cell, "via3", x + px + depth / 2, y + py - half + along, 0.1)


# ----------------------------------------------------------------------------
# Row of transistors with its met2 tracks
# ----------------------------------------------------------------------------
PITCH = 0.8     # between met2 tracks


class Row:
    """Units placed left to right at one diffusion baseline. Sources drop to
    the tracks below, drains rise to the tracks above, and each gate goes to
    whichever side lists its net. The tap runs beyond the outer tracks."""

    def __init__(self, cell, x, y, kind, units, below, above, body, gap=1.2):
        self.cell = cell
        self.points = {}
        top = max(w / nf for (_, _, w, _, nf, _, _, _, _) in units)
        self.low = {net: y - 1.6 - PITCH * k for k, net in enumerate(below)}
        self.high = {net: y + top + 1.75 + PITCH * k for k, net in enumerate(above)}
        cursor = x + 0.71
        for (name, dkind, w, l, nf, lvt, s, d, g) in units:
            mos = Mos(cell, cursor, y, dkind, w, l, nf, lvt)
            self.drop(mos.s(0.5), self.low[s], s)
            if name == "dummy":
                # drain strapped round the right end to the source bar
                right = cursor + mos.width + 0.35
                dx, dy = mos.d(1.0)
                wire(cell, "m1", [(dx, dy), (right, dy), (right, mos.s()[1]),
                                  (mos.s(1.0)[0], mos.s()[1])], 0.26)
            else:
                self.drop(mos.d(0.5), self.high[d], d)
            self.drop(mos.g(), self.low[g] if g in self.low else self.high[g], g)
            cursor += mos.width + gap + 0.71
        self.x1 = cursor - gap - 0.71

        self.close(x, y, kind, body, top)

    def close(self, x, y, kind, body, top):
        """Taps and well of a row whose units are placed."""
        cell = self.cell

        # tap beyond the outer tracks, tied to the body's track at the left end
        jumper = x - 0.6
        if kind == "n":
            ytap = min(self.low.values()) - 1.0
        else:
            ytap = max(self.high.values()) + 1.0
        tap(cell, "p" if kind == "n" else "n", x - 0.9, ytap - 0.205, self.x1 + 0.2, ytap + 0.205)
        ybody = self.track(body)
        wire(cell, "m1", [(jumper, ytap), (jumper, ybody)], 0.26)
        via1(cell, jumper, ybody)
        self.points.setdefault(body, []).append(jumper)
        self.bottom = ytap - 0.4 if kind == "n" else min(list(self.low.values()) + [y - 1.0]) - 0.4
        self.top = ytap + 0.4 if kind == "p" else max(list(self.high.values()) + [y + top + 1.15]) + 0.4

        # second tap under the diffusion, in li to the jumper, keeps every
        # diffusion within 15 um of a tap on tall fingers (LU.2, LU.3)
        ylow = y - 0.505
        tap(cell, "n" if kind == "p" else "p", x - 0.9, ylow - 0.205, self.x1 + 0.2, ylow + 0.205,
            metal=False)
        square(cell, "mcon", jumper, ylow, 0.085)
        if ybody > ylow:
            # body on a track above: the jumper runs on down to this tap
            wire(cell, "m1", [(jumper, ybody), (jumper, ylow - 0.2)], 0.26)
        if kind == "n":
            wire(cell, "m1", [(jumper, ybody), (jumper, ylow + 0.2)], 0.26)
        else:
            box(cell, "nwell", x - 1.2, y - 1.0, self.x1 + 0.5, ytap + 0.5)
            self.bottom = min(self.bottom, y - 1.0)

    @staticmethod
    def span(units, gap=1.2):
        """Width from the row's x to its right end."""
        widths = [2 * END + nf * l + (nf - 1) * INNER for (_, _, _, l, nf, _, _, _, _) in units]
        return 0.71 + sum(widths) + (len(widths) - 1) * (gap + 0.71)

    def track(self, net):
        return self.low[net] if net in self.low else self.high[net]

    def drop(self, point, ytrack, net):
        x, y = point
        wire(self.cell, "m1", [(x, y), (x, ytrack)], 0.26)
        via1(self.cell, x, ytrack)
        self.points.setdefault(net, []).append(x)

    def riser(self, net, x):
        """Via from the net's track up to a met3 riser at x."""
        y = self.track(net)
        via2(self.cell, x, y)
        self.points[net].append(x)
        return y

    def finish(self):
        for net, xs in self.points.items():
            y = self.track(net)
            wire(self.cell, "m2", [(min(xs), y), (max(xs), y)], 0.3)


def riser(cell, x, ys, top=None):
    """met3 riser through the given heights, with via3 to met4 at top."""
    wire(cell, "m3", [(x, min(ys)), (x, max(ys))], 0.4)
    if top is not None:
        via3(cell, x, top)


# ============================================================================
# Mirrored transistors and hand-placed rows
# ============================================================================
class MirrorMos(Mos):
    """Mos reflected about its own vertical centre line, gate pad to the
    right. A Mos and a MirrorMos placed symmetric about an axis are mirror
    images, which a cross-coupled pair needs."""

    def __init__(self, cell, x, y, kind, w, l, nf=1, lvt=False):
        scratch = gdstk.Cell("mirror")
        super().__init__(scratch, x, y, kind, w, l, nf, lvt)
        self.centre = x + self.width / 2
        for polygon in scratch.polygons:
            cell.add(polygon.mirror((self.centre, 0), (self.centre, 1)))

    def flip(self, point):
        return (snap(2 * self.centre - point[0]), point[1])

    def s(self, where=0.0):
        return self.flip(super().s(1.0 - where))

    def d(self, where=0.0):
        return self.flip(super().d(1.0 - where))

    def g(self):
        return self.flip(self.gate)


def mirror_pairs(cell, y, kind, sizes, lvt=False, inner=1.2, gap=1.91):
    """Pairs of mirror images about x = 0, listed from the axis outward as
    (w, l), a Mos on the left and a MirrorMos on the right. inner is the
    diffusion gap across the axis, gap the one between pairs, which holds a
    gate pad."""
    placed = []
    edge = inner / 2
    for (w, l) in sizes:
        width = 2 * END + l
        placed.append((Mos(cell, -edge - width, y, kind, w, l, lvt=lvt),
                       MirrorMos(cell, edge, y, kind, w, l, lvt=lvt)))
        edge += width + gap
    return placed


def tie_dummy(cell, mos, ytap):
    """Single-finger dummy of a pair row: source and gate down to the tap
    strip at ytap, drain strapped to the source round the side nearer the
    axis."""
    (dx, dy), (sx, sy), (gx, gy) = mos.d(0.5), mos.s(0.5), mos.g()
    inner = dx + (0.45 if gx < dx else -0.45)
    wire(cell, "m1", [(dx, dy), (inner, dy), (inner, sy), (sx, sy)], 0.26)
    wire(cell, "m1", [(sx, sy), (sx, ytap)], 0.26)
    wire(cell, "m1", [(gx, gy), (gx, ytap)], 0.26)


class Halves:
    """met2 tracks of a row of mirror pairs about x = 0, at Row's pitch and
    heights. A track given as (left net, right net) is split at the axis, a
    track given as one name runs across. Pins drop in met1 to the track of
    their net on their own side."""

    def __init__(self, cell, y, height, below, above):
        self.cell = cell
        self.tracks = []
        for k, nets in enumerate(below):
            self.add(nets, y - 1.6 - PITCH * k)
        for k, nets in enumerate(above):
            self.add(nets, y + height + 1.75 + PITCH * k)
        self.points = {}

    def add(self, nets, height):
        left, right = (nets, nets) if isinstance(nets, str) else nets
        self.tracks.append((height, left, right))

    def track(self, net, x):
        for (height, left, right) in self.tracks:
            if (left if x < 0 else right) == net:
                return height
        raise KeyError(net)

    def key(self, height, x):
        shared = any(h == height and left == right for (h, left, right) in self.tracks)
        return (height, 0 if shared else (-1 if x < 0 else 1))

    def drop(self, point, net):
        x, y = point
        height = self.track(net, x)
        wire(self.cell, "m1", [(x, y), (x, height)], 0.26)
        via1(self.cell, x, height)
        self.points.setdefault(self.key(height, x), []).append(x)

    def riser(self, net, x):
        height = self.track(net, x)
        via2(self.cell, x, height)
        self.points.setdefault(self.key(height, x), []).append(x)
        return height

    def twist(self, first, second, reach=0.9):
        """Cross two split tracks at the axis: first runs from its height on
        the left to second's height on the right in met3, second the other
        way in met2."""
        one, two = self.track(first, -1.0), self.track(second, -1.0)
        for height in (one, two):
            self.points.setdefault((height, -1), []).append(-reach)
            self.points.setdefault((height, 1), []).append(reach)
        via2(self.cell, -reach, one)
        wire(self.cell, "m3", [(-reach, one), (-reach, two), (reach, two)], 0.3)
        via2(self.cell, reach, two)
        wire(self.cell, "m2", [(-reach, two), (0.0, two), (0.0, one), (reach, one)], 0.3)

    def finish(self):
        """Each half of a split track spans the mirror image of the other as
        well as its own pins, so the two nets carry equal lengths."""
        for (height, side), xs in self.points.items():
            if side:
                xs = xs + [-x for x in self.points.get((height, -side), [])]
            wire(self.cell, "m2", [(min(xs), height), (max(xs), height)], 0.3)


def supplies_and_columns(cell, rows, ptaps, ntaps, span, avss, avdd, columns):
    """Tap strips across a cell of mirrored rows, each tied to its supply's
    met3 column, and a met3 riser at every (x, net) column through each row
    that carries the net. Returns each column's heights."""
    for kind, heights, x in (("p", ptaps, avss), ("n", ntaps, avdd)):
        for ytap in heights:
            tap(cell, kind, -span, ytap - 0.205, span, ytap + 0.205)
            stack(cell, x, ytap, 3)
        riser(cell, x, heights)
    ends = {}
    for x, net in columns:
        ys = []
        for row in rows:
            try:
                ys.append(row.riser(net, x))
            except KeyError:
                pass
        riser(cell, x, ys)
        ends[x] = ys
    return ends


# ============================================================================
# Output
# ============================================================================
def write(cell, out=None):
    """Write the cell alone to OUT/NAME.gds (OUT from the command line)."""
    out = Path(out or (sys.argv[1] if len(sys.argv) > 1 else "build/layout"))
    out.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("cruvet", unit=1e-6, precision=1e-9)
    lib.add(cell)
    path = out / f"{cell.name}.gds"
    lib.write_gds(path)
    print(path)


# ============================================================================
# Poly resistor
# ============================================================================
LAYER.update({"rpm": (86, 20), "polyres": (66, 13)})

HEAD = 2.08     # poly beyond the body at each end
BAR = 0.35      # res_high_po width
BAR_PITCH = 0.83


class Resistors:
    """Vertical bars of res_high_po, w 0.35, side by side at the kit's
    pitch. Each body runs from y to y + length (Magic reads l as the length
    of the 66/13 marker), with a 0.19 x 2 um contact head to met1 at each
    end. One psdm and one rpm cover the whole array, because separate ones
    would sit closer than their spacing rules allow."""

    def __init__(self, cell, x, y, length, count, pitch=BAR_PITCH):
        self.cell = cell
        self.xs = [x + k * pitch for k in range(count)]
        self.bottom, self.top = y - HEAD, y + length + HEAD
        heads = ((y - 2.0, y), (y + length, y + length + 2.0))
        for xc in self.xs:
            box(cell, "poly", xc - BAR / 2, self.bottom, xc + BAR / 2, self.top)
            box(cell, "polyres", xc - BAR / 2, y, xc + BAR / 2, y + length)
            box(cell, "npc", xc - 0.27, self.bottom - 0.095, xc + 0.27, self.top + 0.095)
            for (h0, h1) in heads:
                box(cell, "licon", xc - 0.095, h0, xc + 0.095, h1)
                box(cell, "li", xc - BAR / 2, h0 - 0.08, xc + BAR / 2, h1 + 0.08)
                for yc in cuts(h1 - h0, 0.17, 0.19, 0.0):
                    square(cell, "mcon", xc, h0 + yc, 0.085)
                box(cell, "m1", xc - 0.125, h0 - 0.05, xc + 0.125, h1 + 0.05)
        box(cell, "psdm", self.xs[0] - 0.285, self.bottom - 0.11, self.xs[-1] + 0.285, self.top + 0.11)
        box(cell, "rpm", self.xs[0] - 0.635, self.bottom - 0.2, self.xs[-1] + 0.635, self.top + 0.2)
        self.low = [(xc, y - 1.0) for xc in self.xs]
        self.high = [(xc, y + length + 1.0) for xc in self.xs]

    def link(self, a, b, end):
        """Join the heads of two neighbouring bars at one end in met1."""
        yc = (self.low if end == "low" else self.high)[a][1]
        x0, x1 = sorted((self.xs[a], self.xs[b]))
        box(self.cell, "m1", x0, yc - 0.15, x1, yc + 0.15)

    def lead(self, k, end, ytrack):
        """met1 from a head out to a met2 track at ytrack."""
        xc, yc = (self.low if end == "low" else self.high)[k]
        wire(self.cell, "m1", [(xc, yc), (xc, ytrack)], 0.25)
        via1(self.cell, xc, ytrack)
        return xc


# ============================================================================
# Series stacks and high-Vt PMOS
# ============================================================================
LAYER["hvtp"] = (78, 44)
STACK_GAP = 0.3     # uncontacted diffusion between gates in a stack


class Stack:
    """Gates in series on one diffusion, all on one poly bar above it, with
    the source strip at the left end and the drain strip at the right. The
    nodes between gates are not contacted. Same points as Mos."""

    def __init__(self, cell, x, y, kind, w, l, count, lvt=False):
        width = 2 * END + count * l + (count - 1) * STACK_GAP
        self.width = width
        box(cell, "diff", x, y, x + width, y + w)
        implant = "nsdm" if kind == "n" else "psdm"
        box(cell, implant, x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
        if lvt:
            box(cell, "lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)

        # gates and the poly bar
        bar0, bar1 = y + w + 0.2, y + w + 0.61
        gates = [x + END + k * (l + STACK_GAP) for k in range(count)]
        for gx in gates:
            box(cell, "poly", gx, y - 0.13, gx + l, bar1)
        box(cell, "poly", x - 0.71, bar0, gates[-1] + l, bar1)
        self.gate = (x - 0.505, (bar0 + bar1) / 2)
        poly_contact(cell, *self.gate)

        # end strips
        self.sbar = (y - 1.0, y - 0.7)
        self.dbar = (y + w + 0.85, y + w + 1.15)
        sx, dx = x + 0.145, x + width - 0.145
        lo, hi = sd_strip(cell, sx, y, y + w)
        box(cell, "m1", sx - 0.115, self.sbar[0], sx + 0.115, hi + 0.06)
        lo, hi = sd_strip(cell, dx, y, y + w)
        box(cell, "m1", dx - 0.115, lo - 0.06, dx + 0.115, self.dbar[1])
        self.sx = (sx - 0.115, sx + 0.115)
        self.dx = (dx - 0.115, dx + 0.115)
        box(cell, "m1", self.sx[0], self.sbar[0], self.sx[0] + 0.33, self.sbar[1])
        box(cell, "m1", self.dx[1] - 0.33, self.dbar[0], self.dx[1], self.dbar[1])
        self.dx = (self.dx[1] - 0.33, self.dx[1])

    s = Mos.s
    d = Mos.d

    def g(self):
        return self.gate


class StackRow(Row):
    """Row of series stacks, with the tracks, taps and well of a Row. Each
    unit is (name, kind, w, l, count, lvt, source, drain, gate)."""

    def __init__(self, cell, x, y, kind, units, below, above, body, gap=1.2):
        self.cell = cell
        self.points = {}
        top = max(w for (_, _, w, _, _, _, _, _, _) in units)
        self.low = {net: y - 1.6 - PITCH * k for k, net in enumerate(below)}
        self.high = {net: y + top + 1.75 + PITCH * k for k, net in enumerate(above)}
        cursor = x + 0.71
        for (name, dkind, w, l, count, lvt, s, d, g) in units:
            stack = Stack(cell, cursor, y, dkind, w, l, count, lvt)
            self.drop(stack.s(0.5), self.low[s], s)
            self.drop(stack.d(0.5), self.high[d], d)
            self.drop(stack.g(), self.low[g] if g in self.low else self.high[g], g)
            cursor += stack.width + gap + 0.71
        self.x1 = cursor - gap - 0.71

        self.close(x, y, kind, body, top)

    @staticmethod
    def span(units, gap=1.2):
        widths = [2 * END + count * l + (count - 1) * STACK_GAP
                  for (_, _, _, l, count, _, _, _, _) in units]
        return 0.71 + sum(widths) + (len(widths) - 1) * (gap + 0.71)
