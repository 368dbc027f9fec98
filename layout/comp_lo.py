# ============================================================================
# comp_lo.py  Layout of the lower window comparator
# ============================================================================
import gdstk

from devices import (PITCH, box, label, wire, tap, riser, mirror_pairs, tie_dummy, Mos, Halves,
                     write, supplies_and_columns)


SPAN = 17.4     # taps run across the cell to the supply columns
GAP = 3.0       # from a row's top to the next row's origin, less its tracks below

# Each half's nets rise on its own side, clk and clkb on both, so every
# clock track spans the cell symmetrically and couples alike into both halves.
COLUMNS = [(-11.0, "x1"), (-12.0, "outa"), (-13.0, "clrb"), (-14.0, "outc"), (-15.0, "clkb"),
           (-16.0, "clk"), (11.0, "x2"), (12.0, "outb"), (13.0, "setb"), (14.0, "out"),
           (15.0, "clkb"), (16.0, "clk")]
AVSS, AVDD = -17.0, 17.0
INVERTER = 10.1     # clock inverter beyond the right end of the logic rows


def sink(cell, point, ytap):
    x, y = point
    wire(cell, "m1", [(x, y), (x, ytap)], 0.26)


def origin(top, below):
    return top + GAP + PITCH * len(below)


def summit(y, height, above):
    return y + height + 1.75 + PITCH * (len(above) - 1) + 0.4


