# ============================================================================
# refgen.py  Layout of the window ladder and the vs string
# ============================================================================
import gdstk

from devices import (box, label, wire, via2, via3, mim, Row, Resistors, write)


UNIT = 107.0        # one ladder unit, and one segment of each vs half
TRACK = 0.8         # between met2 tracks

# ----------------------------------------------------------------------------
# Bar plan
# ----------------------------------------------------------------------------
# Bars left to right: a dummy, the 18 ladder units, a dummy, the 36 segments
# of the vs string, a dummy. Ladder units go by their schematic numbers, top
# to bottom. The four units above vth_hi (1 to 4, places 1, 9, 10, 18) and
# the four below vth_lo (15 to 18, places 2, 8, 11, 17) each sit in two pairs
# mirrored about the ladder's centre, so each tap's ratio is a
# common-centroid sum. The chain visits the places in an order that keeps
# most of its joints between neighbours.
LADDER = {1: 1, 2: 9, 3: 10, 4: 18, 5: 16, 6: 15, 7: 14, 8: 13, 9: 12,
          10: 7, 11: 6, 12: 5, 13: 4, 14: 3, 15: 2, 16: 8, 17: 11, 18: 17}
DUMMIES = [0, 19, 56]
VS_FIRST = 20

# The upper half of the vs string takes the nine outer segments at each end
# and the lower half the 18 in the middle, so the two halves share a centre.
VS_UPPER = list(range(0, 9)) + list(range(27, 36))
VS_LOWER = list(range(26, 8, -1))


def ladder_nets():
    """Net at each end of every unit: top, n1, ..., vth_hi, ..., bot."""
    names = ["top"] + [f"n{k}" for k in range(1, 18)] + ["bot"]
    names[4], names[14] = "vth_hi", "vth_lo"
    return {k: (names[k - 1], names[k]) for k in range(1, 19)}


