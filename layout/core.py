# ============================================================================
# core.py  Layout of the sample-and-hold and the integrator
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
# sample_hold
# ============================================================================
def sample_hold():
    cell = gdstk.Cell("sample_hold")

    # Main and dummy top-plate switches, NMOS then PMOS
    xtn = Mos(cell, 3.0, 0.0, "n", 2.0, 0.15, lvt=True)
    xdn = Mos(cell, 4.7, 0.0, "n", 1.0, 0.15, lvt=True)
    xtp = Mos(cell, 3.0, 5.5, "p", 4.0, 0.35, lvt=True)
    xdp = Mos(cell, 4.9, 5.5, "p", 2.0, 0.35, lvt=True)
    box(cell, "nwell", 1.9, 4.2, 6.5, 12.5)
    tap(cell, "n", 2.2, 11.8, 6.2, 12.21)

    # Bottom-plate switch beside the capacitor
    xbot = Mos(cell, 7.6, 0.0, "n", 0.84, 0.15)
    tap(cell, "p", 2.2, -2.3, 8.6, -1.89)
    sx, sy = xbot.s()
    wire(cell, "m1", [(sx, sy), (sx, -2.1)], 0.3)

    # Hold capacitor, top plate on held
    cap_x, cap_y, side = 10.0, -2.0, 31.5
    mim(cell, cap_x, cap_y, side)

    # held
    rail = 6.5
    for (x, y) in (xtn.s(), xdn.s(), xtp.s(), xdp.s(), xdn.d(), xdp.d()):
        via1(cell, x, y)
    for y in (xtn.s()[1], xtp.s()[1]):
        wire(cell, "m2", [(xtn.s()[0], y), (rail, y)], 0.3)
    for (x, y) in (xdn.d(), xdp.d()):
        wire(cell, "m2", [(x, y), (rail, y)], 0.3)
    wire(cell, "m2", [(rail, xtn.s()[1]), (rail, xdp.d()[1])], 0.3)
    stack(cell, rail, xdp.d()[1], 4)
    wire(cell, "m4", [(rail, xdp.d()[1]), (rail, cap_y + side / 2), (cap_x + 0.6, cap_y + side / 2)], 0.5)
    label(cell, "m2", "held", rail, 3.0)

    # bot
    stack(cell, *xbot.d(), 3)
    wire(cell, "m3", [xbot.d(), (cap_x, xbot.d()[1])], 0.5)

    # in
    track = 1.4
    for x, y in (xtn.d(), xtp.d()):
        via1(cell, x, y)
        wire(cell, "m2", [(x, y), (track, y)], 0.3)
    wire(cell, "m2", [(track, xtn.d()[1]), (track, xtp.d()[1])], 0.3)
    label(cell, "m2", "in", track, 6.0)

    # trk_on
    stack(cell, *xtn.g(), 3)
    stack(cell, *xdp.g(), 3)
    gx, gy = xtn.g()
    wire(cell, "m3", [(gx, gy), (gx, xdp.g()[1]), xdp.g()], 0.3)
    label(cell, "m3", "trk_on", gx, 5.0)

    # trk_onb
    track = 0.9
    via1(cell, *xdn.g())
    wire(cell, "m2", [xdn.g(), (track, xdn.g()[1])], 0.3)
    stack(cell, track, xdn.g()[1], 3)
    stack(cell, *xtp.g(), 3)
    wire(cell, "m3", [(track, xdn.g()[1]), (track, xtp.g()[1]), xtp.g()], 0.3)
    label(cell, "m3", "trk_onb", track, 5.0)

    # bot_on
    via1(cell, *xbot.g())
    wire(cell, "m2", [xbot.g(), (xbot.g()[0], -3.0)], 0.3)
    label(cell, "m2", "bot_on", xbot.g()[0], -2.9)

    # supplies
    label(cell, "m1", "avss", 5.0, -2.095)
    label(cell, "m1", "avdd", 4.0, 12.005)

    return cell


# ============================================================================
# integrator
# ============================================================================
UNIT = 49.85    # 5 pF of cap_mim_m3_1
STEP = 54.0     # unit pitch of the feedback array
GUARD = 1.2     # met3 guard round the 5 pF unit


