# ============================================================================
# integrator.py  Layout of the integrator and its feedback array
# ============================================================================
import gdstk

from devices import (box, square, label, wire, via2, via3, tap, clamp_diode, mim, Row, riser,
                     write)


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


if __name__ == "__main__":
    write(integrator())
