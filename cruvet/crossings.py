# ============================================================================
# crossings.py  Writes doc/crossings.md from the crossing runs
# ============================================================================

import argparse
import os
import re
import sys
import tomllib

CONFIG = "benches/crossings.toml"
DRAWN = ("integrator", "sample_hold")

# Blocks in the order of the document, with the bench that covers each
BLOCKS = {
    "ota_dc": "OTA and bias",
    "tswitch_ron": "T-switches (tswitch, tswitch_range)",
    "loop": "Integrator (ota, fbcap, T-switches)",
    "hold": "Sample-and-hold with drivers",
    "keeper": "Sleep keeper",
    "supply": "Whole channel converting 250 nA on range 1",
    "pd": "Whole channel in power-down",
}

# Figures held to a row of signoff/cruvet.limits.toml, judged by signoff sim
ROWS = {
    "loop": ("pm_deg", "loop_pm"),
    "hold": ("error_mv", "hold"),
    "supply": ("idd_ua", "supply"),
    "pd": ("ipd_na", "pd_current"),
}

# The keeper has no row, so its design targets are compared here
KEEPER_TARGETS = (
    ("keep_we_mv", "at most 300 (from vdd/2)", lambda worst: worst <= 300.0),
    ("keep_forward_mv", "at most 0 (beyond a rail)", lambda worst: worst <= 0.0),
    ("keep_drift_mv", "under 1 (last millisecond)", lambda worst: worst < 1.0),
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)=({NUMBER}(?:\.\.{NUMBER})?)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")


class Run:
    def __init__(self, bench, corner):
        self.bench = bench
        self.corner = corner
        self.command = None
        self.status = None
        self.figures = {}
        self.rows = {}
        self.errors = []
        self.source = "unknown"

    @property
    def failed(self):
        return self.status != 0 or not self.figures


class Verdict:
    def __init__(self, run, figure, value, limit, status, missed):
        self.run = run
        self.figure = figure
        self.value = value
        self.limit = limit
        self.status = status
        self.missed = missed


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

def read_run(folder, bench, corner):
    run = Run(bench, corner)
    name = f"{bench}.{corner}"
    log = os.path.join(folder, name + ".log")
    if not os.path.exists(log):
        run.errors.append("no log, the run was not made")
        return run

    with open(log) as handle:
        lines = [line.rstrip("\n") for line in handle]
    head = f"{bench} {corner}: "
    for line in lines:
        row = ROW.match(line)
        if line.startswith("command: "):
            run.command = line[len("command: "):]
        elif line.startswith("status: "):
            run.status = int(line[len("status: "):])
        elif line.startswith(head):
            matches = [FIGURE.match(item) for item in line[len(head):].split(", ")]
            if all(matches):
                run.figures = {match.group(1): match.group(2) for match in matches}
            else:
                run.errors.append(line[len(head):])
        elif row:
            run.rows[row.group(1)] = (row.group(2), row.group(3))
        elif re.search(r"error|fail|traceback", line, re.IGNORECASE):
            run.errors.append(line)

    # lines of a post script that are not figures say why it stopped
    post = os.path.join(folder, name, "spec", bench, corner, "post.log")
    if os.path.exists(post):
        with open(post) as handle:
            run.errors += [line.strip() for line in handle if line.strip() and " = " not in line]

    run.source = netlist_source(os.path.join(folder, name), run)
    return run


def netlist_source(out, run):
    if run.command is None:
        return "unknown"
    if "--schematic" in run.command.split():
        return "schematic"
    netlist = os.path.join(out, "spec", run.bench, run.corner, "cells.spice")
    try:
        with open(netlist) as handle:
            defined = set(re.findall(r"^\.subckt\s+(\w+)", handle.read(), re.MULTILINE | re.IGNORECASE))
    except OSError:
        return "unknown"
    extracted = [cell for cell in DRAWN
                 if cell in defined and os.path.exists(os.path.join(out, "cells", cell, "flat.spice"))]
    if not extracted:
        return "schematic"
    return "extracted " + " and ".join(extracted) + ", rest schematic"


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def worst_of(value):
    return max(float(part) for part in value.split(".."))


