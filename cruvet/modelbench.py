# ============================================================================
# modelbench.py  Model parameters from block runs, and the model's agreement
# ============================================================================

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .measure import CLOCK_PERIOD, RecordError


# Characterisation frames: (feedback is 40 pF, current, cycles), each at both
# signs and inside the window. The 20-cycle frames give the slope away from
# the release, where the 5-cycle frames still carry the OTA's settling. Range
# 0 is run at three currents, because its range switch conducts less as out
# falls and C_eff depends on the current there.
CHANNEL_RUNS = ((False, 250e-9, 5), (False, 100e-9, 20),
                (True, 0.5e-6, 5), (True, 2e-6, 5), (True, 3.5e-6, 5))

# The agreement run
AGREE_CURRENT = 100e-9
AGREE_STOP_US = 230.0
RESET_RELEASE_US = 2.2

# Resolution on range 5
RESOLVE_CURRENT = 100e-12
RESOLVE_READINGS = 24

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def compose(title, body, header, netlist, root, includes=()):
    """A deck: title, the corner's header, the cells, then the body. The
    body's own includes of cells are left out, since the netlist has them."""
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {root}/{path}" for path in includes]
    for line in body.splitlines():
        if re.match(r"^\.include\s+\$ROOT/cells/", line, re.IGNORECASE):
            continue
        lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines) + "\n"


def split_title(text):
    first, _, rest = text.partition("\n")
    return first, rest


def figures_of(text):
    """name = number lines of a run's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise RecordError(f"{where}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RecordError(f"ngspice exited with {result.returncode} on {name}.sp (see {name}.log)")
    return log


# ----------------------------------------------------------------------------
# Comparator trip points
# ----------------------------------------------------------------------------

FLICKER_STROBES = 6


def trip_point(record, ramp, decision, strobe, level, rising):
    """Input level at which the decision changes, the mean of the ramp at the
    first strobe that decides high and the last that decides low. The ramp
    rises for a decision that goes high above the trip, and falls for one that
    goes high below it. A decision may flicker for a few strobes at the trip
    point, where the comparator's kickback of the last strobe still counts."""
    time = record["time"]
    starts = measure.crossings(time, record[strobe], level, rising=True)
    if len(starts) < 3:
        raise RecordError(f"only {len(starts)} strobes of {strobe}")
    inputs = measure.sample(time, record[ramp], starts)
    outputs = measure.sample(time, record[decision], np.minimum(starts + 0.45 * CLOCK_PERIOD, time[-1])) > level
    if outputs[0] or not outputs[-1]:
        raise RecordError(f"{decision} does not go from low to high along the ramp")
    first_high = int(np.argmax(outputs))
    last_low = int(len(outputs) - 1 - np.argmax(~outputs[::-1]))
    if last_low - first_high >= FLICKER_STROBES:
        raise RecordError(f"{decision} changes back and forth over {last_low - first_high + 1} strobes")
    if rising and inputs[-1] <= inputs[0] or not rising and inputs[-1] >= inputs[0]:
        raise RecordError(f"{ramp} does not move the way the decision needs")
    return 0.5 * (inputs[first_high] + inputs[last_low])


def window_error(vth_hi, vth_lo, vdd):
    """Worst distance of the trip points from 1.4/1.8 and 0.4/1.8 of avdd."""
    return max(abs(vth_hi - vdd * 1.4 / 1.8), abs(vth_lo - vdd * 0.4 / 1.8))


# ----------------------------------------------------------------------------
# Integrator channel
# ----------------------------------------------------------------------------

@dataclass
class Frame:
    release: float      # edge count of the reset release
    cycles: int
    wide: bool
    current: float

    @property
    def sample(self):
        return self.release + self.cycles

    @property
    def next_release(self):
        return self.release + self.cycles + 17


def channel_frames(first_release=20):
    """A signal frame then a zero frame for each characterisation run and
    sign."""
    frames = []
    release = first_release
    for wide, current, cycles in CHANNEL_RUNS:
        for flowing in (current, -current):
            for length in (cycles, 2):
                frame = Frame(release, length, wide, flowing)
                frames.append(frame)
                release = frame.next_release
    return frames


