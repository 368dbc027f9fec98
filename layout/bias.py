# ============================================================================
# bias.py  Layout of the OTA bias mirrors
# ============================================================================
import gdstk

from devices import (box, label, wire, via2, via3, mim, Row, Resistors, write)


STRING = 42.0       # one unit of each cascode resistor string
TRACK = 0.8


def bias():
    cell = gdstk.Cell("bias")

    # ------------------------------------------------------------------------
    # NMOS row
    # ------------------------------------------------------------------------
    # The vbn diode stands between its two copies, with a dummy of the same
    # size at each end, so the three see the same neighbours and gradient.
    # The switch to iref is drawn with its drain on vbn, which LVS accepts.
    unit_n = ("n", 2, 2, 1, False)
    nrow = Row(cell, 0.0, 0.0, "n",
               [("xsw_ref", "n", 2, 0.5, 1, False, "iref", "vbn", "pdb_a"),
                ("dummy", *unit_n, "avss", "avss", "avss"),
                ("xn_p", *unit_n, "avss", "vbp", "vbn"),
                ("xn_ref", *unit_n, "avss", "vbn", "vbn"),
                ("xn_pc", *unit_n, "avss", "vbpc", "vbn"),
                ("dummy", *unit_n, "avss", "avss", "avss"),
                ("xn_c", "n", 8, 4, 1, False, "nc_src", "vbnc", "vbnc"),
                ("xk_bn", "n", 1, 0.5, 1, False, "avss", "vbn", "pd_a"),
                ("xk_bnc", "n", 1, 0.5, 1, False, "avss", "vbnc", "pd_a")],
               below=["avss", "iref", "nc_src", "pdb_a", "pd_a"],
               above=["vbn", "vbp", "vbpc", "vbnc"], body="avss")

    # ------------------------------------------------------------------------
    # PMOS row
    # ------------------------------------------------------------------------
    # The vbp diode and its copy side by side between dummies
    unit_p = ("p", 4, 1, 1, False)
    prow = Row(cell, 0.0, nrow.top + 5.0, "p",
               [("dummy", *unit_p, "avdd", "avdd", "avdd"),
                ("xp_ref", *unit_p, "avdd", "vbp", "vbp"),
                ("xp_n", *unit_p, "avdd", "vbnc", "vbp"),
                ("dummy", *unit_p, "avdd", "avdd", "avdd"),
                ("xp_c", "p", 24, 4, 1, False, "pc_src", "vbpc", "vbpc"),
                ("xk_bp", "p", 1, 0.5, 1, False, "avdd", "vbp", "pdb_a"),
                ("xk_bpc", "p", 1, 0.5, 1, False, "avdd", "vbpc", "pdb_a")],
               below=["avdd", "pc_src", "pdb_a"],
               above=["vbp", "vbnc", "vbpc"], body="avdd")

    # nets shared by the rows, in met3 down the left side
    shared = {"vbp": -2.5, "vbpc": -3.5, "vbnc": -4.5, "pdb_a": -5.5}
    for net, x in shared.items():
        ya = nrow.riser(net, x)
        yb = prow.riser(net, x)
        wire(cell, "m3", [(x, ya), (x, yb)], 0.4)

    # ------------------------------------------------------------------------
    # Cascode gate resistors
    # ------------------------------------------------------------------------
    # Bars 1 to 4 carry the vbpc string from avdd down to pc_src, bars 5 to 8
    # the vbnc string from nc_src down to avss, each a snake joined at the
    # heads. Bars 0 and 9 are dummies with both heads on avss.
    rx = 41.0
    bars = Resistors(cell, rx, 5.0, STRING, 10)
    for a in (1, 5):
        bars.link(a, a + 1, "low")
        bars.link(a + 1, a + 2, "high")
        bars.link(a + 2, a + 3, "low")
    for k, side in ((0, -1), (9, 1)):
        x = bars.xs[k]
        xs = x + side * 0.6
        (_, ylow), (_, yhigh) = bars.low[k], bars.high[k]
        wire(cell, "m1", [(x, ylow), (xs, ylow), (xs, yhigh), (x, yhigh)], 0.25)

    ytop = bars.top + 1.0
    tracks = {net: ytop + TRACK * k for k, net in enumerate(["avss", "avdd", "pc_src", "nc_src"])}
    pins = {"avss": [0, 8, 9], "avdd": [1], "pc_src": [4], "nc_src": [5]}
    spans = {net: [bars.lead(k, "high", tracks[net]) for k in ks] for net, ks in pins.items()}

    # string ends to the rows, in met3 on the right
    ends = {"avss": (nrow, 37.0), "nc_src": (nrow, 38.0), "avdd": (prow, 39.0),
            "pc_src": (prow, 40.0)}
    for net, (row, x) in ends.items():
        y = row.riser(net, x)
        wire(cell, "m3", [(x, y), (x, tracks[net])], 0.4)
        via2(cell, x, tracks[net])
        spans[net].append(x)
    for net, xs in spans.items():
        wire(cell, "m2", [(min(xs), tracks[net]), (max(xs), tracks[net])], 0.3)

    # ------------------------------------------------------------------------
    # vbnc decoupling
    # ------------------------------------------------------------------------
    # Top plate from the vbnc riser by its right pad, bottom plate by a met3
    # tab down to the avss track of the NMOS row
    side = 31.5
    cx, cy = -8.0 - side, 0.0
    mim(cell, cx, cy, side, edges="r")
    ymid = cy + side / 2
    via3(cell, shared["vbnc"], ymid)
    wire(cell, "m4", [(shared["vbnc"], ymid), (cx + side - 0.6, ymid)], 0.8)
    xtab = cx + side / 2
    wire(cell, "m3", [(xtab, cy + 1.0), (xtab, nrow.track("avss"))], 0.8)
    nrow.riser("avss", xtab)

    nrow.finish()
    prow.finish()

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    for net in ("iref", "pd_a", "avss", "vbn"):
        label(cell, "m2", net, nrow.points[net][0], nrow.track(net))
    for net in ("avdd", "vbp", "vbpc"):
        label(cell, "m2", net, prow.points[net][0], prow.track(net))
    label(cell, "m3", "pdb_a", shared["pdb_a"], nrow.top)
    label(cell, "m3", "vbnc", shared["vbnc"], nrow.top)

    return cell


if __name__ == "__main__":
    write(bias())
