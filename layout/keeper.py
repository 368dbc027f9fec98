# ============================================================================
# keeper.py  Layout of the sleep servo
# ============================================================================
import gdstk

from devices import (PITCH, label, wire, mim, Row, StackRow, riser, write)


COMP = 39.0      # xcc, 3 pF
BATTERY = 22.0   # xcf, 1 pF


def dummy(kind, w, l, lvt, body):
    return ("dummy", kind, w, l, 1, lvt, body, body, body)


def keeper():
    cell = gdstk.Cell("keeper")
    edge = 0.0
    rows = []

    def place(kind, units, below, above, body, margin=1.5, stack=False):
        """Next row up, its right end on the edge."""
        builder = StackRow if stack else Row
        if rows:
            y = rows[-1].top + margin + 1.6 + PITCH * (len(below) - 1) + 1.4
        else:
            y = 0.0
        new = builder(cell, edge - builder.span(units), y, kind, units, below, above, body)
        rows.append(new)
        return new

    # ------------------------------------------------------------------------
    # NMOS rows, bottom to top
    # ------------------------------------------------------------------------
    # reference sink and its copies
    place("n", [("xrd", "n", 12, 8, 3, False, "avss", "bias", "bias"),
                ("xt", "n", 2, 8, 1, False, "avss", "tail", "bias"),
                ("xns", "n", 3, 8, 1, False, "avss", "vgp", "bias"),
                ("xnx", "n", 2, 8, 1, False, "avss", "boost", "bias"),
                ("xta", "n", 1, 2, 1, False, "avss", "tail", "boost"),
                ("xnc", "n", 1, 2, 1, False, "avss", "boost", "boost")],
          below=["avss"], above=["bias", "tail", "vgp", "boost"], body="avss")

    # awake tail
    place("n", [("xtw", "n", 12, 2, 2, False, "avss", "tailw", "bias"),
                ("xtws", "n", 1, 0.5, 1, False, "tail", "tailw", "pdb_a")],
          below=["avss", "tail"], above=["tailw", "bias", "pdb_a"], body="avss")

    # Input pair and cascodes as ABBA halves between dummies, so a linear
    # gradient along the row cancels in the loop's offset
    pair = [dummy("n", 2, 4, False, "avss"),
            ("xi1", "n", 2, 4, 1, False, "tail", "c1", "vcm"),
            ("xi2", "n", 2, 4, 1, False, "tail", "c2", "sense")]
    place("n", pair + pair[2:0:-1] + pair[:1],
          below=["tail", "avss"], above=["c1", "c2", "vcm", "sense"], body="avss")

    cascode = [dummy("n", 2, 1, True, "avss"),
               ("xc1", "n", 2, 1, 1, True, "c1", "mirror", "vcm"),
               ("xc2", "n", 2, 1, 1, True, "c2", "vgn", "vcm")]
    place("n", cascode + cascode[2:0:-1] + cascode[:1],
          below=["c1", "c2", "avss"], above=["mirror", "vgn", "vcm"], body="avss")

    # The NMOS follower is drawn as four units of its replica's width with
    # the replica in the middle, so the idle ratio of four holds in the
    # extracted netlist as it is drawn
    follower = ("xon", "n", 2, 1, 1, True, "drive", "avdd", "vgn")
    replica = ("xdn", "n", 2, 1, 1, True, "mid", "avdd", "vgn")
    edge_unit = dummy("n", 2, 1, True, "avss")
    place("n", [edge_unit, follower, follower, replica, follower, follower, edge_unit,
                ("xons", "n", 0.42, 2.5, 1, True, "drive", "copy", "vgn"),
                ("xsan", "n", 0.42, 0.15, 1, True, "drive", "sense", "pdb_a")],
          below=["drive", "mid", "avss"], above=["avdd", "vgn", "copy", "sense", "pdb_a"],
          body="avss")

    # mode switches, NMOS
    place("n", [("xson", "n", 4, 0.15, 1, True, "out", "drive", "pd_a"),
                ("xsfn", "n", 0.42, 0.15, 1, True, "out", "sense", "pd_a"),
                ("xsvn", "n", 1, 0.15, 1, True, "out", "vs", "pd_a")],
          below=["out", "pd_a", "avss"], above=["drive", "sense", "vs"], body="avss")

    # ------------------------------------------------------------------------
    # PMOS rows, bottom to top
    # ------------------------------------------------------------------------
    mirror = [dummy("p", 1, 16, False, "avdd"),
              ("xl1", "p", 1, 16, 1, False, "avdd", "mirror", "mirror"),
              ("xl2", "p", 1, 16, 1, False, "avdd", "vgn", "mirror")]
    place("p", mirror + mirror[2:0:-1] + mirror[:1],
          below=["avdd"], above=["mirror", "vgn"], body="avdd", margin=2.0)

    # adaptive-tail mirror, zero resistor and the sense return
    place("p", [("xpa", "p", 1, 2, 1, False, "avdd", "copy", "copy"),
                ("xpb", "p", 1, 2, 1, False, "avdd", "boost", "copy"),
                ("xrz", "p", 0.42, 20, 1, True, "vgn", "zero", "avss"),
                ("xsap", "p", 0.42, 0.15, 1, False, "drive", "sense", "pd_a")],
          below=["avdd", "vgn", "drive", "avss"], above=["copy", "boost", "zero", "sense", "pd_a"],
          body="avdd", margin=2.0)

    # mode switches, PMOS
    place("p", [("xsop", "p", 4, 0.15, 1, False, "out", "drive", "pdb_a"),
                ("xsfp", "p", 0.42, 0.15, 1, False, "out", "sense", "pdb_a"),
                ("xsvp", "p", 2, 0.15, 1, False, "out", "vs", "pdb_a")],
          below=["out", "pdb_a", "avdd"], above=["drive", "sense", "vs"], body="avdd", margin=2.0)

    # The PMOS follower in a well on drive and its replica in a well on mid,
    # both drawn in fingers of 4 um for the same density ratio
    place("p", [("xop", "p", 8, 1, 2, True, "drive", "avss", "vgp"),
                ("xop", "p", 8, 1, 2, True, "drive", "avss", "vgp"),
                ("xops", "p", 0.42, 1.25, 1, True, "drive", "boost", "vgp")],
          below=["drive"], above=["avss", "boost", "vgp"], body="drive", margin=2.5)
    place("p", [("xdp", "p", 4, 1, 1, True, "mid", "vgp", "vgp")],
          below=["mid"], above=["vgp"], body="mid", margin=2.5)

    # ------------------------------------------------------------------------
    # Reference stacks
    # ------------------------------------------------------------------------
    # The two halves of the divider are drawn alike, the upper in a well on
    # avdd and the lower in a well on half
    place("p", [("xkd1", "p", 0.42, 20, 2, False, "avdd", "half", "half")],
          below=["avdd"], above=["half"], body="avdd", margin=2.5, stack=True)
    place("p", [("xkd3", "p", 0.42, 20, 2, False, "avss", "half", "avss")],
          below=["avss"], above=["half"], body="half", margin=2.5, stack=True)

    # ten low-Vt devices folded into two stacks of five, joined at r5
    place("p", [("xr1", "p", 0.42, 20, 5, True, "avdd", "r5", "half")],
          below=["avdd", "half"], above=["r5"], body="avdd", margin=2.5, stack=True)
    place("p", [("xr6", "p", 0.42, 20, 5, True, "bias", "r5", "half")],
          below=["bias", "half", "avdd"], above=["r5"], body="avdd", margin=2.0, stack=True)

    # ------------------------------------------------------------------------
    # Risers right of the rows
    # ------------------------------------------------------------------------
    # avss and vgp join capacitor bottom plates, which KLayout keeps 1.2 um
    # from any other met3, so their columns stand apart
    nets = ["r5", "half", "bias", "tail", "boost", "c1", "c2", "mirror", "copy", "mid", "sense",
            "drive", "out", "vs", "pd_a", "pdb_a", "vcm", "avdd", "zero", "vgn", "avss", "vgp"]
    offsets = list(range(len(nets) - 2)) + [len(nets) - 1.0, len(nets) + 1.0]
    column = {}
    for net, offset in zip(nets, offsets):
        x = edge + 2.0 + offset
        ys = [r.riser(net, x) for r in rows if net in r.points]
        column[net] = (x, ys)

    for r in rows:
        r.finish()

    # ------------------------------------------------------------------------
    # Capacitors right of the risers
    # ------------------------------------------------------------------------
    # 3 pF at the bottom, its plate on avss. The avss riser runs down past
    # every other riser and turns under the capacitor.
    bottom = rows[0].bottom
    cap_x = column["vgp"][0] + 2.2
    xa, ysa = column["avss"]
    y_ss = bottom - 1.0
    comp_y = y_ss - 0.05
    mim(cell, cap_x, comp_y, COMP)
    riser(cell, xa, ysa + [y_ss])
    wire(cell, "m3", [(xa, y_ss), (cap_x - 0.25, y_ss)], 0.5)

    xz, ysz = column["zero"]
    y_zero = comp_y + COMP / 2
    riser(cell, xz, ysz + [y_zero], top=y_zero)
    wire(cell, "m4", [(xz, y_zero), (cap_x + 0.6, y_zero)], 0.8)

    # 1 pF at the top, its plate on vgp. The vgp riser runs up past every
    # other riser and turns over the capacitor.
    top = max(max(ys) for (_, ys) in column.values())
    xg, ysg = column["vgp"]
    y_gp = top + 2.0
    battery_y = y_gp + 0.05 - BATTERY
    mim(cell, cap_x, battery_y, BATTERY)
    riser(cell, xg, ysg + [y_gp])
    wire(cell, "m3", [(xg, y_gp), (cap_x - 0.25, y_gp)], 0.5)

    xn, ysn = column["vgn"]
    y_gn = battery_y + BATTERY / 2
    riser(cell, xn, ysn + [y_gn], top=y_gn)
    wire(cell, "m4", [(xn, y_gn), (cap_x + 0.6, y_gn)], 0.8)

    # remaining risers
    for net in nets:
        if net not in ("avss", "zero", "vgp", "vgn"):
            x, ys = column[net]
            riser(cell, x, ys)

    # ------------------------------------------------------------------------
    # Ports and probes
    # ------------------------------------------------------------------------
    for net in ("out", "vcm", "vs", "pd_a", "pdb_a", "avdd", "half", "bias", "vgn", "drive",
                "sense"):
        x, ys = column[net]
        label(cell, "m3", net, x, min(ys))
    label(cell, "m3", "avss", xa, y_ss)
    label(cell, "m3", "vgp", xg, y_gp)
    return cell


if __name__ == "__main__":
    write(keeper())
