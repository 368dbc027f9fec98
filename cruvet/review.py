# ============================================================================
# review.py  Post scripts of the design-review runs
# ============================================================================

import os
import sys

import numpy as np

from . import measure
from .post import corner_voltage

PERIOD = measure.CLOCK_PERIOD


class Census:
    def __init__(self, release, closure, range_, zero, completed):
        self.release = release
        self.closure = closure
        self.range = range_
        self.zero = zero
        self.completed = completed


def load(name, extra=()):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    needed = ("vheld", "hold", "zero", "r0", "r1", "r2", "rst", "trk", "wide") + tuple(extra)
    return measure.load_record(os.path.join(folder, name + ".dat"), needed)


def open_range(length):
    """Shortest range of 2 or more whose frame is longer than length cycles."""
    for range_ in range(2, len(measure.CYCLES)):
        if measure.CYCLES[range_] > length:
            return range_
    raise measure.RecordError(f"a frame stayed open {length:.1f} cycles")


def census(record, high, breaks=()):
    """Every frame closed in the record, completed or aborted."""
    time = record["time"]
    half = high / 2
    releases = measure.crossings(time, record["rst"], half, rising=False)
    closures = measure.crossings(time, record["rst"], half, rising=True)
    samples = measure.crossings(time, record["trk"], half, rising=False)
    holds = measure.crossings(time, record["hold"], half, rising=True)
    frames = []
    previous = None
    for release in releases:
        later = closures[closures > release]
        if not len(later):
            break
        closure = later[0]
        if previous is not None and any(previous.closure < mark < release for mark in breaks):
            previous = None
        completed = bool(np.any(np.abs(holds - closure) < 0.2 * PERIOD))
        sampled = samples[(samples > release) & (samples < closure - 0.5 * PERIOD)]
        length = (closure - release) / PERIOD
        if previous is not None and previous.completed and not previous.zero:
            zero, range_ = True, previous.range
        elif measure.sample(time, record["wide"], release + 0.5 * PERIOD) > half:
            zero, range_ = False, 0
        elif len(sampled):
            cycles = round((sampled[0] - release) / PERIOD)
            if cycles not in measure.CYCLES[1:]:
                raise measure.RecordError(f"sample {cycles} cycles after the release at {release * 1e6:.2f} us")
            zero, range_ = False, measure.CYCLES.index(cycles, 1)
        elif length < 4.5:
            # An abort before k = 5 cannot tell range 1 from longer ranges.
            # It counts as range 1, so that an early abort cannot hide.
            zero, range_ = False, 1
        else:
            zero, range_ = False, open_range(length)
        if completed:
            flag = measure.sample(time, record["zero"], closure + 0.5 * PERIOD) > half
            if flag != zero:
                raise measure.RecordError(f"zero output disagrees with the frame closed at {closure * 1e6:.2f} us")
        frame = Census(release, closure, range_, zero, completed)
        frames.append(frame)
        previous = frame
    if not frames:
        raise measure.RecordError("no frame closed in the record")
    return frames


def r4():
    high = corner_voltage()
    record = load("review_r4", ("vth_lo",))
    frames = census(record, high)
    held = measure.held_frames(record, high)
    done = [pair for pair in measure.readings(held) if pair.range == 1]
    aborted = [frame for frame in frames if frame.range == 1 and not frame.completed]
    longer = [frame for frame in frames if frame.range >= 2]
    print(f"readings_range1 = {len(done)}")
    print(f"aborted_range1 = {len(aborted)}")
    print(f"frames_range2_up = {len(longer)}")
    if done:
        lows = [measure.sample(record["time"], record["vth_lo"], pair.signal.start)
                for pair in done]
        margin = min(pair.signal.held - low for pair, low in zip(done, lows))
        print(f"sample_margin_mv = {margin * 1000:.3f}")


def entered_sleeps(record, falls, half):
    """Rises and falls of the power-down after the first fall of en. The
    power-down that rst_n holds from the start is no sleep."""
    time = record["time"]
    first = falls[0] if len(falls) else time[-1]
    sleeps = measure.crossings(time, record["pd"], half, rising=True)
    wakes = measure.crossings(time, record["pd"], half, rising=False)
    return sleeps[sleeps > first], wakes[wakes > first]


def r6():
    high = corner_voltage()
    record = load("review_r6", ("pd", "vcm", "en_level"))
    time = record["time"]
    half = high / 2
    falls = measure.crossings(time, record["en_level"], half, rising=False)
    sleeps, wakes = entered_sleeps(record, falls, half)
    if len(falls) != 1 or len(sleeps) != 1 or len(wakes) != 1 or not falls[0] < sleeps[0] < wakes[0]:
        raise measure.RecordError("en and the power-down do not show one sleep")
    asleep, released = falls[0], wakes[0]

    frames = census(record, high, breaks=(asleep,))
    cut = [frame for frame in frames if frame.release < asleep < frame.closure]
    if len(cut) != 1:
        raise measure.RecordError("en did not fall inside a frame")
    cut = cut[0]
    before = [frame for frame in frames if frame.closure < cut.release]
    if cut.zero or cut.range < 2 or not before or before[-1].range != 1 or not before[-1].completed:
        raise measure.RecordError("en did not fall during an upward try from range 1")
    print(f"sleep_range = {cut.range}")
    print(f"sleep_cycle = {(asleep - cut.release) / PERIOD:.2f}")
    print(f"asleep_us = {(released - sleeps[0]) * 1e6:.3f}")

    held = measure.held_frames(record, high)
    reference = [frame for frame in held if frame.start < asleep and not frame.zero and frame.range == 1]
    if not reference:
        raise measure.RecordError("no range 1 signal frame before the sleep")
    baseline = measure.sample(time, record["vcm"], reference[-1].start)
    on_range = [frame for frame in held if frame.range == 1]
    delay = measure.wake_time(on_range, released, reference[-1].held, baseline)
    if delay is None:
        raise measure.RecordError("no range 1 value within 1 % after the wake-up")
    after = [pair for pair in measure.readings(held) if pair.start > released]
    if not after:
        raise measure.RecordError("no reading completed after the wake-up")
    aborted = [frame for frame in frames if frame.release > released and not frame.completed
               and frame.closure < after[0].end]
    print(f"wake_us = {delay * 1e6:.4f}")
    print(f"wake_range = {after[0].range}")
    print(f"wake_aborts = {len(aborted)}")


