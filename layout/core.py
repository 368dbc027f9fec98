# ============================================================================
# core.py  Layout of the sample-and-hold and the integrator
# ============================================================================
import math
import sys
from pathlib import Path

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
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
    for yc in cuts(y1 - y0, 0.17, 0.17, 0.06):
        square(cell, "licon", x, y0 + yc, 0.085)
    lo = y0 + cuts(y1 - y0, 0.17, 0.17, 0.06)[0] - 0.165
    hi = y0 + cuts(y1 - y0, 0.17, 0.17, 0.06)[-1] + 0.165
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

    def __init__(self, cell, x, y, kind, w, l, nf=1, lvt=False, swap=False):
        self.x, self.y, self.w, self.l, self.nf = x, y, w / nf, l, nf
        fw = self.w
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
        if swap:
            source, drain = drain, source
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


def tap(cell, kind, x0, y0, x1, y1):
    """Substrate or well tap strip, contacted to met1 along its length."""
    box(cell, "tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    yc = (y0 + y1) / 2
    centres = [x0 + c for c in cuts(x1 - x0, 0.17, 0.17, 0.06)]
    for xc in centres:
        square(cell, "licon", xc, yc, 0.085)
    box(cell, "li", centres[0] - 0.165, yc - 0.085, centres[-1] + 0.165, yc + 0.085)
    for xc in [centres[0] - 0.165 + c for c in cuts(centres[-1] - centres[0] + 0.33, 0.17, 0.19, 0.0)]:
        square(cell, "mcon", xc, yc, 0.085)
    box(cell, "m1", centres[0] - 0.195, yc - 0.145, centres[-1] + 0.195, yc + 0.145)


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------
def mim(cell, x, y, side, bottom=0.2):
    """cap_mim_m3_1 with its capm square at (x, y); top plate in met4 with a
    ring of via3, bottom plate the met3 under it."""
    box(cell, "capm", x, y, x + side, y + side)
    box(cell, "m3", x - bottom, y - bottom, x + side + bottom, y + side + bottom)
    inset = 0.195
    box(cell, "m4", x + inset, y + inset, x + side - inset, y + side - inset)
    edge = 0.5
    ring = cuts(side - 2 * edge, 0.2, 0.2, 0.0)
    for across in (edge, side - edge):
        for along in ring:
            square(cell, "via3", x + edge + along, y + across, 0.1)
        for along in ring[1:-1]:
            square(cell, "via3", x + across, y + edge + along, 0.1)
    return (x + side / 2, y + side / 2)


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
    wire(cell, "m4", [(rail, xdp.d()[1]), (cap_x + 1.0, xdp.d()[1])], 0.5)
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


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    for make in (sample_hold,):
        cell = make()
        lib = gdstk.Library("cruvet", unit=1e-6, precision=1e-9)
        lib.add(cell)
        lib.write_gds(out / f"{cell.name}.gds")
        print(f"{out / cell.name}.gds")


if __name__ == "__main__":
    main()
