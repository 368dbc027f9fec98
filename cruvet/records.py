# ============================================================================
# records.py  Ramp and transfer records on the real-number model
# ============================================================================

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import datasheet, measure
from .measure import CLOCK_PERIOD, CYCLES, ZERO_CYCLES, RecordError
from .modelbench import read_model_frames

FULL_SCALE = (4e-6, 500e-9, 62.5e-9, 7.8125e-9, 976.5625e-12, 122.0703125e-12)
RESET_RELEASE_US = 2.2
LIMIT_PCT = 3.0
CORNERS = ("tt", "ss_cold", "ff_hot")


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def read_parameters(path):
    """name value lines of a model parameter file; range 0's points are left
    to the model."""
    values = {name: value for name, value in datasheet.read_parameters(path).items() if name != "range0"}
    if "cf5_pf" not in values or "cf40_pf" not in values:
        raise RecordError(f"{path}: no cf5_pf or cf40_pf")
    return values


def run(image, folder, name, parameters, events, seed):
    folder.mkdir(parents=True, exist_ok=True)
    events_path, frames_path = folder / f"{name}.events", folder / f"{name}.frames"
    events_path.write_text("\n".join(events) + "\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={parameters}", f"+model_seed={seed}",
                             f"+events={events_path}", f"+frames={frames_path}"],
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "stopped at" not in result.stdout:
        raise RecordError(f"model run {name} failed (see {folder / name}.log)")
    return read_model_frames(frames_path)


# ----------------------------------------------------------------------------
# Readings against a piecewise-constant input
# ----------------------------------------------------------------------------

@dataclass
class Reading:
    time: float         # signal release
    range: int
    settled: bool
    measured: float
    applied: float

    @property
    def error_pct(self):
        """Positive when the reading is larger in magnitude than the input."""
        return (self.measured - self.applied) / self.applied * 100


class Stimulus:
    """Piecewise-constant current from (time, current) steps."""

    def __init__(self, steps):
        self.times = np.array([time for time, _ in steps])
        self.values = np.array([value for _, value in steps])

    def charge(self, start, stop):
        edges = np.concatenate(([start], self.times[(self.times > start) & (self.times < stop)], [stop]))
        levels = [self.values[np.searchsorted(self.times, edge, side="right") - 1] for edge in edges[:-1]]
        return float(np.sum(np.diff(edges) * np.array(levels)))


def readings(frames, stimulus, feedback):
    """Every valid signal and zero pair, against the charge that the input
    put in each frame: I = (Q_signal - Q_zero) / ((N - 2) T)."""
    found = []
    for first, second in zip(frames, frames[1:]):
        if not (not first.zero and second.zero and first.range == second.range and first.valid and second.valid):
            continue
        cycles = CYCLES[first.range]
        signal_sample = first.start - CLOCK_PERIOD
        zero_sample = second.start - CLOCK_PERIOD
        signal_charge = stimulus.charge(signal_sample - cycles * CLOCK_PERIOD, signal_sample)
        zero_charge = stimulus.charge(zero_sample - ZERO_CYCLES * CLOCK_PERIOD, zero_sample)
        span = (cycles - ZERO_CYCLES) * CLOCK_PERIOD
        capacitance = feedback[0] if first.range == 0 else feedback[1]
        measured = capacitance * (second.held - first.held) / span
        applied = (signal_charge - zero_charge) / span
        if applied == 0:
            continue
        found.append(Reading(first.start - (cycles + 1) * CLOCK_PERIOD, first.range,
                             first.settled and second.settled, measured, applied))
    return found


def expected_range(current):
    """The longest range whose full scale holds the current."""
    fitting = [index for index, scale in enumerate(FULL_SCALE) if abs(current) < scale]
    return fitting[-1] if fitting else 0


def reading_time(range_):
    return (CYCLES[range_] + ZERO_CYCLES + 34) * CLOCK_PERIOD


# ----------------------------------------------------------------------------
# Ramp
# ----------------------------------------------------------------------------

def ramp_steps(sign, start=1e-6, stop=100e-12, per_decade=20, readings_per_step=4):
    """A staircase from start down to stop and back, each step long enough
    for some readings on the range that it falls on."""
    decades = np.log10(start / stop)
    down = start * 10 ** (-np.arange(0, decades * per_decade + 1) / per_decade)
    levels = np.concatenate((down, down[-2::-1]))
    steps, time = [], 0.0
    for level in levels:
        steps.append((time, sign * float(level)))
        time += max(readings_per_step * reading_time(expected_range(level)), 200e-6)
    return steps, time