def edge_time(edge):
    """Rising clock edges at 0.5 us + k us, with the controller's 2 ns delay."""
    return (0.5 + edge) * CLOCK_PERIOD + 2e-9


def pwl(points, rise=2e-9):
    """PWL text from (time, level) steps, each taking rise."""
    text = [f"0 {points[0][1]}"]
    for time, level in points[1:]:
        text.append(f"{time:.9g} {text[-1].split()[1]}")
        text.append(f"{time + rise:.9g} {level}")
    return " ".join(text)


def channel_levels(frames, high="{dvdd}"):
    """PWL sources for rst, wide, trk and strb, and the electrode current."""
    rst, wide, trk, strb, current = [(0, high)], [(0, 0)], [(0, 0)], [(0, 0)], [(0, frames[0].current)]
    for index, frame in enumerate(frames):
        if index == 0 or frame.wide != frames[index - 1].wide:
            wide.append((edge_time(frame.release - 12), high if frame.wide else 0))
        trk.append((edge_time(frame.release - 5), high))
        rst.append((edge_time(frame.release), 0))
        for cycle in range(frame.cycles - 1):
            strb.append((edge_time(frame.release + cycle - 0.5), high))
            strb.append((edge_time(frame.release + cycle), 0))
        strb.append((edge_time(frame.sample), high))
        strb.append((edge_time(frame.sample + 0.5), 0))
        trk.append((edge_time(frame.sample), 0))
        rst.append((edge_time(frame.sample + 1), high))
        later = frames[index + 1] if index + 1 < len(frames) else None
        if later is not None and later.current != frame.current:
            current.append((edge_time(frame.sample + 3), later.current))
    return {"rst": pwl(rst), "wide": pwl(wide), "trk": pwl(trk), "strb": pwl(strb),
            "current": pwl(current, rise=100e-9)}


def channel_deck(frames):
    levels = channel_levels(frames)
    stop = edge_time(frames[-1].sample + 13) + 0.1e-6
    lines = [
        "* Controller levels of a fixed frame sequence",
        f"vrst  rst  0 pwl({levels['rst']})",
        f"vwide wide 0 pwl({levels['wide']})",
        f"vtrk  trk  0 pwl({levels['trk']})",
        f"vstrb strb 0 pwl({levels['strb']})",
        "vpd   pd   0 0",
        "* Electrode current",
        f"Iel counter el_source pwl({levels['current']})",
        f".tran 50n {stop:.6g} 0 20n",
    ]
    return "\n".join(lines)


@dataclass
class ChannelFit:
    vcm: float
    reset_mv: float
    reset_kohm: float
    start5_mv: float
    start5_kohm: float
    start40_mv: float
    start40_kohm: float
    ceff5_pf: float
    ceff40_pf: float
    range0: list          # (current, C_eff in pF, V_start in mV) by current


def frame_levels(record, frame, logic_high):
    """out before the release, out at the sample (the bottom plate's opening)
    and vcm there."""
    time = record["time"]
    near = edge_time(frame.sample)
    falls = measure.crossings(time, record["bot"], logic_high / 2, rising=False)
    falls = falls[np.abs(falls - near) < 0.2 * CLOCK_PERIOD]
    if len(falls) != 1:
        raise RecordError(f"{len(falls)} bottom-plate openings near {near * 1e6:.2f} us")
    at = falls[0] - 1e-9
    before = edge_time(frame.release) - 0.2 * CLOCK_PERIOD
    return (measure.sample(time, record["out"], before), measure.sample(time, record["out"], at),
            measure.sample(time, record["vcm"], at))


def line_fit(currents, values):
    """value = offset + slope * current, least squares."""
    slope, offset = np.polyfit(np.asarray(currents), np.asarray(values), 1)
    return offset, slope


