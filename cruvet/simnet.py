# ============================================================================
# simnet.py  Extracted netlist with parallel fingers merged for simulation
# ============================================================================
import sys
from collections import OrderedDict

GEOMETRY = ("ad", "pd", "as", "ps")
SIZES = ("w", "l")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def parameters(words, line):
    values = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"unparsed parameter '{word}' in: {line}")
        name, value = word.split("=", 1)
        values[name.lower()] = value
    unknown = set(values) - set(GEOMETRY) - set(SIZES)
    if unknown:
        raise NetlistError(f"parameters {sorted(unknown)} not handled in: {line}")
    missing = set(SIZES) - set(values)
    if missing:
        raise NetlistError(f"no {sorted(missing)} in: {line}")
    return values


def is_transistor(words):
    return words[0][0] in "xX" and len(words) > 5 and "fet" in words[5]


# Magic writes each finger of a drawn transistor, and each row-end dummy, as a
# device of its own. Fingers with the same model, size, gate, bulk and pair of
# source and drain nets become one instance with m and mult set to their
# count, and devices with all four terminals on one net are dropped. m
# multiplies the instance in ngspice, and the kit divides the mismatch term by
# sqrt(mult), so one draw has the spread of the mean of the fingers. Junction
# geometry is averaged with source and drain in one order, so m times it gives
# the fingers' totals.
def merge(lines):
    """Lines of the merged netlist and a count of (fingers, instances, dropped)."""
    out = []
    groups = OrderedDict()
    fingers = dropped = 0
    in_subckt = False

    def flush():
        for (model, gate, bulk, first, second, width, length, _), members in groups.items():
            count = len(members)
            name = members[0][0]
            geometry = {key: sum(float(values[key]) for _, values in members) / count
                        for key in GEOMETRY if key in members[0][1]}
            words = [name, first, gate, second, bulk, model]
            words += [f"{key}={geometry[key]:.6g}" for key in GEOMETRY if key in geometry]
            words += [f"w={width}", f"l={length}"]
            if count > 1:
                words += [f"m={count}", f"mult={count}"]
            out.append(" ".join(words))
        groups.clear()

    for line in lines:
        words = line.split()
        if line.startswith("+"):
            raise NetlistError(f"continuation lines are not handled: {line}")
        if words and words[0].lower() == ".subckt":
            in_subckt = True
        if words and words[0].lower() == ".ends":
            flush()
            in_subckt = False
        if not words or not is_transistor(words):
            out.append(line)
            continue
        if not in_subckt:
            raise NetlistError(f"transistor outside a subcircuit: {line}")
        fingers += 1
        name, drain, gate, source, bulk, model = words[:6]
        values = parameters(words[6:], line)
        if drain == gate == source == bulk:
            dropped += 1
            continue
        if any(key not in values for key in GEOMETRY) and any(key in values for key in GEOMETRY):
            raise NetlistError(f"partial junction geometry in: {line}")
        if source < drain:
            drain, source = source, drain
            values = {SWAPPED.get(key, key): value for key, value in values.items()}
        key = (model, gate, bulk, drain, source, values["w"], values["l"], GEOMETRY[0] in values)
        groups.setdefault(key, []).append((name, values))
    if in_subckt:
        raise NetlistError("the netlist ends inside a subcircuit")
    flush()
    instances = sum(1 for line in out if line.split() and is_transistor(line.split()))
    return out, (fingers, instances, dropped)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text, line):
    try:
        return float(text)
    except ValueError:
        pass
    try:
        return float(text[:-1]) * SCALE[text[-1].lower()]
    except (KeyError, ValueError):
        raise NetlistError(f"unparsed capacitance '{text}' in: {line}") from None


def is_resistor(words):
    return words[0][0] in "xX" and len(words) > 4 and words[4].startswith("sky130_fd_pr__res_")