def quiet_copy(parameters, folder):
    """The same parameter file with the noise terms at zero."""
    lines = []
    for line in Path(parameters).read_text().splitlines():
        words = line.split()
        if words and words[0] in ("noise_release_uv", "noise_sample_uv"):
            line = f"{words[0]} 0"
        lines.append(line)
    path = folder / "quiet.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp(image, parameters, folder, seed=1):
    """Readings along the ramp with the model's noise, and without it."""
    feedback = tuple(1e-12 * read_parameters(parameters)[name] for name in ("cf40_pf", "cf5_pf"))
    folder.mkdir(parents=True, exist_ok=True)
    quiet = quiet_copy(parameters, folder)
    results, systematic = {}, {}
    for sign, name in ((1, "positive"), (-1, "negative")):
        steps, stop = ramp_steps(sign)
        events = [f"{time * 1e6:.4f} current {value:.6e}" for time, value in steps]
        events.insert(1, f"{RESET_RELEASE_US} rst_n 1")
        events.append(f"{stop * 1e6:.4f} stop")
        frames = run(image, folder, f"ramp_{name}", parameters, events, seed)
        results[name] = readings(frames, Stimulus(steps), feedback)
        frames = run(image, folder, f"ramp_{name}_quiet", quiet, events, seed)
        systematic[name] = readings(frames, Stimulus(steps), feedback)
    return results, systematic


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

def transfer_currents(per_decade=10, start=100e-12, stop=4e-6):
    decades = np.log10(stop / start)
    points = list(start * 10 ** (np.arange(0, np.floor(decades * per_decade) + 1) / per_decade))
    points += [scale * 1.03 for scale in FULL_SCALE[1:]]
    return sorted(set(round(point, 15) for point in points if point < stop))


def transfer_point(image, parameters, folder, current, seed, settled_readings=8):
    """Settled readings at one current, from rst_n, with the time that a
    climb from range 0 and the back-off take."""
    target = expected_range(current)
    climb = sum(reading_time(r) for r in range(target + 1)) + 3 * reading_time(min(target + 1, 5))
    stop = climb + (settled_readings + 2) * reading_time(target)
    events = [f"0 current {current:.6e}", f"{RESET_RELEASE_US} rst_n 1", f"{stop * 1e6:.4f} stop"]
    name = f"transfer_{'p' if current > 0 else 'n'}{abs(current):.4e}_{Path(parameters).stem}"
    frames = run(image, folder, name, parameters, events, seed)
    feedback = tuple(1e-12 * read_parameters(parameters)[key] for key in ("cf40_pf", "cf5_pf"))
    return [reading for reading in readings(frames, Stimulus([(0.0, current)]), feedback) if reading.settled]