def refgen():
    cell = gdstk.Cell("refgen")

    bars = Resistors(cell, 0.0, 0.0, UNIT, 57)
    high_y = bars.top + 1.0
    low_y = bars.bottom - 1.0

    # ------------------------------------------------------------------------
    # Ladder chain
    # ------------------------------------------------------------------------
    # Units alternate in direction, so the joint after an odd unit lies at
    # the lower heads and after an even unit at the upper heads. Every joint
    # has a met2 track of its own.
    ends = {}       # net -> [(bar, end)]
    for unit, (upper, lower) in ladder_nets().items():
        place = LADDER[unit]
        first, last = ("high", "low") if unit % 2 else ("low", "high")
        ends.setdefault(upper, []).append((place, first))
        ends.setdefault(lower, []).append((place, last))

    # ------------------------------------------------------------------------
    # vs chain
    # ------------------------------------------------------------------------
    # Neighbouring segments join in met1 at the heads. The upper half jumps
    # once, from its left group to its right group, on a lower track.
    chain = [VS_FIRST + j for j in VS_UPPER + VS_LOWER]
    end = "high"
    joints = []
    for a, b in zip(chain, chain[1:]):
        end = "low" if end == "high" else "high"
        joints.append((a, b, end))
    ends["tops"] = [(chain[0], "high")]
    ends["bots"] = [(chain[-1], "high" if len(chain) % 2 == 0 else "low")]
    for a, b, side in joints:
        if abs(a - b) == 1:
            bars.link(a, b, side)
        elif b == chain[len(VS_UPPER)]:
            ends["vs"] = [(a, side), (b, side)]
        else:
            ends["rv_jump"] = [(a, side), (b, side)]

    for place in DUMMIES:
        ends.setdefault("avss", []).extend([(place, "low"), (place, "high")])

    # ------------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------------
    upper = ["avss", "n2", "n6", "n8", "n10", "n12", "n16", "vth_lo", "vth_hi",
             "top", "bot", "tops", "bots", "vs"]
    lower = ["avss", "n1", "n3", "n5", "n7", "n9", "n11", "n13", "n15", "n17", "rv_jump"]
    tracks = {("high", net): high_y + TRACK * k for k, net in enumerate(upper)}
    tracks.update({("low", net): low_y - TRACK * k for k, net in enumerate(lower)})
    spans = {}
    for net, pins in ends.items():
        for (place, side) in pins:
            y = tracks[(side, net)]
            spans.setdefault((side, net), []).append(bars.lead(place, side, y))

    # ------------------------------------------------------------------------
    # Decoupling
    # ------------------------------------------------------------------------
    # One column right of the strings: the vs capacitor above, the two tap
    # capacitors side by side below it. The risers stand between the strings
    # and the column, 1.8 um from every capm (capm.11 asks 1.34).
    column = 53.5
    xcl = (column, 4.5)
    xch = (column + 35.5, 4.5)
    xcs = (column, 40.5)
    mim(cell, *xcl, 32, edges="t")
    mim(cell, *xch, 32, edges="t")
    mim(cell, *xcs, 63, edges="l")
    xjoin, xvs, xlo, xhi = 48.5, 49.5, 50.5, 51.5

    # vs onto the left pad of its capacitor
    ymid = xcs[1] + 63 / 2
    ytrack = tracks[("high", "vs")]
    via2(cell, xvs, ytrack)
    wire(cell, "m3", [(xvs, ytrack), (xvs, ymid)], 0.4)
    via3(cell, xvs, ymid)
    wire(cell, "m4", [(xvs, ymid), (xcs[0] + 0.6, ymid)], 0.8)
    spans[("high", "vs")].append(xvs)
    label(cell, "m3", "vs", xvs, ymid)

    # Taps in met4 lanes through the gap under the vs capacitor, down onto
    # the top pads. Each tap's riser leaves whichever side its track is on.
    lanes = {"vth_lo": (xlo, 37.4, xcl), "vth_hi": (xhi, 39.0, xch)}
    for net, (x, lane, (cx, cy)) in lanes.items():
        end = "high" if ("high", net) in tracks else "low"
        ytrack = tracks[(end, net)]
        via2(cell, x, ytrack)
        wire(cell, "m3", [(x, ytrack), (x, lane)], 0.4)
        via3(cell, x, lane)
        wire(cell, "m4", [(x, lane), (cx + 16.0, lane), (cx + 16.0, cy + 31.4)], 0.8)
        spans[(end, net)].append(x)
        label(cell, "m3", net, x, lane)

    # bottom plates bridged in met3 and tabbed down to the lower avss track,
    # which the join riser ties to the upper one
    box(cell, "m3", xcl[0] + 31.5, 18.0, xch[0] + 0.5, 22.0)
    box(cell, "m3", 110.0, xch[1] + 31.5, 114.0, xcs[1] + 0.5)
    xtab = 60.0
    wire(cell, "m3", [(xtab, xcl[1] + 1.0), (xtab, tracks[("low", "avss")])], 0.8)
    via2(cell, xtab, tracks[("low", "avss")])
    spans[("low", "avss")].append(xtab)
    for side in ("low", "high"):
        via2(cell, xjoin, tracks[(side, "avss")])
        spans[(side, "avss")].append(xjoin)
    wire(cell, "m3", [(xjoin, tracks[("low", "avss")]), (xjoin, tracks[("high", "avss")])], 0.4)

    # ------------------------------------------------------------------------
    # Gates
    # ------------------------------------------------------------------------
    # Each string has its PMOS gate at the top and its NMOS gate at the
    # bottom, both closed while pd_a is low. The rows sit over the vs
    # capacitor, below the string tracks that they rise to.
    row_y = xcs[1] + 63 + 5.0
    nmos = Row(cell, 57.0, row_y, "n",
               [("XSN", "n", 0.5, 1, 1, False, "avss", "bot", "pdb_a"),
                ("XVN", "n", 0.5, 1, 1, False, "avss", "bots", "pdb_a")],
               below=["avss", "pdb_a"], above=["bot", "bots"], body="avss")
    pmos = Row(cell, 72.0, row_y, "p",
               [("XSP", "p", 2.5, 1, 1, False, "avdd", "top", "pd_a"),
                ("XVP", "p", 2.5, 1, 1, False, "avdd", "tops", "pd_a")],
               below=["avdd", "pd_a"], above=["top", "tops"], body="avdd")

    # drains up to the string tracks in met3
    rises = {"bot": (nmos, 65.0), "bots": (nmos, 66.0), "avss": (nmos, 67.0),
             "top": (pmos, 81.0), "tops": (pmos, 82.0)}
    for net, (row, x) in rises.items():
        y = row.riser(net, x)
        ytrack = tracks[("high", net)]
        wire(cell, "m3", [(x, y), (x, ytrack)], 0.4)
        via2(cell, x, ytrack)
        spans[("high", net)].append(x)
    nmos.finish()
    pmos.finish()

    for (side, net), xs in spans.items():
        y = tracks[(side, net)]
        wire(cell, "m2", [(min(xs), y), (max(xs), y)], 0.3)

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    label(cell, "m2", "pd_a", pmos.points["pd_a"][0], pmos.track("pd_a"))
    label(cell, "m2", "avdd", pmos.points["avdd"][0], pmos.track("avdd"))
    label(cell, "m2", "pdb_a", nmos.points["pdb_a"][0], nmos.track("pdb_a"))
    label(cell, "m2", "avss", nmos.points["avss"][0], nmos.track("avss"))

    return cell


if __name__ == "__main__":
    write(refgen())