def fbcap(cell, ax, ay):
    """5 x 5 units: the 5 pF unit in the centre, seven 35 pF units round it,
    four units from we to avss at the edge centres, six units of C_ref from
    vref to avss in the two lower corners, and dummies with both plates on
    avss in the rest. Returns the exits."""
    plan = ["rrwrr",
            "drxxr",
            "wxoxw",
            "dxxxd",
            "ddwdd"]          # row 0 at the bottom
    kind = {(r, c): plan[r][c] for r in range(5) for c in range(5)}
    origin = {(r, c): (ax + c * STEP, ay + r * STEP) for (r, c) in kind}
    centre = (2, 2)
    # C_ref units carry pads only where their bridges and exit land
    pads = {(0, 0): "lr", (0, 1): "ltb", (1, 1): "b", (0, 3): "rb", (0, 4): "lt", (1, 4): "b"}
    for key, (x, y) in origin.items():
        if key == centre:
            mim(cell, x, y, UNIT, edges="t", half=0.6)
        elif key in pads:
            mim(cell, x, y, UNIT, edges=pads[key])
        else:
            mim(cell, x, y, UNIT)

    def gap(a, b):
        """Centre of the gap between two neighbouring units."""
        (xa, ya), (xb, yb) = origin[a], origin[b]
        return ((xa + xb) / 2 + UNIT / 2, (ya + yb) / 2 + UNIT / 2)

    def bridge(a, b, layer, width=2.0):
        (xc, yc) = gap(a, b)
        half = STEP / 2 - UNIT / 2 + 0.6
        if a[0] == b[0]:
            box(cell, layer, xc - half, yc - width / 2, xc + half, yc + width / 2)
        else:
            box(cell, layer, xc - width / 2, yc - half, xc + width / 2, yc + half)
        return xc, yc

    # we: top plates of every unit that is not a dummy. The 5 pF unit has one
    # short pad and a narrow bridge to the unit above, because Magic reads all
    # met4 over its bottom plate as capacitance from we to out.
    real = [k for k in kind if kind[k] in "xow"]
    above = (centre[0] + 1, centre[1])
    for (r, c) in real:
        for nb in ((r, c + 1), (r + 1, c)):
            if centre not in ((r, c), nb) and nb in real:
                bridge((r, c), nb, "m4")
    bridge(centre, above, "m4", width=1.2)

    # x35: a chain of bottom plates round the centre
    chain = [(2, 1), (3, 1), (3, 2), (3, 3), (2, 3), (1, 3), (1, 2)]
    for a, b in zip(chain, chain[1:]):
        bridge(a, b, "m3")

    # dummies: plates shorted on each bridge, all on avss. The we units share
    # the dummies' met3 bottom plates but not their met4.
    dummies = [k for k in kind if kind[k] == "d"]
    grounded = [k for k in kind if kind[k] in "dwr"]
    we_gap = ((2, 0), (3, 0))
    for (r, c) in grounded:
        for nb in ((r, c + 1), (r + 1, c)):
            if nb in grounded:
                xc, yc = bridge((r, c), nb, "m3")
                if (r, c) in dummies and nb in dummies and ((r, c), nb) != we_gap:
                    bridge((r, c), nb, "m4")
                    for k in (-0.5, 0.0, 0.5):
                        if (r, c)[0] == nb[0]:
                            square(cell, "via3", xc, yc + k, 0.1)
                        else:
                            square(cell, "via3", xc + k, yc, 0.1)

    # C_ref: top plates joined in met4 without vias, bottom plates on the
    # grounded met3 bridges above. The right-hand group joins the left one by
    # a met4 strap below the array, clear of the we unit's pad between them.
    bridge((0, 0), (0, 1), "m4")
    bridge((0, 1), (1, 1), "m4")
    bridge((0, 3), (0, 4), "m4")
    bridge((0, 4), (1, 4), "m4")
    strap_y = ay - 1.6
    for key in ((0, 1), (0, 3)):
        xk, yk = origin[key]
        box(cell, "m4", xk + UNIT / 2 - 0.4, strap_y - 0.4, xk + UNIT / 2 + 0.4, yk + 0.6)
    box(cell, "m4", origin[(0, 1)][0] + UNIT / 2 - 0.4, strap_y - 0.4,
        origin[(0, 3)][0] + UNIT / 2 + 0.4, strap_y + 0.4)

    # Guard round the 5 pF unit. It takes the field between the out plate and
    # the x35 plates beside it, which would otherwise add to the 5 pF. The
    # pitch leaves 1.475 um from the guard to every capm (capm.11 asks 1.34).
    # To the left it widens down onto the dummies of row 1, which hold it at
    # avss and cover the out wire.
    left = ax - 3.0
    xo, yo = origin[centre]
    middle = (STEP - UNIT) / 2
    outer, inner = middle + GUARD / 2, middle - GUARD / 2
    box(cell, "m3", xo - outer, yo - outer, xo + UNIT + outer, yo - inner)
    box(cell, "m3", xo - outer, yo + UNIT + inner, xo + UNIT + outer, yo + UNIT + outer)
    box(cell, "m3", xo - outer, yo - outer, xo - inner, yo + UNIT + outer)
    box(cell, "m3", xo + UNIT + inner, yo - outer, xo + UNIT + outer, yo + UNIT + outer)
    box(cell, "m3", left, yo - 2 * middle + 0.2, xo - outer, yo - inner)

    # out leaves the plate's corner by a via2 inside the guard and runs under
    # the guard in met2 to the left edge
    yout = yo - middle
    xv, yv = xo + 1.0, yo - 0.5
    box(cell, "m3", xv - 0.5, yo - 0.8, xv + 0.5, yo)
    via2(cell, xv, yv)
    wire(cell, "m2", [(xv, yv), (xv, yout), (xo - middle, yout), (xo - middle, yout - 1.0),
                      (left, yout - 1.0)], 0.5)

    # x35 and we leave between rows 2 and 3 on the left
    xx, yx = gap((2, 1), (3, 1))
    via2(cell, xx, yx)
    wire(cell, "m2", [(xx, yx), (left, yx)], 0.5)
    wire(cell, "m4", [(xx, yx), (left, yx)], 0.8)
    xs, ys = origin[(1, 0)]
    wire(cell, "m4", [(xs + 0.6, ys + UNIT / 2), (left, ys + UNIT / 2)], 1.0)

    # The avss exit also takes the met3 bottom plates down by via3 outside the
    # plate, since no dummy beside the exit's unit ties its plates together.
    box(cell, "m3", left + 0.5, ys + UNIT / 2 - 0.5, xs, ys + UNIT / 2 + 0.5)
    for k in (-0.25, 0.25):
        square(cell, "via3", left + 1.3, ys + UNIT / 2 + k, 0.1)
    xr, yr = origin[(0, 0)]
    return {"out": (left, yout - 1.0), "x35": (left, yx), "we": (left, yx),
            "avss": (left, ys + UNIT / 2), "vref": (xr + 0.6, yr + UNIT / 2)}