def transfer(image, parameters, folder, jobs=2):
    """(readings without noise, readings with noise) at each current. Each
    point draws its noise from a seed of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    quiet = quiet_copy(parameters, folder)
    currents = [sign * value for sign in (1, -1) for value in transfer_currents()]

    def point(indexed):
        index, current = indexed
        return (transfer_point(image, quiet, folder, current, 1),
                transfer_point(image, parameters, folder, current, 1 + index))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(point, enumerate(currents)))
    return dict(zip(currents, found))


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def revision():
    """The working tree's revision, for the record's first line."""
    try:
        answer = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    except OSError:
        return "an unknown revision"
    return answer.stdout.strip() if answer.returncode == 0 and answer.stdout.strip() else "an unknown revision"


def ramp_report(results, systematic, command, parameters):
    lines = ["# Ramp on the real-number model", "",
             f"Made by `{command}` on revision {revision()} with the model parameters in {parameters}, once with the model's",
             "seeded noise and once without it. Every valid reading of the noisy run is listed in",
             "build/records/ramp_*.csv. A reading is counted as settled when both of its frames are",
             "flagged settled, and a miss is a settled reading more than 3 % from the input.", "",
             "| Sign | Readings | Settled | Worst settled error (%) | Misses | Worst without noise (%) "
             "| Misses without noise | Ranges used |",
             "|---|---|---|---|---|---|---|---|"]
    for name, found in results.items():
        settled = [reading for reading in found if reading.settled]
        quiet = [reading for reading in systematic[name] if reading.settled]
        worst = max((abs(reading.error_pct) for reading in settled), default=float("nan"))
        misses = sum(1 for reading in settled if abs(reading.error_pct) > LIMIT_PCT)
        quiet_worst = max((abs(reading.error_pct) for reading in quiet), default=float("nan"))
        quiet_misses = sum(1 for reading in quiet if abs(reading.error_pct) > LIMIT_PCT)
        ranges = sorted({reading.range for reading in found})
        lines.append(f"| {name} | {len(found)} | {len(settled)} | {worst:.3f} | {misses} | {quiet_worst:.3f} | "
                     f"{quiet_misses} | {', '.join(str(r) for r in ranges)} |")
    return "\n".join(lines) + "\n"


def write_csv(path, found):
    with open(path, "w") as handle:
        handle.write("time_s,range,settled,applied_a,measured_a,error_pct\n")
        for reading in found:
            handle.write(f"{reading.time:.7e},{reading.range},{int(reading.settled)},{reading.applied:.6e},"
                         f"{reading.measured:.6e},{reading.error_pct:.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cruvet.records")
    parser.add_argument("record", choices=("ramp", "transfer"))
    parser.add_argument("--image", default="build/model/cruvet_run.vvp")
    parser.add_argument("--params", default="model/params/{corner}.params")
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    out, doc = Path(args.out), Path(args.doc)
    out.mkdir(parents=True, exist_ok=True)
    command = "make " + args.record
    from . import plot

    if args.record == "ramp":
        parameters = args.params.format(corner="tt")
        results, systematic = ramp(args.image, parameters, out)
        for name, found in results.items():
            write_csv(out / f"ramp_{name}.csv", found)
        (doc / "ramp.md").write_text(ramp_report(results, systematic, command, parameters))
        plot.ramp(results, doc / "ramp.png")
        print((doc / "ramp.md").read_text())
        return

    tables = {}
    for corner in CORNERS:
        parameters = args.params.format(corner=corner)
        tables[corner] = transfer(args.image, parameters, out / corner, jobs=args.jobs)
    (doc / "transfer.md").write_text(transfer_report(tables, command, args.params))
    plot.transfer(tables, doc / "transfer.png")
    print((doc / "transfer.md").read_text())


def transfer_report(tables, command, parameters):
    lines = ["# Transfer on the real-number model", "",
             f"Made by `{command}` on revision {revision()} with the model parameters in "
             f"{parameters.format(corner='CORNER')}.",
             "Each point starts from rst_n and takes the readings flagged settled, once without the",
             "model's noise, which gives the error, and once with it, from a seed of the point's own,",
             "which gives the spread (one standard deviation of single readings). A miss is a point",
             "whose error exceeds 3 % or that gives no settled reading.", ""]
    for corner, table in tables.items():
        errors = {current: np.mean([reading.error_pct for reading in quiet])
                  for current, (quiet, noisy) in table.items() if quiet and noisy}
        empty = [current for current, (quiet, noisy) in table.items() if not quiet or not noisy]
        misses = [current for current, value in errors.items() if abs(value) > LIMIT_PCT] + empty
        worst = max(abs(value) for value in errors.values())
        lines += [f"## {corner}", "",
                  f"Worst error {worst:.3f} %; misses: "
                  f"{', '.join(f'{current:.4g} A' for current in misses) if misses else 'none'}.", "",
                  "| Current (A) | Range | Readings | Error (%) | Spread (%) |", "|---|---|---|---|---|"]
        for current in sorted(table, key=lambda value: (value < 0, abs(value))):
            quiet, noisy = table[current]
            if not quiet or not noisy:
                lines.append(f"| {current:.4g} | none | 0 | no settled reading | |")
                continue
            spread = np.std([reading.error_pct for reading in noisy], ddof=1) if len(noisy) > 1 else float("nan")
            ranges = sorted({reading.range for reading in quiet + noisy})
            lines.append(f"| {current:.4g} | {', '.join(str(r) for r in ranges)} | {len(noisy)} | "
                         f"{errors[current]:.3f} | {spread:.3f} |")
        lines.append("")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError, subprocess.SubprocessError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
