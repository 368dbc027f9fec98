# ============================================================================
# review.mk  Design-review runs R1, R2, R4 and R6
# ============================================================================
# make -f benches/review.mk review, or -j 2 for two simulations at once.

PYTHON      ?= python3
SIGNOFF     ?= signoff
REVIEW_CFG  := benches/review.toml
REVIEW_OUT  := build/review

ifndef RTL_BUILD
include rtl/Makefile.inc
endif

REVIEW_RUNS := review_r1.tt review_r1.ff_hot review_r2.tt review_r2.ff_hot \
               review_r4.tt review_r6.tt

# figure that each bench must print for its run to count
review_r1_FIGURE := difference_mv
review_r2_FIGURE := error_pct
review_r4_FIGURE := aborted_range1
review_r6_FIGURE := wake_range

.PHONY: review review-post-r4 review-post-r6 $(REVIEW_RUNS)

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

review: $(REVIEW_RUNS)
	@echo "---- review figures ----"
	@for run in $(REVIEW_RUNS); do \
	  grep -E '^review_r[0-9]+ [a-z_]+:' $(REVIEW_OUT)/$$run.log || exit 1; \
	done

review_r4.tt review_r6.tt: $(RTL_BUILD)/cruvet_ctrl.vvp

# A run fails when signoff fails or the bench's figure is missing from its
# summary line, so a deck that stopped early is never read as a result.
$(REVIEW_RUNS):
	@mkdir -p $(REVIEW_OUT)
	@bench=$(basename $@); corner=$(subst .,,$(suffix $@)); \
	$(SIGNOFF) sim $(REVIEW_CFG) $$bench --corner $$corner --samples 0 -j 1 \
	  --out $(REVIEW_OUT)/$$bench.$$corner > $(REVIEW_OUT)/$@.log 2>&1; status=$$?; \
	cat $(REVIEW_OUT)/$@.log; \
	test $$status -eq 0 && \
	grep -Eq "^$$bench $$corner:.*[ ,]$($(basename $@)_FIGURE)=" $(REVIEW_OUT)/$@.log

# ----------------------------------------------------------------------------
# Post scripts of the whole-macro runs
# ----------------------------------------------------------------------------
# Frames are read from the reset and tracking edges. The range outputs only
# name completed frames, so an aborted frame's range comes from its sample
# edge (k = N) or, without one, from how long it stayed open.

define REVIEW_POST
import os
import sys

import numpy as np

from cruvet import measure

PERIOD = measure.CLOCK_PERIOD


class Census:
    def __init__(self, release, closure, range_, zero, completed):
        self.release = release
        self.closure = closure
        self.range = range_
        self.zero = zero
        self.completed = completed


def corner_voltage():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise measure.RecordError("SIGNOFF_VDD is not set to a number") from None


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


def r6():
    high = corner_voltage()
    record = load("review_r6", ("pd", "vcm", "en_level"))
    time = record["time"]
    half = high / 2
    falls = measure.crossings(time, record["en_level"], half, rising=False)
    sleeps = measure.crossings(time, record["pd"], half, rising=True)
    wakes = measure.crossings(time, record["pd"], half, rising=False)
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


try:
    {"r4": r4, "r6": r6}[sys.argv[1]]()
except measure.RecordError as error:
    print(f"review_{sys.argv[1]}: {error}", file=sys.stderr)
    sys.exit(1)
endef
export REVIEW_POST

review-post-r4:
	@$(PYTHON) -c "$$REVIEW_POST" r4

review-post-r6:
	@$(PYTHON) -c "$$REVIEW_POST" r6