def integrator():
    cell = gdstk.Cell("integrator")
    ax, ay = 55.0, 0.0
    exits = fbcap(cell, ax, ay)

    def dummy(kind, w, l, nf, lvt, body):
        return ("dummy", kind, w, l, nf, lvt, body, body, body)

    # ------------------------------------------------------------------------
    # OTA rows, bottom to top, right ends aligned on the risers
    # ------------------------------------------------------------------------
    edge = -3.0

    def row(y, kind, units, below, above, body):
        return Row(cell, edge - Row.span(units), y, kind, units, below, above, body)

    n7 = dummy("n", 7, 2, 1, False, "avss")
    a7 = ("xm7", "n", 7, 2, 1, False, "avss", "bot_l", "mir")
    b8 = ("xm8", "n", 7, 2, 1, False, "avss", "bot_r", "mir")
    mirror = row(110.0, "n", [n7, a7, b8, b8, a7, n7],
                 below=["avss"], above=["bot_l", "bot_r", "mir"], body="avss")

    # fingers of 14 um keep every n+ within 15 um of a p-tap (LU.2)
    n9 = dummy("n", 28, 4, 2, False, "avss")
    c9 = ("xm9", "n", 28, 4, 2, False, "bot_l", "mir", "vbnc")
    e10 = ("xm10", "n", 28, 4, 2, False, "bot_r", "out", "vbnc")
    cascode = row(mirror.top + 5.6, "n", [n9, c9, e10, e10, c9, n9],
                  below=["bot_l", "bot_r", "avss"], above=["vbnc", "mir", "out"], body="avss")

    n0 = dummy("n", 2, 2, 1, False, "avss")
    t0 = ("xm0", "n", 32, 2, 16, False, "avss", "tail", "vbn")
    tail = row(cascode.top + 4.0, "n", [n0, t0, n0],
               below=["avss"], above=["vbn", "tail"], body="avss")

    n1 = dummy("n", 14, 1, 2, True, "avss")
    qa = ("xm1a", "n", 14, 1, 2, True, "tail", "fold_r", "we")
    qb = ("xm2a", "n", 14, 1, 2, True, "tail", "fold_l", "vref")
    qc = ("xm1b", "n", 14, 1, 2, True, "tail", "dio_l", "we")
    qd = ("xm2b", "n", 14, 1, 2, True, "tail", "dio_r", "vref")
    pair = row(tail.top + 4.8, "n", [n1, qa, qb, qc, qd, qd, qc, qb, qa, n1],
               below=["tail", "avss"], above=["fold_r", "fold_l", "dio_l", "dio_r", "vref", "we"],
               body="avss")

    # fingers of 21 um keep every p+ within 15 um of one of the two n-taps (LU.3)
    p5 = dummy("p", 42, 4, 2, False, "avdd")
    c5 = ("xm5", "p", 42, 4, 2, False, "fold_l", "mir", "vbpc")
    c6 = ("xm6", "p", 42, 4, 2, False, "fold_r", "out", "vbpc")
    pcascode = row(pair.top + 4.6, "p", [p5, c5, c6, c6, c5, c5, c6, c6, c5, p5],
                   below=["fold_l", "fold_r", "avdd"], above=["vbpc", "mir", "out"], body="avdd")

    p3 = dummy("p", 7, 1, 2, False, "avdd")
    m3a = ("xm3a", "p", 7, 1, 2, False, "avdd", "fold_l", "dio_l")
    m3b = ("xm3b", "p", 7, 1, 2, False, "avdd", "dio_l", "dio_l")
    left_mirror = row(pcascode.top + 3.0, "p",
                      [p3, m3a, m3a, m3b, m3a, m3a, m3b, m3a, m3a, p3],
                      below=["avdd"], above=["dio_l", "fold_l"], body="avdd")

    m4a = ("xm4a", "p", 7, 1, 2, False, "avdd", "fold_r", "dio_r")
    m4b = ("xm4b", "p", 7, 1, 2, False, "avdd", "dio_r", "dio_r")
    right_mirror = row(left_mirror.top + 3.0, "p",
                       [p3, m4a, m4a, m4b, m4a, m4a, m4b, m4a, m4a, p3],
                       below=["avdd"], above=["dio_r", "fold_r"], body="avdd")

    ota = [mirror, cascode, tail, pair, pcascode, left_mirror, right_mirror]
    ota_right = max(row.x1 for row in ota)

    # risers between the OTA and the switches
    column = {}
    nets = ["vbn", "vbnc", "vbpc", "vref", "tail", "bot_l", "bot_r", "mir",
            "fold_l", "fold_r", "dio_l", "dio_r", "out", "avss", "avdd", "we"]
    for k, net in enumerate(nets):
        x = ota_right + 2.0 + 1.0 * k
        ys = [row.riser(net, x) for row in ota if net in row.points]
        column[net] = (x, ys)

    # ------------------------------------------------------------------------
    # Switch rows, bottom to top
    # ------------------------------------------------------------------------
    sx = ota_right + 2.0 + 1.0 * len(nets) + 2.0
    phases = ["rst_onb", "rst_on", "wide_onb", "wide_on"]
    s2n_r = ("xrst.xs2n", "n", 6, 0.15, 1, True, "out", "xrst_m", "rst_on")
    s3n_r = ("xrst.xs3n", "n", 2, 0.15, 1, True, "vs", "xrst_m", "rst_onb")
    s2n_w = ("xrange.xs2n", "n", 6, 0.15, 1, True, "out", "xrange_m", "wide_on")
    s3n_w = ("xrange.xs3n", "n", 2, 0.15, 1, True, "vs", "xrange_m", "wide_onb")
    s1n_w = ("xrange.xs1n", "n", 3, 0.15, 1, True, "x35", "xrange_m", "wide_on")
    nswitch = Row(cell, sx, 15.0, "n", [s2n_r, s3n_r, s2n_w, s3n_w, s1n_w],
                  below=["out", "vs", "x35", "avss"] + phases, above=["xrst_m", "xrange_m"],
                  body="avss", gap=1.6)

    s2p_r = ("xrst.xs2p", "p", 12, 0.35, 1, True, "out", "xrst_m", "rst_onb")
    s3p_r = ("xrst.xs3p", "p", 4, 0.35, 1, True, "vs", "xrst_m", "rst_on")
    s2p_w = ("xrange.xs2p", "p", 12, 0.35, 1, True, "out", "xrange_m", "wide_onb")
    s3p_w = ("xrange.xs3p", "p", 4, 0.35, 1, True, "vs", "xrange_m", "wide_on")
    pswitch = Row(cell, sx, nswitch.top + 9.0, "p", [s2p_r, s3p_r, s2p_w, s3p_w],
                  below=["out", "vs", "avdd"] + phases,
                  above=["xrst_m", "xrange_m"], body="avdd", gap=1.6)

    s1_w = ("xrange.xs1", "p", 12, 0.35, 1, True, "xrange_m", "x35", "wide_onb")
    range_s1 = Row(cell, sx, pswitch.top + 5.0, "p", [s1_w],
                   below=["xrange_m", "wide_onb"], above=["x35"], body="xrange_m")
    s1_r = ("xrst.xs1", "p", 12, 0.35, 1, True, "xrst_m", "we", "rst_onb")
    reset_s1 = Row(cell, sx, range_s1.top + 5.0, "p", [s1_r],
                   below=["xrst_m", "rst_onb"], above=["we"], body="xrst_m")

    # the short across the idle 35 pF sits next to both plates' wires
    s4 = ("xrange.xs4", "p", 1.68, 0.35, 1, True, "we", "x35", "wide_on")
    short = Row(cell, sx, reset_s1.top + 5.0, "p", [s4],
                below=["we", "avdd", "wide_on"], above=["x35"], body="avdd")

    switches = [nswitch, pswitch, range_s1, reset_s1, short]
    sw_right = max(row.x1 for row in switches)
    signals = ["out", "vs", "avss", "avdd", "xrst_m", "xrange_m", "x35", "we"]
    for k, net in enumerate(signals):
        x = sw_right + 2.0 + 1.0 * k
        ys = [row.riser(net, x) for row in switches if net in row.points]
        column["sw_" + net] = (x, ys)
    for k, net in enumerate(phases):
        x = sw_right + 2.0 + 1.0 * len(signals) + 5.0 + 1.0 * k
        ys = [row.riser(net, x) for row in switches if net in row.points]
        column[net] = (x, ys)

    # ------------------------------------------------------------------------
    # Reference switch, below the OTA and left of the vref riser
    # ------------------------------------------------------------------------
    # S1 and its half-size dummy in one n-well on vcm. Its own row and
    # columns keep vref's wiring away from out and from the reset and range
    # phases.
    rx = ota_right - 24.0
    s1_f = ("xref", "p", 0.84, 0.35, 1, True, "vref", "vcm", "ref_onb")
    d1_f = ("dummy", "p", 0.42, 0.35, 1, True, "vref", "vref", "ref_on")
    ref_s1 = Row(cell, rx, 40.0, "p", [s1_f, d1_f],
                 below=["vref", "ref_onb", "ref_on"], above=["vcm"], body="vcm", gap=1.6)

    reference = [ref_s1]
    ref_nets = ["vcm", "ref_on", "ref_onb"]
    for k, net in enumerate(ref_nets):
        x = rx - 2.5 - 1.0 * k
        ys = [row.riser(net, x) for row in reference if net in row.points]
        column["ref_" + net] = (x, ys)
    column["vref"][1].append(ref_s1.riser("vref", column["vref"][0]))

    # we clamp beside the reset S1, its cathode on that row's we track
    reset_s1.drop(clamp_diode(cell, reset_s1.x1 + 3.9, reset_s1.track("xrst_m") + 7.55),
                  reset_s1.track("we"), "we")

    for row in ota + switches + reference:
        row.finish()

    # ------------------------------------------------------------------------
    # Joins
    # ------------------------------------------------------------------------
    bottom = min(row.bottom for row in switches) - 3.0
    x_out, y_out = exits["out"]
    x_we, y_we = exits["we"]
    x_ss, y_ss = exits["avss"]
    y_supply = nswitch.top + 4.0

    # out: both columns to the exit line
    for key in ("out", "sw_out"):
        x, ys = column[key]
        riser(cell, x, ys + [y_out])
        via2(cell, x, y_out)
    wire(cell, "m2", [(column["out"][0], y_out), (x_out, y_out)], 0.5)

    # x35 and we
    x, ys = column["sw_x35"]
    riser(cell, x, ys + [y_we])
    via2(cell, x, y_we)
    wire(cell, "m2", [(x, y_we), (x_out, y_we)], 0.5)
    for key in ("we", "sw_we"):
        x, ys = column[key]
        riser(cell, x, ys + [y_we], top=y_we)
    wire(cell, "m4", [(column["we"][0], y_we), (x_we, y_we)], 0.8)

    # supplies
    for net, y in (("avdd", y_supply), ("avss", y_supply - 2.0)):
        for key in (net, "sw_" + net):
            x, ys = column[key]
            riser(cell, x, ys + [y], top=y)
        wire(cell, "m4", [(column[net][0], y), (column["sw_" + net][0], y)], 1.0)
    x, ys = column["sw_avss"]
    riser(cell, x, ys + [y_ss], top=y_ss)
    wire(cell, "m4", [(x, y_ss), (x_ss, y_ss)], 1.0)

    # vref: the OTA's riser down past the switches' ends, then in met4 under
    # them to C_ref's exit
    x, ys = column["vref"]
    y_ref = bottom - 1.9
    x_ref, y_cref = exits["vref"]
    riser(cell, x, ys + [y_ref], top=y_ref)
    wire(cell, "m4", [(x, y_ref), (x_ref - 1.6, y_ref), (x_ref - 1.6, y_cref), (x_ref, y_cref)], 0.5)

    # remaining risers, ports at the ends
    for net in ("vbn", "vbnc", "vbpc"):
        x, ys = column[net]
        riser(cell, x, ys + [min(ys) - 3.0])
        label(cell, "m3", net, x, min(ys) - 2.8)
    for net in ("vcm", "ref_on", "ref_onb"):
        x, ys = column["ref_" + net]
        riser(cell, x, ys + [bottom])
        label(cell, "m3", net, x, bottom + 0.2)
    for net in ("tail", "bot_l", "bot_r", "mir", "fold_l", "fold_r", "dio_l", "dio_r",
                "sw_xrst_m", "sw_xrange_m"):
        x, ys = column[net]
        riser(cell, x, ys)
    x, ys = column["sw_vs"]
    riser(cell, x, ys + [bottom])
    label(cell, "m3", "vs", x, bottom + 0.2)
    for net in phases:
        x, ys = column[net]
        riser(cell, x, ys + [bottom])
        label(cell, "m3", net, x, bottom + 0.2)

    # vbp reaches no device of the OTA
    box(cell, "m3", column["vbn"][0] - 3.0, bottom, column["vbn"][0] - 2.6, bottom + 2.0)
    label(cell, "m3", "vbp", column["vbn"][0] - 2.8, bottom + 0.2)

    # port and probe labels
    label(cell, "m4", "we", x_we, y_we)
    label(cell, "m2", "out", x_out, y_out)
    label(cell, "m2", "x35", x_out, y_we)
    label(cell, "m4", "avdd", column["avdd"][0], y_supply)
    label(cell, "m4", "avss", column["avss"][0], y_supply - 2.0)
    label(cell, "m3", "xrst_m", column["sw_xrst_m"][0], column["sw_xrst_m"][1][0])
    label(cell, "m3", "xrange_m", column["sw_xrange_m"][0], column["sw_xrange_m"][1][0])
    label(cell, "m3", "vref", column["vref"][0], y_ref + 2.0)
    return cell


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    for make in (sample_hold, integrator):
        cell = make()
        lib = gdstk.Library("cruvet", unit=1e-6, precision=1e-9)
        lib.add(cell)
        lib.write_gds(out / f"{cell.name}.gds")
        print(f"{out / cell.name}.gds")


if __name__ == "__main__":
    main()