# Magic writes a resistor drawn as straight segments in series as one device
# a segment, joined by nets that nothing else touches but wiring capacitance.
# Each such net is taken out: its two segments become one with the lengths
# added, and each capacitor on the net is split in halves to the two outer
# nets, so the total capacitance stays and only its spread along the
# resistor is lumped.
def chain(lines):
    """Lines with series resistor segments joined, and the number of joins."""
    out = ["* dropped: " + line if line.split() and is_resistor(line.split()) and
           line.split()[1] == line.split()[2] else line for line in lines]
    joins = 0
    while True:
        ports, start = set(), None
        for index, line in enumerate(out):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                ports, start = set(words[2:]), index
        uses = {}
        for index, line in enumerate(out):
            words = line.split()
            if not words or words[0][0] in "*." or "=" in words[0]:
                continue
            if is_resistor(words):
                terminals = words[1:4]
            elif words[0][0] in "cC":
                terminals = words[1:3]
            elif is_transistor(words):
                terminals = words[1:5]
            else:
                terminals = [word for word in words[1:] if "=" not in word]
            for position, net in enumerate(terminals):
                uses.setdefault(net, []).append((index, position, words))
        target = None
        for net, places in uses.items():
            if net in ports or start is None:
                continue
            ends = [(i, p, w) for (i, p, w) in places if is_resistor(w) and p < 2]
            others = [(i, p, w) for (i, p, w) in places if not (is_resistor(w) and p < 2)]
            if len(ends) != 2 or any(w[0][0] not in "cC" for (_, _, w) in others):
                continue
            (i1, p1, w1), (i2, p2, w2) = ends
            if i1 == i2 or w1[3] != w2[3] or w1[4] != w2[4]:
                continue
            rest1 = {k: v for k, v in (x.split("=", 1) for x in w1[5:]) if k.lower() != "l"}
            rest2 = {k: v for k, v in (x.split("=", 1) for x in w2[5:]) if k.lower() != "l"}
            if rest1 != rest2:
                continue
            target = (net, ends, others)
            break
        if target is None:
            return out, joins
        net, ((i1, p1, w1), (i2, p2, w2)), others = target
        outer1 = w1[2] if p1 == 0 else w1[1]
        outer2 = w2[2] if p2 == 0 else w2[1]
        length = float(dict(x.split("=", 1) for x in w1[5:])["l"]) + \
            float(dict(x.split("=", 1) for x in w2[5:])["l"])
        params = [x for x in w1[5:] if not x.lower().startswith("l=")] + [f"l={length:.6g}"]
        out[i1] = " ".join([w1[0], outer1, outer2, w1[3], w1[4]] + params)
        out[i2] = "* joined into " + w1[0] + ": " + out[i2]
        for (index, position, words) in others:
            value = farads(words[3], out[index])
            split = []
            for k, end in enumerate((outer1, outer2)):
                pair = [end if n == net else n for n in words[1:3]]
                if pair[0] != pair[1]:
                    split.append(" ".join([f"{words[0]}_{k}"] + pair + [f"{value / 2:.6g}"]))
            out[index] = "\n".join(split) if split else "* dropped: " + out[index]
        out = "\n".join(out).split("\n")
        joins += 1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m cruvet.simnet EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = argv
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
        merged, (fingers, instances, dropped) = merge(lines)
        merged, joins = chain(merged)
    except (OSError, NetlistError) as error:
        print(f"simnet: {error}", file=sys.stderr)
        return 1
    if not fingers:
        print(f"simnet: no transistor in {source}", file=sys.stderr)
        return 1
    header = [f"* Generated by cruvet.simnet from {source}: {fingers} transistors,",
              f"* {dropped} shorted dummies dropped, {instances} instances after merging,",
              f"* {joins} series resistor joints taken out."]
    with open(target, "w") as handle:
        handle.write("\n".join(header + merged) + "\n")
    print(f"{target}: {fingers} transistors, {dropped} dummies dropped, {instances} instances, "
          f"{joins} resistor joints taken out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
