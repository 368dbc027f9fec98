#!/usr/bin/env python3
# ============================================================================
# run.py  Range controller through the stock flow on sky130hd
# ============================================================================
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "cruvet_ctrl"
PLATFORM = "sky130hd"
CORES = 2


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        fail(f"{name} is not set to a folder")
    return Path(value).resolve()


def run(command, log, minutes, **extra):
    with open(log, "w") as stream:
        try:
            status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    env={**os.environ, **extra}, timeout=60 * minutes).returncode
        except subprocess.TimeoutExpired:
            fail(f"{command[0]} ran past {minutes} minutes, see {log}")
    if status != 0:
        fail(f"{' '.join(command[:3])} ... exited with {status}, see {log}")


def last_match(path, pattern):
    if not path.is_file():
        fail(f"missing {path}")
    found = re.findall(pattern, path.read_text(errors="replace"), re.MULTILINE)
    if not found:
        fail(f"no line matching '{pattern}' in {path}")
    return found[-1]


def flow_variable(orfs, name):
    try:
        answer = subprocess.run(orfs + [f"print-{name}"], capture_output=True, text=True,
                                timeout=120)
    except subprocess.TimeoutExpired:
        fail(f"the flow did not print {name}")
    found = re.search(rf"^{name}: (.+)$", answer.stdout, re.MULTILINE)
    if answer.returncode != 0 or not found:
        fail(f"the flow did not print {name}")
    return found.group(1).split()


def metric(metrics, name):
    if name not in metrics:
        fail(f"no {name} in the final report's metrics")
    return metrics[name]


# ----------------------------------------------------------------------------
# Tools and run folder
# ----------------------------------------------------------------------------
flow_home = environment("FLOW_HOME")
environment("PDK_ROOT")
for tool in ("make", "openroad", "yosys", "klayout"):
    if shutil.which(tool) is None:
        fail(f"missing tool: {tool}")

work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
if work == flow_home or flow_home in work.parents:
    fail(f"run folder {work} lies inside FLOW_HOME")
work.mkdir(parents=True, exist_ok=True)
for folder in ("logs", "objects", "reports", "results"):
    shutil.rmtree(work / folder, ignore_errors=True)

stage = f"{PLATFORM}/{DESIGN}/base"
logs = work / "logs" / stage
reports = work / "reports" / stage
results = work / "results" / stage

# ----------------------------------------------------------------------------
# Stock flow to the routed block
# ----------------------------------------------------------------------------
orfs = ["make", "-f", str(flow_home / "Makefile"), f"FLOW_HOME={flow_home}",
        f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
run(orfs, work / "flow.log", 12)

# The kit's KLayout deck asks for four threads, so a run-time copy with one
# is given to the flow's own DRC target.
deck = (flow_home / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc").read_text()
if not re.search(r"^threads\(4\)$", deck, re.MULTILINE):
    fail("the KLayout deck's thread line has changed")
(work / "drc_one_thread.lydrc").write_text(re.sub(r"^threads\(4\)$", "threads(1)", deck,
                                                  flags=re.MULTILINE))
run(orfs + [f"KLAYOUT_DRC_FILE={work / 'drc_one_thread.lydrc'}", "drc"], work / "drc.log", 10)

# ----------------------------------------------------------------------------
# Each corner timed on its own
# ----------------------------------------------------------------------------
# The flow's RCX rules hold one corner, so both corners read the final SPEF.
corners = flow_variable(orfs, "CORNERS")
if sorted(corners) != ["fast", "slow"]:
    fail(f"the flow's corners are {corners}, not slow and fast")
slacks = {}
for corner in corners:
    libraries = flow_variable(orfs, f"{corner.upper()}_LIB_FILES")
    log = work / f"timing_{corner}.log"
    run(["openroad", "-no_init", "-threads", str(CORES), "-exit", str(FLOW / "timing.tcl")],
        log, 5, CRUVET_CORNER=corner, CRUVET_LIBS=" ".join(libraries),
        CRUVET_ODB=str(results / "6_final.odb"), CRUVET_SPEF=str(results / "6_final.spef"),
        CRUVET_SDC=str(FLOW / "cruvet_ctrl.sdc"))

    # OpenSTA only warns of a name that matches nothing and of check_setup's
    # findings, so any warning in this session fails the run.
    warnings = re.findall(r"^(?:\[WARNING .*|Warning: .*)$", log.read_text(errors="replace"),
                          re.MULTILINE)
    if warnings:
        fail(f"{len(warnings)} warnings at the {corner} corner, the first: {warnings[0]}")

    for check in ("setup", "hold"):
        name = f"{check}_{corner}_ns"
        slacks[name] = float(last_match(log, rf"^slack {name} = (-?[0-9.]+)$"))

# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------
route_log = logs / "5_2_route.log"
drc_count = int(last_match(route_log, r"DRT-0199\]\s+Number of violations = ([0-9]+)\."))
drc_report = reports / "5_route_drc.rpt"
if not drc_report.is_file():
    fail(f"missing {drc_report}")
listed = drc_report.read_text().count("violation type:")
if listed != drc_count:
    fail(f"{drc_report} lists {listed} violations, the route log {drc_count}")

if not (reports / "drt_antennas.log").is_file():
    fail("missing the router's antenna report")
antenna_count = int(last_match(route_log, r"ANT-0002\] Found ([0-9]+) net violations\."))

drc_database = reports / "6_drc.lyrdb"
if not drc_database.is_file() or "</report-database>" not in drc_database.read_text():
    fail(f"{drc_database} is missing or cut short")
klayout_drc_count = int(last_match(reports / "6_drc_count.rpt", r"^([0-9]+)$"))

final = logs / "6_report.json"
if not final.is_file():
    fail(f"missing {final}")
metrics = json.loads(final.read_text())
electrical_count = sum(int(metric(metrics, f"finish__timing__drv__{kind}"))
                       for kind in ("max_slew", "max_cap", "max_fanout"))

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
figures = {
    "drc_count": drc_count,
    "antenna_count": antenna_count,
    "klayout_drc_count": klayout_drc_count,
    "electrical_count": electrical_count,
    "violations": drc_count + antenna_count + klayout_drc_count + electrical_count,
    **slacks,
    "worst_slack_ns": min(slacks.values()),
    # standard cells without fill, tap cells included
    "cell_count": int(metric(metrics, "finish__design__instance__count__stdcell")),
    "core_area_um2": float(metric(metrics, "finish__design__core__area")),
}
for name, value in figures.items():
    print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
