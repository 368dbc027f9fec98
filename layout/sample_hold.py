# ============================================================================
# sample_hold.py  Layout of the sample-and-hold
# ============================================================================
import gdstk

from devices import (box, label, wire, via1, stack, Mos, tap, mim, write)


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


if __name__ == "__main__":
    write(sample_hold())
