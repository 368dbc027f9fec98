# ============================================================================
# vcm_gen.py  Layout of the slow mid-supply generator
# ============================================================================
import gdstk

from devices import (PITCH, box, label, wire, mim, Row, riser, write)


HOLD = 112.0     # xch, 25 pF
KICK = 22.0      # xcp, start-up coupling


def dummy(kind, w, l, lvt, body):
    return ("dummy", kind, w, l, 1, lvt, body, body, body)


def vcm_gen():
    cell = gdstk.Cell("vcm_gen")
    edge = 0.0

    def row(y, kind, units, below, above, body):
        return Row(cell, edge - Row.span(units), y, kind, units, below, above, body)

    def above(previous, below, margin=1.5):
        """Baseline of the next row, clear of the previous row's top."""
        return previous.top + margin + 1.6 + PITCH * (len(below) - 1) + 1.4

    # ------------------------------------------------------------------------
    # Rows, bottom to top, right ends aligned on the risers
    # ------------------------------------------------------------------------
    # bias copies
    bd = ("xbd", "n", 25, 8, 5, False, "avss", "bias", "bias")
    bm = ("xbm", "n", 25, 8, 5, False, "avss", "boost", "bias")
    copies = row(0.0, "n", [bd, bm], below=["avss"], above=["bias", "boost"], body="avss")

    # tail, power-on drain and boost switch
    bt = ("xbt", "n", 0.42, 8, 1, False, "avss", "tail", "bias")
    pd = ("xpd", "n", 0.42, 8, 1, False, "avss", "start", "bias")
    bs = ("xbs", "n", 0.42, 1, 1, True, "boost", "tail", "start")
    below = ["avss", "boost"]
    small = row(above(copies, below), "n", [bt, pd, bs], below=below,
                above=["tail", "start", "bias"], body="avss")

    # Input pair as ABBA halves between dummies, so a linear gradient along
    # the row cancels in the follower's offset
    ni = dummy("n", 2, 8, False, "avss")
    i1 = ("xi1", "n", 2, 8, 1, False, "tail", "c1", "mid")
    i2 = ("xi2", "n", 2, 8, 1, False, "tail", "c2", "vcm")
    below = ["tail", "avss"]
    pair = row(above(small, below), "n", [ni, i1, i2, i2, i1, ni], below=below,
               above=["c1", "c2", "mid", "vcm"], body="avss")

    # cascodes, the same plan
    nk = dummy("n", 2, 1, True, "avss")
    k1 = ("xk1", "n", 2, 1, 1, True, "c1", "mirror", "mid")
    k2 = ("xk2", "n", 2, 1, 1, True, "c2", "vcm", "mid")
    below = ["c1", "c2", "avss"]
    cascode = row(above(pair, below), "n", [nk, k1, k2, k2, k1, nk], below=below,
                  above=["mirror", "vcm", "mid"], body="avss")

    # high-Vt mirror, the same plan
    pl = dummy("p", 0.75, 20, False, "avdd")
    l1 = ("xl1", "p", 0.75, 20, 1, False, "avdd", "mirror", "mirror")
    l2 = ("xl2", "p", 0.75, 20, 1, False, "avdd", "vcm", "mirror")
    below = ["avdd"]
    units = [pl, l1, l2, l2, l1, pl]
    y = above(cascode, below, margin=2.0)
    mirror = row(y, "p", units, below=below, above=["mirror", "vcm"], body="avdd")
    x0 = edge - Row.span(units) + 0.71
    box(cell, "hvtp", x0 - 0.18, y - 0.18, mirror.x1 + 0.18, y + 0.75 + 0.18)

    # Divider: the upper stack in a well on avdd, the lower stack in a well on
    # mid. Both rows are drawn alike, with xbc and a dummy of its size at the
    # left ends, so the two stacks see the same surroundings.
    bc = ("xbc", "p", 0.42, 20, 1, False, "avdd", "bias", "mid")
    du1 = ("xdu1", "p", 0.84, 20, 1, False, "avdd", "upper", "mid")
    du2 = ("xdu2", "p", 0.84, 20, 1, False, "mid", "upper", "mid")
    below = ["avdd", "mid"]
    upper = row(above(mirror, below, margin=2.0), "p",
                [bc, du1, du2, dummy("p", 0.84, 20, False, "avdd")],
                below=below, above=["upper", "bias"], body="avdd")

    dl1 = ("xdl1", "p", 0.84, 20, 1, False, "mid", "lower", "avss")
    dl2 = ("xdl2", "p", 0.84, 20, 1, False, "avss", "lower", "avss")
    below = ["mid", "avss"]
    lower = row(above(upper, below, margin=2.5), "p",
                [dummy("p", 0.42, 20, False, "mid"), dl1, dl2, dummy("p", 0.84, 20, False, "mid")],
                below=below, above=["lower"], body="mid")

    rows = [copies, small, pair, cascode, mirror, upper, lower]

    # ------------------------------------------------------------------------
    # Risers right of the rows
    # ------------------------------------------------------------------------
    # start and avss join a capacitor's bottom plate, and KLayout keeps 1.2 um
    # between such a plate and any other met3, so their columns stand apart
    nets = ["start", "avdd", "bias", "boost", "tail", "c1", "c2", "mid", "mirror", "vcm", "avss"]
    place = [0.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 12.0]
    column = {}
    for net, offset in zip(nets, place):
        x = edge + 2.0 + offset
        ys = [r.riser(net, x) for r in rows if net in r.points]
        column[net] = (x, ys)

    for r in rows:
        r.finish()

    # ------------------------------------------------------------------------
    # Capacitors
    # ------------------------------------------------------------------------
    # The hold capacitor's bottom plate on avss meets the avss riser, which
    # is the column nearest to it. Its top plate, vcm, is reached in met4.
    xa, ya = column["avss"][0], copies.bottom
    hold_x, hold_y = xa + 1.8, ya + 0.2
    mim(cell, hold_x, hold_y, HOLD)
    riser(cell, xa, column["avss"][1] + [ya + 1.0])
    box(cell, "m3", xa - 0.2, hold_y - 0.2, hold_x, hold_y + 2.0)

    xv, ysv = column["vcm"]
    y_vcm = hold_y + HOLD / 2
    riser(cell, xv, ysv + [y_vcm], top=y_vcm)
    wire(cell, "m4", [(xv, y_vcm), (hold_x + 0.6, y_vcm)], 0.8)

    # start-up capacitor above the rows, top plate on avdd
    kick_x = edge - KICK - 4.0
    kick_y = lower.top + 3.0
    mim(cell, kick_x, kick_y, KICK)
    xs, yss = column["start"]
    y_start = kick_y + 2.0
    riser(cell, xs, yss + [y_start])
    wire(cell, "m3", [(xs, y_start), (kick_x + KICK, y_start)], 0.5)

    xd, ysd = column["avdd"]
    y_avdd = kick_y + KICK / 2
    riser(cell, xd, ysd + [y_avdd], top=y_avdd)
    wire(cell, "m4", [(xd, y_avdd), (kick_x + KICK - 0.6, y_avdd)], 0.8)

    # remaining risers
    for net in ("bias", "boost", "tail", "c1", "c2", "mid", "mirror"):
        x, ys = column[net]
        riser(cell, x, ys)

    # ------------------------------------------------------------------------
    # Ports and probes
    # ------------------------------------------------------------------------
    label(cell, "m4", "vcm", hold_x + 0.6, y_vcm)
    label(cell, "m4", "avdd", xd, y_avdd)
    label(cell, "m3", "avss", xa, ya + 1.0)
    for net in ("mid", "bias", "tail", "start"):
        x, ys = column[net]
        label(cell, "m3", net, x, min(ys))
    return cell


if __name__ == "__main__":
    write(vcm_gen())
