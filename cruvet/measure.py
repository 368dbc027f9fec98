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
        frames.append(Frame(start=start, end=end, release=earlier[-1],
                            held=sample(time, record["vheld"], end - 0.2 * CLOCK_PERIOD),
                            zero=sample(time, record["zero"], probe) > half,
                            range=int(code)))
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


def readings(frames):
    """Signal frames followed at once by their zero frame on the same range."""
    pairs = []
    for first, second in zip(frames, frames[1:]):
        if not first.zero and second.zero and first.range == second.range:
            pairs.append(Reading(first, second))
    return pairs


def reading_current(reading, feedback):
    """I = C_f (V_zero - V_signal) / ((N - 2) T), positive into we."""
    capacitance = feedback[0] if reading.range == 0 else feedback[1]
    cycles = reading.signal.cycles - ZERO_CYCLES
    return capacitance * (reading.zero.held - reading.signal.held) / (cycles * CLOCK_PERIOD)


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

def step_figures(frames, spans, expected, feedback):
    """Range misses and worst reading error of the step.

    Each span of constant current has its expected range. A completed reading
    on a longer range is a miss. After the first reading on the expected
    range, a reading on any other range is a miss. A span with no reading on
    its expected range counts one miss and has no error figure.
    """
    if len(spans) != len(expected):
        raise RecordError(f"{len(spans)} spans of constant current, {len(expected)} expected")
    pairs = readings(frames)
    misses = 0
    errors = []
    for (start, end, current), want in zip(spans, expected):
        inside = [pair for pair in pairs if pair.start >= start and pair.end <= end]
        settled = False
        for pair in inside:
            if pair.range > want or (settled and pair.range != want):
                misses += 1
            if pair.range == want:
                settled = True
                measured = reading_current(pair, feedback)
                errors.append(abs(measured - current) / abs(current) * 100)
        if not settled:
            misses += 1
    worst = max(errors) if errors else None
    return misses, worst, len(errors)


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