def verdicts(run):
    """Every bounded figure of a run, with signoff's verdict or the keeper's target."""
    if run.bench in ROWS:
        figure, row = ROWS[run.bench]
        value = run.figures.get(figure)
        if value is None:
            return [Verdict(run, figure, None, "", "missing", True)]
        if row not in run.rows:
            return [Verdict(run, figure, value, "", "no verdict printed by signoff", True)]
        status, text = run.rows[row]
        limit = re.search(r"\(([^)]*)\)", text)
        return [Verdict(run, figure, value, limit.group(1) if limit else "", status,
                        not status.startswith("met"))]

    if run.bench == "keeper":
        found = []
        for figure, limit, holds in KEEPER_TARGETS:
            value = run.figures.get(figure)
            if value is None:
                found.append(Verdict(run, figure, None, limit, "missing", True))
            else:
                met = holds(worst_of(value))
                found.append(Verdict(run, figure, value, limit, "met" if met else "missed", not met))
        return found

    return []


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def shown(value):
    if value is None:
        return "**missing**"
    parts = value.split("..")
    return parts[0] if len(set(parts)) == 1 else " to ".join(parts)


def listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def write(document, corners, runs, schematic, why):
    names = [corner["name"] for corner in corners]
    every_run = [runs[bench, corner] for bench in BLOCKS for corner in names]
    judged = [verdict for run in every_run for verdict in verdicts(run)]
    misses = [verdict for verdict in judged if verdict.missed]
    failed = [run for run in every_run if run.failed]
    text = []

    # title and design
    text.append("# cruvet at the crossings of supply, temperature and process\n")
    text.append("This file is generated by `make crossings` (benches/crossings.mk), which runs the "
                "benches and writes the file with cruvet/crossings.py from the runs' logs in "
                "build/crossings. It must not be edited by hand.\n")
    text.append("The specification allows avdd and dvdd from 1.71 to 1.89 V and 0 to 70 C. The "
                "sign-off corners of signoff/cruvet.limits.toml tie the supply, the temperature and the "
                "resistor and capacitor corner to the transistors (ss_cold at 1.71 V, 0 C and high RC, "
                "ff_hot at 1.89 V, 70 C and low RC). The crossings take the other pairings and split "
                "avdd from dvdd. The shortest bench of each block is run once at each crossing with "
                "`signoff sim` on benches/crossings.toml, which adds these corners to those of the "
                "limits file.\n")

    # corners
    text.append("## 1 Crossings\n")
    text.append("The crossing corners are given in the following table. dvdd is the corner "
                "parameter of the same name, and avdd is the corner's vdd.\n")
    rows = [(corner["name"], corner["process"], f"{corner['vdd']:.2f}",
             f"{corner.get('params', {}).get('dvdd', corner['vdd']):.2f}", corner["temp"],
             corner.get("res", "nominal")) for corner in corners]
    text.append(table(("Corner", "Transistors", "avdd (V)", "dvdd (V)", "Temperature (C)",
                       "Resistors and capacitors"), rows) + "\n")

    # bounded figures
    text.append("## 2 Results against the limits\n")
    text.append("The figures that a limit bounds are given in the following table. pm_deg, "
                "error_mv, idd_ua and ipd_na are held to the rows loop_pm, hold, supply and "
                "pd_current of signoff/cruvet.limits.toml, and the verdict is the one that "
                "`signoff sim` prints for the row at the crossing. The supply row names tt and the "
                "pd_current row ff_hot, and `--corner` holds both to the crossing in their place. "
                "The keeper has no row, so its figures are compared with its design targets. "
                "A missing figure counts as a miss.\n")
    rows = []
    for bench in BLOCKS:
        figures = {}
        for corner in names:
            for verdict in verdicts(runs[bench, corner]):
                limit, cells = figures.setdefault(verdict.figure, ["", {}])
                figures[verdict.figure][0] = limit or verdict.limit
                value = shown(verdict.value)
                cells[corner] = f"**MISS {value}**" if verdict.missed and verdict.value is not None else value
        for figure, (limit, cells) in figures.items():
            rows.append((BLOCKS[bench], figure, limit or "none printed", *(cells.get(corner, "") for corner in names)))
    text.append(table(("Block", "Figure", "Limit", *names), rows) + "\n")
    text.append("signoff reports a row as met on the schematic whenever any cell of the run is "
                "simulated from its schematic. Section 5 gives the netlists of each run.\n")

    # misses
    text.append("## 3 Misses and failed runs\n")
    if not misses and not failed:
        text.append("Every bounded figure is met at every crossing, and every run gave its figures.\n")
    else:
        text.append("The misses and the runs that gave no figures are listed in the following table.\n")
        rows = [(BLOCKS[verdict.run.bench], verdict.run.corner, verdict.figure, shown(verdict.value),
                 verdict.limit, verdict.status) for verdict in misses if verdict.run not in failed]
        rows += [(BLOCKS[run.bench], run.corner, "every figure", "**missing**", "",
                  "run failed: " + ("; ".join(run.errors) or f"exit status {run.status}").replace("|", "/"))
                 for run in failed]
        text.append(table(("Block", "Corner", "Figure", "Value", "Limit", "What failed"), rows) + "\n")

    # every figure
    text.append("## 4 Figures of each block\n")
    text.append("Every figure that each bench prints is given below. A figure without a unit in its "
                "name is in volts, amperes, seconds, hertz or degrees. A figure printed more than once "
                "shows its least and greatest value.\n")
    for number, (bench, block) in enumerate(BLOCKS.items(), 1):
        text.append(f"### 4.{number} {block}\n")
        text.append(f"The figures of benches/{bench}.sp are given in the following table.\n")
        figures = []
        for corner in names:
            figures += [figure for figure in runs[bench, corner].figures if figure not in figures]
        rows = [(figure, *(shown(runs[bench, corner].figures.get(figure)) for corner in names))
                for figure in figures] or [("every figure", *("**missing**" for _ in names))]
        text.append(table(("Figure", *names), rows) + "\n")

    # runs
    text.append("## 5 Runs\n")
    text.append("Each run and its netlists are given in the following table. Every command is run "
                "from the project's root with `-j 1 --out build/crossings/BENCH.CORNER` added.\n")
    rows = [(run.bench, run.corner, f"`{run.command or 'not run'}`", run.source,
             "missing" if run.status is None else run.status) for run in every_run]
    text.append(table(("Bench", "Corner", "Command", "Netlists", "Exit status"), rows) + "\n")

    notes = ["The OTA and T-switch benches use the leaves on their own, so they run on the schematic."]
    if schematic:
        notes.append(f"{why} The benches {listed(schematic)} therefore run with `--schematic`, which "
                     "takes every drawn cell from its schematic.")
    extracted = sorted({run.bench for run in every_run if run.source.startswith("extracted")})
    if extracted:
        notes.append(f"The benches {listed(extracted)} run on the extracted layout of the drawn cells "
                     "that they hold." if len(extracted) > 1 else
                     f"The {extracted[0]} bench runs on the extracted layout of the drawn cells that it holds.")
    text.append(" ".join(notes) + "\n")

    with open(document, "w") as handle:
        handle.write("\n".join(text))
    return misses, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cruvet.crossings")
    parser.add_argument("folder")
    parser.add_argument("document")
    parser.add_argument("--schematic", default="", help="benches run with --schematic")
    parser.add_argument("--why", default="", help="reason for running them so")
    args = parser.parse_args(argv)

    with open(CONFIG, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    runs = {(bench, corner["name"]): read_run(args.folder, bench, corner["name"])
            for bench in BLOCKS for corner in corners}
    misses, failed = write(args.document, corners, runs, args.schematic.split(), " ".join(args.why.split()))

    for verdict in misses:
        print(f"miss: {verdict.run.bench} {verdict.run.corner}: {verdict.figure} = "
              f"{shown(verdict.value)} ({verdict.limit}), {verdict.status}")
    for run in failed:
        print(f"failed: {run.bench} {run.corner}: {'; '.join(run.errors) or run.status}")
    print(f"written: {args.document}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