def fit_channel(record, frames, logic_high):
    """Least squares over every sample of each capacitor:
    out - vcm = V_start + R_start I - I k T / C_eff, and in reset
    out - vcm = V_reset + R_reset I."""
    levels = [(frame, frame_levels(record, frame, logic_high)) for frame in frames]
    vcm = float(np.mean([level[2] for _, level in levels]))
    resets = [(frame.current, level[0]) for frame, level in levels]
    reset_offset, reset_slope = line_fit(*zip(*resets))

    # Range 0 is fitted at its smallest current, where it is linear; its
    # table of points carries the larger currents.
    least = min(abs(frame.current) for frame in frames if frame.wide)
    fit = {}
    for wide in (False, True):
        rows, values = [], []
        for frame, level in levels:
            if frame.wide == wide and (not wide or abs(frame.current) == least):
                rows.append((1.0, frame.current, -frame.current * frame.cycles * CLOCK_PERIOD))
                values.append(level[1] - vcm)
        if len({(row[1] > 0, row[2] != 0) for row in rows}) < 2 or len(rows) < 4:
            raise RecordError(f"the channel run lacks frames on {'40' if wide else '5'} pF")
        (offset, slope, inverse), *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
        if inverse <= 0:
            raise RecordError(f"out does not fall with positive current on {'40' if wide else '5'} pF")
        fit[wide] = (1 / inverse, offset, slope)

    return ChannelFit(vcm=vcm, reset_mv=(reset_offset - vcm) * 1e3, reset_kohm=reset_slope * 1e-3,
                      start5_mv=fit[False][1] * 1e3, start5_kohm=fit[False][2] * 1e-3,
                      start40_mv=fit[True][1] * 1e3, start40_kohm=fit[True][2] * 1e-3,
                      ceff5_pf=fit[False][0] * 1e12, ceff40_pf=fit[True][0] * 1e12,
                      range0=range0_points(levels, vcm))


def range0_points(levels, vcm):
    """C_eff and V_start of range 0 at each current, from its signal frame
    (k = 5) and zero frame (k = 2)."""
    samples = {}
    for frame, level in levels:
        if frame.wide:
            samples[(frame.current, frame.cycles)] = level[1]
    points = []
    for current in sorted({current for current, _ in samples}):
        try:
            zero, signal = samples[(current, 2)], samples[(current, 5)]
        except KeyError:
            raise RecordError(f"range 0 lacks a signal or zero frame at {current:g} A") from None
        if (zero - signal) * current <= 0:
            raise RecordError(f"out does not move against the current at {current:g} A on 40 pF")
        ceff = current * 3 * CLOCK_PERIOD / (zero - signal)
        points.append((current, ceff * 1e12, (zero + current * 2 * CLOCK_PERIOD / ceff - vcm) * 1e3))
    return points


# ----------------------------------------------------------------------------
# Sample-and-hold
# ----------------------------------------------------------------------------

HOLD_LEVELS = 5
DROOP_SPAN = 11e-6


def fit_hold(found, vcm):
    """Pedestal (mV) as a quadratic and droop (mV/ms) as a line in the level
    less vcm, from held values 2 us and 13 us after the sample."""
    names = [f"{kind}_{index}" for kind in ("level", "held", "late") for index in range(1, HOLD_LEVELS + 1)]
    values = dict(zip(names, need(found, names, "hold")))
    level = np.array([values[f"level_{i}"] for i in range(1, HOLD_LEVELS + 1)])
    held = np.array([values[f"held_{i}"] for i in range(1, HOLD_LEVELS + 1)])
    late = np.array([values[f"late_{i}"] for i in range(1, HOLD_LEVELS + 1)])
    pedestal = (held - level) * 1e3
    droop = (held - late) * 1e3 / (DROOP_SPAN * 1e3)
    offset = level - vcm
    curve, slope, at_vcm = np.polyfit(offset, pedestal, 2)
    droop_slope, droop_at_vcm = np.polyfit(offset, droop, 1)
    return {"pedestal_mv": at_vcm, "pedestal_slope": slope, "pedestal_curve": curve,
            "pedestal_max_mv": float(np.max(np.abs(pedestal))),
            "droop_mv_ms": droop_at_vcm, "droop_slope": droop_slope}


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise_parameters(found):
    """Per-release and per-sample sigma, such that a reading of two frames
    has the bench's estimate: 2 s_r^2 + 2 s_s^2 = reset^2 + reference^2 +
    integrating^2, with the integrating part shared among the four instants.
    The reference sample is frozen at each release, like the reset noise."""
    reset, reference, integrating = need(found, ("reset_part_uv", "ref_part_uv", "noise_part_uv"), "noise")
    release = np.sqrt(reset ** 2 / 2 + reference ** 2 / 2 + integrating ** 2 / 4)
    return {"noise_release_uv": release, "noise_sample_uv": integrating / 2}


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

