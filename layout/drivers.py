# ============================================================================
# drivers.py  Layout of the switch-phase drivers
# ============================================================================
import gdstk

from devices import PITCH, label, wire, riser, Row, write

N_L, P_L, DELAY_L = 0.15, 0.25, 2.0


def stage(name, out, gate, wn, wp, l_n=N_L, l_p=P_L):
    """Inverter as an NMOS and a PMOS unit, named as in the schematic."""
    return ((name, "n", wn, l_n, 1, False, "avss", out, gate),
            (name[:2] + "p" + name[3:], "p", wp, l_p, 1, False, "avdd", out, gate))


def tracks(units, body):
    """Tracks of a row: the body and other sources below with every gate
    that is no output of the row, the drains above."""
    above = list(dict.fromkeys(d for (_, _, _, _, _, _, _, d, _) in units))
    below = [body]
    for (_, _, _, _, _, _, s, _, g) in units:
        for net in (s, g):
            if net not in above and net not in below:
                below.append(net)
    return below, above


class Group:
    """One chain of gates: its NMOS row with the PMOS row above, every net
    that both rows carry joined by a met3 riser right of the rows."""

    def __init__(self, cell, x, bottom, units_n, units_p, ports):
        below_n, above_n = tracks(units_n, "avss")
        below_p, above_p = tracks(units_p, "avdd")
        y = bottom + 3.0 + PITCH * (len(below_n) - 1)
        self.n = Row(cell, x, y, "n", units_n, below_n, above_n, "avss")
        y_p = self.n.top + 3.0 + 1.6 + PITCH * (len(below_p) - 1)
        self.p = Row(cell, x, y_p, "p", units_p, below_p, above_p, "avdd")
        self.top = self.p.top

        shared = [net for net in list(self.n.points) if net in self.p.points and
                  net not in ("avss", "avdd")]
        column = max(self.n.x1, self.p.x1) + 2.0
        for k, net in enumerate(shared):
            xr = column + 1.0 * k
            ys = [self.n.riser(net, xr), self.p.riser(net, xr)]
            riser(cell, xr, ys)
            if net in ports:
                label(cell, "m3", net, xr, min(ys))
        self.x1 = column + 1.0 * len(shared)

    def finish(self):
        self.n.finish()
        self.p.finish()