def comp_lo():
    cell = gdstk.Cell("comp_lo")
    ptaps, ntaps = [], []

    # ------------------------------------------------------------------------
    # Buffers, NAND latch and clock inverter, mirror images about the axis
    # ------------------------------------------------------------------------
    # The buffers take the row ends, so outa and outb see equal loads, and
    # the NAND latch is cross-coupled by a twist as the core is. The clock
    # tracks lie nearest the devices, so the inverter's drops cross no
    # track of outa or outb.
    y = 0.0
    below = []
    above = ["clkb", "clk", ("outc", "out"), ("out", "outc"), ("outa", "outb"), ("clrb", "setb")]
    sizes = [(0.5, 0.15), (0.5, 0.15), (1, 0.15)]
    (xmb1, xma1), (xmb2, xma2), (xmrp, xmsp) = mirror_pairs(cell, y, "p", sizes)
    xmcp = Mos(cell, INVERTER, y, "p", 1, 0.15)
    logic_p = Halves(cell, y, 1.0, below, above)
    ytap = y - 1.8 - PITCH * len(below)
    for mos, drain, gate in ((xmb1, "outc", "clrb"), (xma1, "out", "setb"),
                             (xmb2, "outc", "out"), (xma2, "out", "outc"),
                             (xmrp, "clrb", "outa"), (xmsp, "setb", "outb"),
                             (xmcp, "clkb", "clk")):
        sink(cell, mos.s(0.5), ytap)
        logic_p.drop(mos.d(0.5), drain)
        logic_p.drop(mos.g(), gate)
    logic_p.twist("outc", "out")
    ntaps.append(ytap)
    top = summit(y, 1.0, above)
    box(cell, "nwell", -SPAN - 0.5, ytap - 0.6, SPAN + 0.5, top)

    below = [("outc", "out"), ("out", "outc"), "clk"]
    above = ["clkb", ("nb", "na"), ("clrb", "setb"), ("outa", "outb")]
    y = origin(top, below)
    (xmb3, xma3), (xmb4, xma4), (xmrn, xmsn) = mirror_pairs(cell, y, "n", [(0.5, 0.15)] * 3)
    xmcn = Mos(cell, INVERTER, y, "n", 0.5, 0.15)
    logic_n = Halves(cell, y, 0.5, below, above)
    ytap = y - 1.8 - PITCH * len(below)
    for mos, source, drain, gate in ((xmb3, "outc", "nb", "clrb"), (xma3, "out", "na", "setb"),
                                     (xmb4, None, "nb", "out"), (xma4, None, "na", "outc"),
                                     (xmrn, None, "clrb", "outa"), (xmsn, None, "setb", "outb"),
                                     (xmcn, None, "clkb", "clk")):
        if source:
            logic_n.drop(mos.s(0.5), source)
        else:
            sink(cell, mos.s(0.5), ytap)
        logic_n.drop(mos.d(0.5), drain)
        logic_n.drop(mos.g(), gate)
    logic_n.twist("outc", "out")
    ptaps.append(ytap)
    top = summit(y, 0.5, above)

    # ------------------------------------------------------------------------
    # Regenerative NMOS and discharge, mirror images about the axis
    # ------------------------------------------------------------------------
    # The discharge devices sit outside the latch pair, so clkb's gate drops
    # stay at the row's ends. The cross-coupling is the twist of the two
    # output tracks, whose met3 path adds about 0.13 fF to the net that
    # takes it, so the two latch rows give it to opposite nets.
    below = ["clkb"]
    above = [("outa", "outb"), ("outb", "outa"), ("x1", "x2")]
    y = origin(top, below)
    (xmn1, xmn2), (xmr1, xmr2), (xmr3, xmr4), (dummy_a, dummy_b) = \
        mirror_pairs(cell, y, "n", [(0.5, 0.15)] * 4)
    latch_n = Halves(cell, y, 0.5, below, above)
    ytap = y - 1.8 - PITCH * len(below)
    for mos, drain, gate in ((xmn1, "outa", "outb"), (xmn2, "outb", "outa"),
                             (xmr1, "outa", "clkb"), (xmr2, "outb", "clkb"),
                             (xmr3, "x1", "clkb"), (xmr4, "x2", "clkb")):
        sink(cell, mos.s(0.5), ytap)
        latch_n.drop(mos.d(0.5), drain)
        latch_n.drop(mos.g(), gate)
    latch_n.twist("outa", "outb")
    tie_dummy(cell, dummy_a, ytap)
    tie_dummy(cell, dummy_b, ytap)
    ptaps.append(ytap)
    top = summit(y, 0.5, above)

    # ------------------------------------------------------------------------
    # Regenerative PMOS, mirror images about the axis
    # ------------------------------------------------------------------------
    below = [("x1", "x2")]
    above = [("outa", "outb"), ("outb", "outa")]
    y = origin(top, below)
    (xmp1, xmp2), (dummy_a, dummy_b) = mirror_pairs(cell, y, "p", [(2, 0.15)] * 2)
    latch_p = Halves(cell, y, 2.0, below, above)
    ytap = y - 1.8 - PITCH * len(below)
    nwell_bottom = ytap - 0.6
    for mos, source, drain, gate in ((xmp1, "x1", "outa", "outb"), (xmp2, "x2", "outb", "outa")):
        latch_p.drop(mos.s(0.5), source)
        latch_p.drop(mos.d(0.5), drain)
        latch_p.drop(mos.g(), gate)
    latch_p.twist("outb", "outa")
    tie_dummy(cell, dummy_a, ytap)
    tie_dummy(cell, dummy_b, ytap)
    ntaps.append(ytap)
    top = summit(y, 2.0, above)

    # ------------------------------------------------------------------------
    # Input pair, A B B A between dummies
    # ------------------------------------------------------------------------
    # Each device is split into two fingers placed about the axis, so a
    # linear gradient across the row shifts both alike. The x and gate tracks
    # cross at the axis, so x1 and x2, inp and inn each run half their length
    # on either track, and x2 takes the twist's met3 path because x1, on the
    # outer fingers, already carries more wiring. Sources and drains are
    # named as drawn: x1 and x2 drop to the latch below.
    below = [("x1", "x2"), ("x2", "x1")]
    above = [("inp", "inn"), ("inn", "inp"), "tail"]
    y = origin(top, below)
    (in2_a, in2_b), (in1_a, in1_b), (dummy_a, dummy_b) = \
        mirror_pairs(cell, y, "p", [(1, 0.35)] * 3, lvt=True)
    pair = Halves(cell, y, 1.0, below, above)
    ytap = y - 1.8 - PITCH * len(below)
    for mos, source, gate in ((in1_a, "x1", "inp"), (in2_a, "x2", "inn"),
                              (in2_b, "x2", "inn"), (in1_b, "x1", "inp")):
        pair.drop(mos.s(0.5), source)
        pair.drop(mos.d(0.5), "tail")
        pair.drop(mos.g(), gate)
    pair.twist("x2", "x1", reach=0.8)
    pair.twist("inn", "inp")
    tie_dummy(cell, dummy_a, ytap)
    tie_dummy(cell, dummy_b, ytap)
    ntaps.append(ytap)
    top = summit(y, 1.0, above)

    # ------------------------------------------------------------------------
    # Tail, two fingers about the axis
    # ------------------------------------------------------------------------
    # clkb stays above the tail, a whole row away from inp and inn, and the
    # row's tap lies above it.
    below, above = ["tail"], ["clkb"]
    y = origin(top, below)
    ((tail_a, tail_b),) = mirror_pairs(cell, y, "p", [(2, 0.15)])
    tail = Halves(cell, y, 2.0, below, above)
    ytap = summit(y, 2.0, above) + 0.6
    for mos in (tail_a, tail_b):
        tail.drop(mos.s(0.5), "tail")
        sink(cell, mos.d(0.5), ytap)
        tail.drop(mos.g(), "clkb")
    ntaps.append(ytap)
    box(cell, "nwell", -SPAN - 0.5, nwell_bottom, SPAN + 0.5, ytap + 0.6)

    # ------------------------------------------------------------------------
    # Taps and risers
    # ------------------------------------------------------------------------
    rows = [logic_p, logic_n, latch_n, latch_p, pair, tail]
    ends = supplies_and_columns(cell, rows, ptaps, ntaps, SPAN, AVSS, AVDD, COLUMNS)
    riser(cell, 0.0, [pair.riser("tail", 0.0), tail.riser("tail", 0.0)])

    for row in rows:
        row.finish()

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    # inp and inn end inside the cell, clear of the clock columns
    for net, mos in (("inp", in1_a), ("inn", in2_a)):
        gx, _ = mos.g()
        label(cell, "m2", net, gx, pair.track(net, gx))
    label(cell, "m3", "clk", -16.0, ends[-16.0][0])
    label(cell, "m3", "out", 14.0, ends[14.0][0])
    label(cell, "m3", "avss", AVSS, ptaps[0])
    label(cell, "m3", "avdd", AVDD, ntaps[0])
    return cell


if __name__ == "__main__":
    write(comp_lo())
