# ============================================================================
# measure.py  Figures from the benches' transient records
# ============================================================================

from dataclasses import dataclass

import numpy as np

CLOCK_PERIOD = 1e-6
CYCLES = (5, 5, 40, 320, 2560, 20480)
ZERO_CYCLES = 2


class RecordError(ValueError):
    """A record that is missing, garbled or lacks what a figure needs."""


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def load_record(path, needed=()):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if len(header) < 2 or not rows:
        raise RecordError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise RecordError(f"{path}: a row is not numeric or is cut short") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise RecordError(f"{path}: rows do not match the {len(header)} names of the header")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite values")
    record = {name.lower(): data[:, column] for column, name in enumerate(header)}
    record["time"] = data[:, 0]
    if np.any(np.diff(record["time"]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    missing = [name for name in needed if name not in record]
    if missing:
        raise RecordError(f"{path}: missing vectors {', '.join(missing)}")
    return record


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    return np.interp(at, time, value)


# ----------------------------------------------------------------------------
# Held frames and readings
# ----------------------------------------------------------------------------

@dataclass
class Frame:
    start: float        # hold rise
    end: float          # hold fall, or the record's end
    release: float      # last reset release before the sample
    held: float         # vheld just before hold falls
    zero: bool
    range: int
    valid: bool | None = None
    settled: bool | None = None

    @property
    def cycles(self):
        return ZERO_CYCLES if self.zero else CYCLES[self.range]


def held_frames(record, logic_high):
    """Every completed frame: one per rising edge of hold."""
    time = record["time"]
    half = logic_high / 2
    rises = crossings(time, record["hold"], half, rising=True)
    falls = crossings(time, record["hold"], half, rising=False)
    releases = crossings(time, record["rst"], half, rising=False)
    frames = []
    for start in rises:
        later = falls[falls > start]
        end = later[0] if len(later) else time[-1]
        earlier = releases[releases < start]
        if not len(earlier):
            raise RecordError(f"hold rises at {start * 1e6:.2f} us with no reset release before it")
        probe = start + 0.6 * (end - start)
        bits = [sample(time, record[name], probe) > half for name in ("r0", "r1", "r2")]
        code = bits[0] + 2 * bits[1] + 4 * bits[2]
        if code >= len(CYCLES):
            raise RecordError(f"range code {code} at {probe * 1e6:.2f} us")
        flags = {name: bool(sample(time, record[name], probe) > half) if name in record else None
                 for name in ("valid", "settled")}
        frames.append(Frame(start=start, end=end, release=earlier[-1],
                            held=sample(time, record["vheld"], end - 0.2 * CLOCK_PERIOD),
                            zero=sample(time, record["zero"], probe) > half,
                            range=int(code), **flags))
    return frames


@dataclass
class Reading:
    signal: Frame
    zero: Frame

    @property
    def range(self):
        return self.signal.range

    @property
    def start(self):
        return self.signal.release

    @property
    def end(self):
        return self.zero.start

    @property
    def finish(self):
        return self.zero.end

    def flagged(self, name):
        flags = [getattr(self.signal, name), getattr(self.zero, name)]
        if None in flags:
            raise RecordError(f"no {name} level in the record for the reading at {self.start * 1e6:.2f} us")
        return all(flags)

    @property
    def swing(self):
        return self.zero.held - self.signal.held


def readings(frames):
    """Signal frames followed at once by their zero frame on the same range."""
    pairs = []
    for first, second in zip(frames, frames[1:]):
        if not first.zero and second.zero and first.range == second.range:
            pairs.append(Reading(first, second))
    return pairs


def feedback_of(reading, feedback):
    return feedback[0] if reading.range == 0 else feedback[1]


def integration_time(reading):
    return (reading.signal.cycles - ZERO_CYCLES) * CLOCK_PERIOD


def reading_current(reading, feedback):
    """I = C_f (V_zero - V_signal) / ((N - 2) T), positive into we."""
    return feedback_of(reading, feedback) * reading.swing / integration_time(reading)


def reading_errors(reading, current, feedback):
    """Relative error in % and error of V_zero - V_signal in V against current."""
    relative = abs(reading_current(reading, feedback) - current) / abs(current) * 100
    absolute = abs(reading.swing - current * integration_time(reading) / feedback_of(reading, feedback))
    return relative, absolute


def span_of(reading, spans):
    """The span of constant current that holds both frames whole, or None."""
    for start, end, current in spans:
        if start <= reading.start and reading.finish <= end:
            return start, end, current
    return None


# ----------------------------------------------------------------------------
# Capacitance and current
# ----------------------------------------------------------------------------

def capacitance(record, current, ramp, start, stop):
    """C from the current of a capacitor whose plates are ramped apart at ramp V/s."""
    time = record["time"]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise RecordError(f"too few points of {current} between {start} and {stop}")
    value = np.trapezoid(record[current][window], time[window]) / (time[window][-1] - time[window][0])
    result = value / ramp
    if result <= 0:
        raise RecordError(f"{current} gives a capacitance of {result:.3g} F")
    return result


def average(record, name, start, stop):
    time = record["time"]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise RecordError(f"too few points of {name} between {start} and {stop}")
    return np.trapezoid(record[name][window], time[window]) / (time[window][-1] - time[window][0])


def segments(record, name, tolerance=0.005, least=20e-6):
    """Spans of constant stimulus: (start, end, value), ramps left out."""
    time, value = record["time"], record[name]
    spans = []
    begin = 0
    for index in range(1, len(time) + 1):
        end_of_span = (index == len(time) or
                       abs(value[index] - value[begin]) > tolerance * max(abs(value[begin]), 1e-15))
        if end_of_span:
            if time[index - 1] - time[begin] >= least:
                spans.append((time[begin], time[index - 1], float(np.median(value[begin:index]))))
            begin = index
    return spans


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

@dataclass
class StepFigures:
    readings: int
    misses: int
    error_pct: float
    error_abs: float
    counted: list


def counted_readings(frames, spans):
    """(reading, span) of every reading flagged valid and settled whose frames
    lie whole inside one span of constant current."""
    counted = [(pair, span_of(pair, spans)) for pair in readings(frames)
               if pair.flagged("valid") and pair.flagged("settled")]
    counted = [(pair, span) for pair, span in counted if span is not None]
    if not counted:
        raise RecordError("no reading flagged valid and settled inside a span of constant current")
    return counted


def vcm_residue(record, reading):
    """Move of vcm from just before the release to the sample, signal frame
    less zero frame. The electrode carries it to out multiplied by
    1 + C_e / C_f."""
    time, level = record["time"], record["vcm"]

    def residue(frame):
        before = sample(time, level, frame.release - 0.1 * CLOCK_PERIOD)
        return sample(time, level, frame.release + frame.cycles * CLOCK_PERIOD) - before

    return residue(reading.signal) - residue(reading.zero)


def step_figures(frames, spans, expected, feedback):
    """Range misses and worst errors of the readings that the chip would take.

    A reading counts when both of its frames are flagged valid and settled and
    both lie inside one span of constant current. Within a span, a counted
    reading on a longer range than expected is a miss, and after the first
    counted reading on the expected range so is one on any other range. A
    shorter range before that is the back-off running down to the next try.
    A span with no counted reading on its expected range counts one miss.
    """
    if len(spans) != len(expected):
        raise RecordError(f"{len(spans)} spans of constant current, {len(expected)} expected")
    counted = counted_readings(frames, spans)

    misses = 0
    for span, want in zip(spans, expected):
        arrived = False
        for pair in sorted((pair for pair, owner in counted if owner == span), key=lambda pair: pair.start):
            if pair.range > want or (arrived and pair.range != want):
                misses += 1
            arrived = arrived or pair.range == want
        if not arrived:
            misses += 1

    errors = [reading_errors(pair, span[2], feedback) for pair, span in counted]
    return StepFigures(readings=len(counted), misses=misses,
                       error_pct=max(relative for relative, _ in errors),
                       error_abs=max(absolute for _, absolute in errors),
                       counted=[pair for pair, _ in counted])


def first_readings(frames, releases, resets):
    """The first reading flagged valid after each reset release, before the
    next reset. resets holds the times at which the reset is asserted."""
    pairs = [pair for pair in readings(frames) if pair.flagged("valid")]
    found = []
    for released in releases:
        later = resets[resets > released]
        bound = later[0] if len(later) else np.inf
        after = [pair for pair in pairs if pair.start > released and pair.end < bound]
        if not after:
            raise RecordError(f"no valid reading after the reset release at {released * 1e6:.2f} us")
        found.append(after[0])
    return found


def sleep_intervals(record, gate, level, enable=None):
    """(start, end) of every interval in which gate is high. With enable, an
    interval counts only if that vector is high where it starts, so a
    power-down held by the reset is not a sleep."""
    time = record["time"]
    starts = crossings(time, record[gate], level, rising=True)
    ends = crossings(time, record[gate], level, rising=False)
    if enable is not None:
        starts = [start for start in starts if sample(time, record[enable], start) > level]
    if not len(starts):
        raise RecordError(f"{gate} never rises in the record")
    intervals = []
    for start in starts:
        later = ends[ends > start]
        if not len(later):
            raise RecordError(f"{gate} rises at {start * 1e6:.1f} us and never falls")
        intervals.append((start, later[0]))
    return intervals


def sleep_drift(record, names, gate, level, window=1e-3, enable=None):
    """Worst peak-to-peak of the named vectors over the last window of each
    interval in which gate is high. Every such interval must last window."""
    time = record["time"]
    worst = 0.0
    for start, end in sleep_intervals(record, gate, level, enable):
        if end - start < window:
            raise RecordError(f"the interval at {start * 1e6:.1f} us lasts {(end - start) * 1e6:.1f} us, "
                              f"less than {window * 1e6:.0f} us")
        inside = (time >= end - window) & (time <= end)
        for name in names:
            values = record[name][inside]
            worst = max(worst, float(values.max() - values.min()))
    return worst


def beyond_rails(record, name, low, high):
    """How far a vector goes below low or above high, 0 if never."""
    values = record[name]
    return max(0.0, low - float(values.min()), float(values.max()) - high)


def wake_time(frames, released, reference, baseline, tolerance=0.01):
    """Time from the power-down release to the first held signal value within
    tolerance of the swing (reference - baseline) held before the sleep."""
    swing = reference - baseline
    if swing == 0:
        raise RecordError("the reference swing is zero")
    for frame in frames:
        if frame.start <= released or frame.zero:
            continue
        if abs(frame.held - reference) <= tolerance * abs(swing):
            return frame.start - released
    return None


# ----------------------------------------------------------------------------
# Supply step, power-on and sleep levels
# ----------------------------------------------------------------------------

def supply_steps(time, supply, least=1e-3):
    """Times at which a stepped supply crosses halfway between its two levels."""
    base = supply[0]
    delta = float(np.max(np.abs(supply - base)))
    if delta < least:
        raise RecordError(f"the supply moves by {delta * 1e3:.3f} mV, no step")
    level = base + np.sign(supply[np.argmax(np.abs(supply - base))] - base) * delta / 2
    steps = np.concatenate([crossings(time, supply, level, rising=True),
                            crossings(time, supply, level, rising=False)])
    return np.sort(steps)


def supply_step_moves(steady, stepped, steps, ranges):
    """Move of V_zero - V_signal of the stepped copy against the steady one.

    Returns the worst move over every reading flagged valid, and the move of
    the reading whose signal frame holds each step, by range. Every range in
    ranges must hold a step.
    """
    if len(steady) != len(stepped):
        raise RecordError(f"{len(steady)} readings of the steady copy, {len(stepped)} of the stepped one")
    pairs = []
    for first, second in zip(steady, stepped):
        if abs(first.start - second.start) > 0.1 * CLOCK_PERIOD or first.range != second.range:
            raise RecordError(f"the copies' readings differ at {first.start * 1e6:.2f} us")
        if first.flagged("valid"):
            pairs.append((first, second))
    if not pairs:
        raise RecordError("no reading flagged valid")
    worst = max(abs(second.swing - first.swing) for first, second in pairs)

    by_range = {}
    for step in steps:
        holders = [(first, second) for first, second in pairs
                   if first.signal.release < step < first.signal.release + first.signal.cycles * CLOCK_PERIOD]
        if not holders:
            raise RecordError(f"the step at {step * 1e6:.2f} us lies in no signal frame of a valid reading")
        first, second = holders[0]
        by_range[first.range] = max(by_range.get(first.range, 0.0), abs(second.swing - first.swing))
    missing = [str(range_) for range_ in ranges if range_ not in by_range]
    if missing:
        raise RecordError(f"no step in a signal frame on range {', '.join(missing)}")
    return worst, by_range


def first_good_reading(frames, released, current, feedback, tolerance=1.0):
    """The first reading flagged valid after a reset release, and the first
    one within tolerance (in %) of current, or None for the second."""
    after = [pair for pair in readings(frames) if pair.start > released and pair.flagged("valid")]
    if not after:
        raise RecordError(f"no valid reading after the reset release at {released * 1e6:.2f} us")
    good = [pair for pair in after if reading_errors(pair, current, feedback)[0] <= tolerance]
    return after[0], (good[0] if good else None)


def sleep_levels(record, names, gate, level, awake=(50e-6, 5e-6), asleep=(100e-6, 5e-6), enable=None):
    """Per interval in which gate is high: (start, end, moves), where moves
    holds each vector's mean over the end of the interval less its mean over
    the stretch just before it began. awake and asleep give each stretch as
    (from, to) before the rise and before the fall."""
    intervals = []
    for start, end in sleep_intervals(record, gate, level, enable):
        moves = {name: average(record, name, end - asleep[0], end - asleep[1])
                 - average(record, name, start - awake[0], start - awake[1]) for name in names}
        intervals.append((start, end, moves))
    return intervals