PARAMETER_ORDER = ("cf5_pf", "cf40_pf", "vcm_v", "vth_hi_v", "vth_lo_v", "reset_mv", "reset_kohm", "start5_mv", "start5_kohm",
                   "start40_mv", "start40_kohm", "ceff5_pf", "ceff40_pf", "leak_pa", "pedestal_mv",
                   "pedestal_slope", "pedestal_curve", "droop_mv_ms", "droop_slope",
                   "noise_release_uv", "noise_sample_uv", "out_min_v", "out_max_v")


def write_parameters(path, parameters, comment, range0=()):
    """name value lines, then one line of range 0 a current:
    range0 I (uA) C_eff (pF) V_start (mV)."""
    lines = [f"# {comment}"]
    lines += [f"{name:<18} {parameters[name]:.8g}" for name in PARAMETER_ORDER]
    lines += [f"range0 {current * 1e6:.6g} {ceff:.8g} {start:.8g}" for current, ceff, start in range0]
    Path(path).write_text("\n".join(lines) + "\n")


@dataclass
class ModelFrame:
    start: float
    end: float
    range: int
    zero: bool
    valid: bool
    settled: bool
    over: bool
    held: float
    current: float


def read_model_frames(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if not lines or lines[0].split()[:2] != ["start_us", "end_us"]:
        raise RecordError(f"{path}: no header")
    frames = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != 9:
            raise RecordError(f"{path}: garbled line: {line}")
        try:
            frames.append(ModelFrame(start=float(words[0]) * 1e-6, end=float(words[1]) * 1e-6,
                                     range=int(words[2]), zero=words[3] == "1", valid=words[4] == "1",
                                     settled=words[5] == "1", over=words[6] == "1",
                                     held=float(words[7]), current=float(words[8])))
        except ValueError:
            raise RecordError(f"{path}: garbled line: {line}") from None
    return frames


def run_model(image, folder, name, parameters, events):
    events_path = folder / f"{name}.events"
    frames_path = folder / f"{name}.frames"
    events_path.write_text("\n".join(events) + "\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={parameters}",
                             f"+events={events_path.name}", f"+frames={frames_path.name}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "stopped at" not in result.stdout:
        raise RecordError(f"the model run {name} failed (see {name}.log)")
    return read_model_frames(frames_path)


def compare_frames(transistor, model):
    """Held differences of the frames of both records taken in order, and the
    count of places where the two sequences differ in range or kind, or in
    length. A frame may start a cycle apart in the two, where a comparator
    decision falls within the model's error of its trip point."""
    differences, unmatched = [], abs(len(transistor) - len(model))
    for frame, other in zip(transistor, model):
        if frame.zero != other.zero or frame.range != other.range:
            unmatched += 1
            continue
        differences.append((frame.zero, other.held - frame.held))
    return differences, unmatched


def start_shift(transistor, model):
    """Largest difference of start time between frames taken in order."""
    return max((abs(frame.start - other.start) for frame, other in zip(transistor, model)), default=0.0)


def reading_currents(frames, feedback):
    """I = C_f (V_zero - V_signal) / ((N - 2) T) of settled valid pairs."""
    currents = []
    for first, second in zip(frames, frames[1:]):
        if (not first.zero and second.zero and first.range == second.range and
                first.valid and second.valid and first.settled and second.settled):
            cycles = measure.CYCLES[first.range] - measure.ZERO_CYCLES
            capacitance = feedback[0] if first.range == 0 else feedback[1]
            currents.append((first.range, capacitance * (second.held - first.held) / (cycles * CLOCK_PERIOD)))
    return currents


def resolution(currents, on_range=5, least=8):
    """Three standard deviations of single readings on a range: the step that
    moves the mean reading by that much is told apart from one reading."""
    values = [current for range_, current in currents if range_ == on_range]
    if len(values) < least:
        raise RecordError(f"only {len(values)} settled readings on range {on_range}")
    return 3 * float(np.std(values, ddof=1))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    root = Path.cwd()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        raise RecordError(f"signoff's environment is incomplete: {error}") from None
    image = root / "build/model/cruvet_run.vvp"
    if not image.exists() or not (root / "build/rtl/cruvet_ctrl.vvp").exists():
        raise RecordError("build/model/cruvet_run.vvp or build/rtl/cruvet_ctrl.vvp is missing (make model-run rtl)")
    benches = root / "benches"

    def block(name, source, includes=()):
        title, body = split_title((benches / source).read_text())
        return run_deck(folder, name, compose(title, body, header, netlist, root, includes))

    # references and comparators, the ramps centred on the taps
    tap_hi, tap_lo = need(figures_of(block("taps", "model/taps.sp")), ("tap_hi", "tap_lo"), "taps")
    title, body = split_title((benches / "model/refs.sp").read_text())
    centres = f".param tap_hi = {tap_hi:.6f}\n.param tap_lo = {tap_lo:.6f}\n"
    run_deck(folder, "refs", compose(title, centres + body, header, netlist, root))
    refs = measure.load_record(folder / "refs.dat", ("hi_in", "lo_in", "hi", "lo", "strb_a", "vth_hi", "vth_lo", "vcm"))
    vth_hi = trip_point(refs, "hi_in", "hi", "strb_a", vdd / 2, rising=True)
    vth_lo = trip_point(refs, "lo_in", "lo", "strb_a", vdd / 2, rising=False)
    tap_hi = measure.sample(refs["time"], refs["vth_hi"], 60e-6)
    tap_lo = measure.sample(refs["time"], refs["vth_lo"], 60e-6)

    # leakage and feedback capacitance
    leak = figures_of(block("leak", "model/leak.sp"))
    leak_low, leak_mid, leak_high, cf5, cf40 = need(
        leak, ("leak_low_pa", "leak_mid_pa", "leak_high_pa", "cf5_pf", "cf40_pf"), "leak")

    # integrator channel on a fixed frame sequence
    frames = channel_frames()
    title, body = split_title((benches / "model/channel.sp").read_text())
    run_deck(folder, "channel", compose(title, body + "\n" + channel_deck(frames) + "\n.end\n",
                                        header, netlist, root, ("cells/cruvet.sp",)))
    record = measure.load_record(folder / "channel.dat", ("out", "vheld", "vcm", "bot"))
    channel = fit_channel(record, frames, vdd)

    # sample-and-hold, noise
    hold = fit_hold(figures_of(block("hold", "model/hold.sp")), channel.vcm)
    noise_found = figures_of(block("noise", "noise.sp"))
    noise = noise_parameters(noise_found)

    parameters = {
        "cf5_pf": cf5, "cf40_pf": cf40, "vcm_v": channel.vcm, "vth_hi_v": vth_hi, "vth_lo_v": vth_lo,
        "reset_mv": channel.reset_mv, "reset_kohm": channel.reset_kohm,
        "start5_mv": channel.start5_mv, "start5_kohm": channel.start5_kohm,
        "start40_mv": channel.start40_mv, "start40_kohm": channel.start40_kohm,
        "ceff5_pf": channel.ceff5_pf, "ceff40_pf": channel.ceff40_pf, "leak_pa": leak_mid,
        "pedestal_mv": hold["pedestal_mv"], "pedestal_slope": hold["pedestal_slope"],
        "pedestal_curve": hold["pedestal_curve"], "droop_mv_ms": hold["droop_mv_ms"],
        "droop_slope": hold["droop_slope"], "out_min_v": 0.15, "out_max_v": vdd - 0.15, **noise,
    }
    write_parameters(folder / "cruvet.params", parameters, f"model parameters at {corner}, written by the model bench",
                     channel.range0)
    quiet = dict(parameters, noise_release_uv=0.0, noise_sample_uv=0.0)
    write_parameters(folder / "quiet.params", quiet, f"model parameters at {corner} without noise", channel.range0)

    # transistor macro at 100 nA
    title, body = split_title((benches / "model/macro.sp").read_text())
    run_deck(folder, "macro", compose(title, body, header, netlist, root, ("cells/cruvet.sp",)))
    macro = measure.load_record(folder / "macro.dat", ("vheld", "hold", "valid", "zero", "r0", "r1", "r2", "rst", "settled"))
    # Frames that end within 20 us of the record's end are left out of both,
    # so a frame a few cycles late in one record is not counted as missing.
    cut = macro["time"][-1] - 20e-6
    transistor_frames = [frame for frame in measure.held_frames(macro, vdd) if frame.end < cut]

    # model at 100 nA, and on range 5 with noise
    agree_events = ["0 current %.6e" % AGREE_CURRENT, f"{RESET_RELEASE_US} rst_n 1", f"{AGREE_STOP_US} stop"]
    model_frames = run_model(image, folder, "agree", folder / "quiet.params", agree_events)
    model_frames = [frame for frame in model_frames if frame.end < cut]
    differences, unmatched = compare_frames(transistor_frames, model_frames)
    if not differences:
        raise RecordError("no frame of the model matches one of the transistors")
    signal = max((abs(diff) for zero, diff in differences if not zero), default=None)
    zero = max((abs(diff) for zero, diff in differences if zero), default=None)
    if signal is None or zero is None:
        raise RecordError("the agreement run lacks signal or zero frames")

    settle_us = 3200 + (RESOLVE_READINGS + 1) * 20516
    resolve_events = ["0 current %.6e" % RESOLVE_CURRENT, f"{RESET_RELEASE_US} rst_n 1", f"{settle_us} stop"]
    resolve_frames = run_model(image, folder, "resolve", folder / "cruvet.params", resolve_events)
    resolved = resolution(reading_currents(resolve_frames, (cf40 * 1e-12, cf5 * 1e-12)))

    # model's own absolute error at 100 nA on range 1
    pairs = [(first, second) for first, second in zip(model_frames, model_frames[1:])
             if not first.zero and second.zero and first.range == 1 == second.range]
    if not pairs:
        raise RecordError("no range 1 reading in the model's agreement run")
    ideal = AGREE_CURRENT * 3 * CLOCK_PERIOD / (cf5 * 1e-12)
    abs_error = max(abs(second.held - first.held - ideal) for first, second in pairs)

    printed = {
        "vcm_v": channel.vcm, "vth_hi_v": vth_hi, "vth_lo_v": vth_lo,
        "comp_hi_offset_mv": (vth_hi - tap_hi) * 1e3, "comp_lo_offset_mv": (vth_lo - tap_lo) * 1e3,
        "window_error_mv": window_error(vth_hi, vth_lo, vdd) * 1e3,
        "cf5_pf": cf5, "cf40_pf": cf40, "ceff5_pf": channel.ceff5_pf, "ceff40_pf": channel.ceff40_pf,
        "reset_mv": channel.reset_mv, "reset_kohm": channel.reset_kohm,
        "start5_mv": channel.start5_mv, "start5_kohm": channel.start5_kohm,
        "start40_mv": channel.start40_mv, "start40_kohm": channel.start40_kohm,
        "range0_gain_error_pct": max(abs(cf40 / ceff - 1) for _, ceff, _ in channel.range0) * 100,
        "leak_pa": leak_mid, "leak_max_pa": max(abs(leak_low), abs(leak_mid), abs(leak_high)),
        "pedestal_mv": hold["pedestal_mv"], "pedestal_slope": hold["pedestal_slope"],
        "pedestal_curve": hold["pedestal_curve"], "pedestal_max_mv": hold["pedestal_max_mv"],
        "droop_mv_ms": hold["droop_mv_ms"], "droop_slope": hold["droop_slope"],
        "noise_release_uv": noise["noise_release_uv"], "noise_sample_uv": noise["noise_sample_uv"],
        "frames": len(differences), "frame_mismatches": unmatched,
        "start_shift_us": start_shift(transistor_frames, model_frames) * 1e6,
        "held_diff_signal_mv": signal * 1e3, "held_diff_zero_mv": zero * 1e3,
        "held_diff_mv": max(signal, zero) * 1e3,
        "abs_error_mv": abs_error * 1e3, "resolution_pa": resolved * 1e12,
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    print("model: parameters from block runs at this corner; held_diff compares the model without noise "
          "to the transistor macro at 100 nA, frame by frame")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