def drivers():
    cell = gdstk.Cell("drivers")
    ports = ["rst", "wide", "trk", "strb", "pd", "rst_on", "rst_onb", "ref_on", "ref_onb",
             "wide_on", "wide_onb", "trk_on", "trk_onb", "bot_on", "strb_a", "pd_a", "pdb_a"]

    # ------------------------------------------------------------------------
    # Reset and reference phases
    # ------------------------------------------------------------------------
    # The NOR's PMOS stack and the rst_on/rst_onb drivers sit at the end of
    # the row next to their risers; the three long delay stages in between.
    reset = [stage("xrn1", "rst_n", "rst", 0.42, 0.84),
             stage("xrn2", "rst_b", "rst_n", 0.42, 0.84),
             stage("xfn3", "ref_on", "rst_n", 1, 2),
             stage("xfn4", "ref_onb", "rst_b", 1, 2),
             stage("xqn1", "rst_d1", "rst_n", 0.42, 0.84, DELAY_L, DELAY_L),
             stage("xqn2", "rst_d2", "rst_d1", 0.42, 0.84, DELAY_L, DELAY_L),
             stage("xqn3", "rst_d3", "rst_d2", 0.42, 0.84, DELAY_L, DELAY_L)]
    units_n = [n for n, _ in reset]
    units_p = [p for _, p in reset]

    # rst_nx = nor(rst, rst_d3): the PMOS pair in series, drawn so that the
    # node between them is the drain of both
    units_n += [("xxn1", "n", 0.42, N_L, 1, False, "avss", "rst_nx", "rst"),
                ("xxn2", "n", 0.42, N_L, 1, False, "avss", "rst_nx", "rst_d3")]
    units_p += [("xxp1", "p", 1.68, P_L, 1, False, "avdd", "rst_xs", "rst"),
                ("xxp2", "p", 1.68, P_L, 1, False, "rst_nx", "rst_xs", "rst_d3")]
    for n, p in (stage("xxn4", "rst_bx", "rst_nx", 0.42, 0.84),
                 stage("xrn3", "rst_on", "rst_nx", 1, 2),
                 stage("xrn4", "rst_onb", "rst_bx", 1, 2)):
        units_n.append(n)
        units_p.append(p)
    groups = [Group(cell, 0.0, 0.0, units_n, units_p, ports)]

    # ------------------------------------------------------------------------
    # Range phases
    # ------------------------------------------------------------------------
    wide = [stage("xwn1", "wide_n", "wide", 0.42, 0.84),
            stage("xwn2", "wide_b", "wide_n", 0.42, 0.84),
            stage("xwn3", "wide_on", "wide_n", 1, 2),
            stage("xwn4", "wide_onb", "wide_b", 1, 2)]
    groups.append(Group(cell, 0.0, groups[-1].top + 2.0,
                        [n for n, _ in wide], [p for _, p in wide], ports))

    # ------------------------------------------------------------------------
    # Sample-and-hold phases
    # ------------------------------------------------------------------------
    track = [stage("xtn1", "trk_n", "trk", 0.42, 0.84)]
    track += [stage(f"xdn{k}", f"trk_d{k}", "trk_n" if k == 1 else f"trk_d{k - 1}",
                    0.42, 0.84, DELAY_L, DELAY_L) for k in range(1, 6)]
    track += [stage("xtn2", "trk_on", "trk_d2", 0.84, 1.68),
              stage("xtn3", "trk_onb", "trk_on", 0.84, 1.68)]
    units_n = [n for n, _ in track]
    units_p = [p for _, p in track]

    # bot_on = nand(trk_n, trk_d5): the NMOS pair in series, the node between
    # them the drain of both
    units_n += [("xbn1", "n", 0.84, N_L, 1, False, "bot_on", "bot_x", "trk_n"),
                ("xbn2", "n", 0.84, N_L, 1, False, "avss", "bot_x", "trk_d5")]
    units_p += [("xbp1", "p", 0.84, P_L, 1, False, "avdd", "bot_on", "trk_n"),
                ("xbp2", "p", 0.84, P_L, 1, False, "avdd", "bot_on", "trk_d5")]
    groups.append(Group(cell, 0.0, groups[-1].top + 2.0, units_n, units_p, ports))

    # ------------------------------------------------------------------------
    # Comparator strobe
    # ------------------------------------------------------------------------
    strobe = [stage("xsn1", "strb_n", "strb", 0.42, 0.84)]
    strobe += [stage(f"xsn{k + 1}", f"strb_d{k}", "strb_n" if k == 1 else f"strb_d{k - 1}",
                     0.42, 0.84, DELAY_L, DELAY_L) for k in range(1, 5)]
    strobe += [stage("xsn6", "strb_a", "strb_d4", 1, 2)]
    groups.append(Group(cell, 0.0, groups[-1].top + 2.0,
                        [n for n, _ in strobe], [p for _, p in strobe], ports))

    # ------------------------------------------------------------------------
    # Power-down
    # ------------------------------------------------------------------------
    power = [stage("xpn1", "pd_n", "pd", 0.42, 0.84),
             stage("xpn2", "pd_a", "pd_n", 1, 2),
             stage("xpn3", "pdb_a", "pd_a", 1, 2)]
    groups.append(Group(cell, 0.0, groups[-1].top + 2.0,
                        [n for n, _ in power], [p for _, p in power], ports))

    # ------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------
    # One met3 column each, left of the rows' taps, through the body track of
    # every row
    for k, (net, kind) in enumerate((("avss", "n"), ("avdd", "p"))):
        xr = -2.5 - 1.5 * k
        ys = [getattr(group, kind).riser(net, xr) for group in groups]
        riser(cell, xr, ys)
        label(cell, "m3", net, xr, ys[0])

    for group in groups:
        group.finish()
    return cell


if __name__ == "__main__":
    write(drivers())
