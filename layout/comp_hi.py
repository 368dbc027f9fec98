# ============================================================================
# comp_hi.py  Layout of the upper window comparator
# ============================================================================
import gdstk

from devices import (PITCH, box, label, wire, riser, mirror_pairs, tie_dummy, Halves, write,
                     supplies_and_columns)


SPAN = 16.4     # taps run across the cell to the supply columns
GAP = 3.0       # from a row's top to the next row's origin, less its tracks below

# Each half's nets rise on its own side, clk on both, so every clk track
# spans the cell symmetrically and couples alike into both halves.
COLUMNS = [(-11.0, "x1"), (-12.0, "outn"), (-13.0, "set"), (-14.0, "outb"), (-15.0, "clk"),
           (11.0, "x2"), (12.0, "outp"), (13.0, "clr"), (14.0, "out"), (15.0, "clk")]
AVSS, AVDD = -16.0, 16.0


def sink(cell, point, ytap):
    x, y = point
    wire(cell, "m1", [(x, y), (x, ytap)], 0.26)


def origin(top, below):
    return top + GAP + PITCH * len(below)


def summit(y, height, above):
    return y + height + 1.75 + PITCH * (len(above) - 1) + 0.4


def comp_hi():
    cell = gdstk.Cell("comp_hi")
    ptaps, ntaps = [], []

    # ------------------------------------------------------------------------
    # Tail, two fingers about the axis
    # ------------------------------------------------------------------------
    # clk stays below the tail, a whole row away from inp and inn
    y = 0.0
    below, above = ["clk"], ["tail"]
    ((tail_a, tail_b),) = mirror_pairs(cell, y, "n", [(1, 0.15)])
    tail = Halves(cell, y, 1.0, below, above)
    ytap = y - 1.8 - PITCH * len(below)
    for mos in (tail_a, tail_b):
        sink(cell, mos.s(0.5), ytap)
        tail.drop(mos.d(0.5), "tail")
        tail.drop(mos.g(), "clk")
    ptaps.append(ytap)
    top = summit(y, 1.0, above)

    # ------------------------------------------------------------------------
    # Input pair, A B B A between dummies
    # ------------------------------------------------------------------------
    # Each device is split into two fingers placed about the axis, so a
    # linear gradient across the row shifts both alike. The drain and gate
    # tracks cross at the axis, so x1 and x2, inp and inn each run half
    # their length on either track. The twist's met3 path adds about
    # 0.13 fF to its net, and x2 takes it because x1, on the outer
    # fingers, already carries more wiring.
    below = [("inp", "inn"), ("inn", "inp"), "tail"]
    above = [("x1", "x2"), ("x2", "x1")]
    y = origin(top, below)
    (in2_a, in2_b), (in1_a, in1_b), (dummy_a, dummy_b) = mirror_pairs(cell, y, "n", [(2, 0.6)] * 3)
    pair = Halves(cell, y, 2.0, below, above)
    ytap = y - 1.8 - PITCH * len(below)
    for mos, drain, gate in ((in1_a, "x1", "inp"), (in2_a, "x2", "inn"),
                             (in2_b, "x2", "inn"), (in1_b, "x1", "inp")):
        pair.drop(mos.s(0.5), "tail")
        pair.drop(mos.d(0.5), drain)
        pair.drop(mos.g(), gate)
    pair.twist("x2", "x1")
    pair.twist("inn", "inp")
    tie_dummy(cell, dummy_a, ytap)
    tie_dummy(cell, dummy_b, ytap)
    ptaps.append(ytap)
    top = summit(y, 2.0, above)

    # ------------------------------------------------------------------------
    # Regenerative NMOS, mirror images about the axis
    # ------------------------------------------------------------------------
    # The cross-coupling is the twist of the two output tracks. The two
    # latch rows give the twist's met3 path to opposite nets, so outn and
    # outp carry equal wiring (1 fF of imbalance moves the trip point by
    # about 40 mV).
    below = [("x1", "x2")]
    above = [("outn", "outp"), ("outp", "outn")]
    y = origin(top, below)
    (xmn1, xmn2), (dummy_a, dummy_b) = mirror_pairs(cell, y, "n", [(2, 0.3)] * 2)
    latch_n = Halves(cell, y, 2.0, below, above)
    ytap = y - 1.8 - PITCH * len(below)
    for mos, source, drain, gate in ((xmn1, "x1", "outn", "outp"), (xmn2, "x2", "outp", "outn")):
        latch_n.drop(mos.s(0.5), source)
        latch_n.drop(mos.d(0.5), drain)
        latch_n.drop(mos.g(), gate)
    latch_n.twist("outn", "outp")
    tie_dummy(cell, dummy_a, ytap)
    tie_dummy(cell, dummy_b, ytap)
    ptaps.append(ytap)
    top = summit(y, 2.0, above)

    # ------------------------------------------------------------------------
    # Regenerative PMOS and precharge, mirror images about the axis
    # ------------------------------------------------------------------------
    below = ["clk"]
    above = [("outn", "outp"), ("outp", "outn"), ("x1", "x2")]
    y = origin(top, below)
    sizes = [(1, 0.15), (0.5, 0.15), (0.5, 0.15), (0.5, 0.15)]
    (xmp1, xmp2), (xmr1, xmr2), (xmr3, xmr4), (dummy_a, dummy_b) = mirror_pairs(cell, y, "p", sizes)
    latch_p = Halves(cell, y, 1.0, below, above)
    ytap = y - 1.8 - PITCH * len(below)
    nwell_bottom = ytap - 0.6
    for mos, drain, gate in ((xmp1, "outn", "outp"), (xmp2, "outp", "outn"),
                             (xmr1, "outn", "clk"), (xmr2, "outp", "clk"),
                             (xmr3, "x1", "clk"), (xmr4, "x2", "clk")):
        sink(cell, mos.s(0.5), ytap)
        latch_p.drop(mos.d(0.5), drain)
        latch_p.drop(mos.g(), gate)
    latch_p.twist("outp", "outn")
    tie_dummy(cell, dummy_a, ytap)
    tie_dummy(cell, dummy_b, ytap)
    ntaps.append(ytap)
    top = summit(y, 1.0, above)

    # ------------------------------------------------------------------------
    # Output buffers and NOR latch, mirror images about the axis
    # ------------------------------------------------------------------------
    # The buffers take the row ends, so outn and outp see equal loads, and
    # the NOR latch is cross-coupled by a twist as the core is.
    below = [("outb", "out"), ("out", "outb")]
    above = [("set", "clr"), ("pb", "pa"), ("outn", "outp")]
    y = origin(top, below)
    (xmb1, xma1), (xmb2, xma2), (xmsp, xmrp) = mirror_pairs(cell, y, "p", [(1, 0.15)] * 3)
    logic_p = Halves(cell, y, 1.0, below, above)
    ytap = y - 1.8 - PITCH * len(below)
    for mos, source, drain, gate in ((xmb1, "outb", "pb", "set"), (xma1, "out", "pa", "clr"),
                                     (xmb2, None, "pb", "out"), (xma2, None, "pa", "outb"),
                                     (xmsp, None, "set", "outn"), (xmrp, None, "clr", "outp")):
        if source:
            logic_p.drop(mos.s(0.5), source)
        else:
            sink(cell, mos.s(0.5), ytap)
        logic_p.drop(mos.d(0.5), drain)
        logic_p.drop(mos.g(), gate)
    logic_p.twist("outb", "out")
    ntaps.append(ytap)
    top = summit(y, 1.0, above)
    box(cell, "nwell", -SPAN - 0.5, nwell_bottom, SPAN + 0.5, top)

    below = []
    above = [("outb", "out"), ("out", "outb"), ("set", "clr"), ("outn", "outp")]
    y = origin(top, below)
    (xmb3, xma3), (xmb4, xma4), (xmsn, xmrn) = mirror_pairs(cell, y, "n", [(0.5, 0.15)] * 3)
    logic_n = Halves(cell, y, 0.5, below, above)
    ytap = y - 1.8 - PITCH * len(below)
    for mos, drain, gate in ((xmb3, "outb", "set"), (xma3, "out", "clr"),
                             (xmb4, "outb", "out"), (xma4, "out", "outb"),
                             (xmsn, "set", "outn"), (xmrn, "clr", "outp")):
        sink(cell, mos.s(0.5), ytap)
        logic_n.drop(mos.d(0.5), drain)
        logic_n.drop(mos.g(), gate)
    logic_n.twist("outb", "out")
    ptaps.append(ytap)

    # ------------------------------------------------------------------------
    # Taps and risers
    # ------------------------------------------------------------------------
    rows = [tail, pair, latch_n, latch_p, logic_p, logic_n]
    ends = supplies_and_columns(cell, rows, ptaps, ntaps, SPAN, AVSS, AVDD, COLUMNS)
    riser(cell, 0.0, [tail.riser("tail", 0.0), pair.riser("tail", 0.0)])

    for row in rows:
        row.finish()

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    # inp and inn end inside the cell, clear of both clk columns
    for net, mos in (("inp", in1_a), ("inn", in2_a)):
        gx, _ = mos.g()
        label(cell, "m2", net, gx, pair.track(net, gx))
    label(cell, "m3", "clk", -15.0, ends[-15.0][0])
    label(cell, "m3", "out", 14.0, ends[14.0][0])
    label(cell, "m3", "avss", AVSS, ptaps[0])
    label(cell, "m3", "avdd", AVDD, ntaps[0])
    return cell


if __name__ == "__main__":
    write(comp_hi())