def valid_windows(record, high):
    """Spans in which valid is high, trimmed clear of its edges."""
    time = record["time"]
    rises = measure.crossings(time, record["valid"], high / 2, rising=True)
    falls = measure.crossings(time, record["valid"], high / 2, rising=False)
    spans = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            spans.append((rise + 0.1 * PERIOD, later[0] - 0.1 * PERIOD))
    return spans


def excursion(record, start, stop):
    """Largest move of vheld from its value at start, in V."""
    time = record["time"]
    window = (time > start) & (time < stop)
    level = measure.sample(time, record["vheld"], start)
    if not np.any(window):
        raise measure.RecordError(f"no points of vheld between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    return float(np.max(np.abs(record["vheld"][window] - level)))


def c2():
    high = corner_voltage()
    record = load("sleep", ("valid", "pd", "vcm", "we", "en_level", "iel"))
    time = record["time"]
    half = high / 2
    falls = measure.crossings(time, record["en_level"], half, rising=False)
    sleeps, wakes = entered_sleeps(record, falls, half)
    if not len(falls) == len(sleeps) == len(wakes) >= 2:
        raise measure.RecordError("en and the power-down do not show a sleep for each fall of en")
    bounds = list(falls[1:]) + [time[-1]]
    for fall, asleep, released, bound in zip(falls, sleeps, wakes, bounds):
        if not fall < asleep < released < bound:
            raise measure.RecordError(f"the sleep from {fall * 1e6:.1f} us is out of order")

    frames = census(record, high, breaks=tuple(falls))
    held = measure.held_frames(record, high)
    windows = valid_windows(record, high)
    signs = []
    for fall, asleep, released, bound in zip(falls, sleeps, wakes, bounds):
        current = measure.sample(time, record["iel"], fall)
        sign = "pos" if current > 0 else "neg"
        if sign in signs:
            raise measure.RecordError("both sleeps have the same current sign")
        signs.append(sign)

        # reference frame, on the current of this sleep
        before = [frame for frame in held if frame.start < fall and not frame.zero and frame.range == 1]
        if not before:
            raise measure.RecordError(f"no range 1 signal frame before the {sign} sleep")
        reference = before[-1]
        if measure.sample(time, record["iel"], reference.release) * current <= 0:
            raise measure.RecordError(f"the last range 1 signal frame before the {sign} sleep has the other sign")
        baseline = measure.sample(time, record["vcm"], reference.start)
        print(f"asleep_{sign}_us = {(released - asleep) * 1e6:.3f}")

        # vheld while valid is kept through the powered wait
        kept = [span for span in windows if span[0] < fall < span[1] + 0.1 * PERIOD]
        print(f"valid_kept_{sign} = {len(kept)}")
        if kept:
            print(f"vheld_kept_{sign}_mv = {excursion(record, *kept[0]) * 1000:.4f}")

        # state at the release
        just_before = released - 0.1 * PERIOD
        we = measure.sample(time, record["we"], just_before)
        vcm = measure.sample(time, record["vcm"], just_before)
        print(f"we_vcm_{sign}_mv = {(we - vcm) * 1000:.2f}")
        print(f"vcm_shift_{sign}_mv = {(vcm - baseline) * 1000:.2f}")

        # first range 1 signal values after the release
        after = [frame for frame in held if frame.range == 1 and frame.start < bound]
        first = [frame for frame in after if frame.start > released and not frame.zero]
        if first:
            error = (first[0].held - reference.held) / (reference.held - baseline)
            print(f"first_{sign}_pct = {error * 100:.2f}")
        delay = measure.wake_time(after, released, reference.held, baseline)
        aborted = [frame for frame in frames if released < frame.release and not frame.completed
                   and frame.closure < (released + delay if delay is not None else bound)]
        print(f"wake_aborts_{sign} = {len(aborted)}")
        if delay is None:
            print(f"No range 1 signal value came within 1 % of the held swing in the "
                  f"{(bound - released) * 1e6:.0f} us after the {sign} wake-up.")
        else:
            print(f"wake_{sign}_us = {delay * 1e6:.4f}")

    if not windows:
        raise measure.RecordError("valid never rose and fell in the record")
    worst = max(excursion(record, *span) for span in windows)
    print(f"vheld_valid_mv = {worst * 1000:.4f}")

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    runs = {"r4": r4, "r6": r6, "c2": c2}
    if len(argv) != 1 or argv[0] not in runs:
        print(f"usage: python3 -m cruvet.review {{{'|'.join(runs)}}}", file=sys.stderr)
        return 2
    try:
        runs[argv[0]]()
    except measure.RecordError as error:
        print(f"review_{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
