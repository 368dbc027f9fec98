# ============================================================================
# post.py  Bench post scripts that print signoff figures
# ============================================================================

import os
import sys

from . import measure

# Feedback-copy ramps in the step, wake and supply decks (V/s)
RAMP = 0.6 / 1200e-6
RAMP_WINDOW = (100e-6, 1100e-6)

# Expected range of each span of constant current on the step
STEP_RANGES = (1, 2, 1)

# Ranges whose signal frames take a step of avdd in the supply_step bench
SUPPLY_STEP_RANGES = (0, 1, 2)

# Feedback-copy window of the power-on bench (s)
POWER_ON_WINDOW = (10e-6, 70e-6)

# Electrode current below which a sleep counts as at 0 A, and the end of
# each sleep over which its supply current is averaged
IDLE_CURRENT = 1e-9
SUPPLY_SPAN = 0.5e-3


def corner_voltage():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise measure.RecordError("SIGNOFF_VDD is not set to a number") from None


def feedback(record, window=RAMP_WINDOW):
    return (measure.capacitance(record, "ic40", RAMP, *window),
            measure.capacitance(record, "ic5", RAMP, *window))


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def step(folder, name="step.dat"):
    record = measure.load_record(os.path.join(folder, name),
                                 ("vheld", "hold", "valid", "zero", "r0", "r1", "r2", "rst", "settled",
                                  "vcm", "iel", "ic5", "ic40"))
    frames = measure.held_frames(record, corner_voltage())
    spans = measure.segments(record, "iel")
    c40, c5 = feedback(record)
    figures = measure.step_figures(frames, spans, STEP_RANGES, (c40, c5))
    residue = max(abs(measure.vcm_residue(record, pair)) for pair in figures.counted)
    print(f"c5_pf = {c5 * 1e12:.4f}")
    print(f"c40_pf = {c40 * 1e12:.4f}")
    print(f"readings = {figures.readings}")
    print(f"range_misses = {figures.misses}")
    print(f"error_pct = {figures.error_pct:.4f}")
    print(f"error_abs_mv = {figures.error_abs * 1e3:.4f}")
    print(f"vcm_uv = {residue * 1e6:.4f}")


def step_negative(folder):
    step(folder, "step_neg.dat")


def supply(folder):
    record = measure.load_record(os.path.join(folder, "supply.dat"), ("idd", "hold", "rst", "r0", "r1", "r2", "zero", "vheld"))
    frames = measure.held_frames(record, corner_voltage())
    on_range = [frame for frame in frames if frame.range == 1]
    if len(on_range) < 4:
        raise measure.RecordError(f"only {len(on_range)} frames completed on range 1")
    start, stop = on_range[0].start, on_range[-1].start
    print(f"frames = {len(on_range)}")
    print(f"idd_ua = {measure.average(record, 'idd', start, stop) * 1e6:.4f}")


def power_down(folder, settle=1e-3, span=0.5e-3):
    """Supply current at 0 A over the end of the reset, and from settle to
    settle + span after pd rises."""
    record = measure.load_record(os.path.join(folder, "pd.dat"), ("idd", "pd", "rst_n_level"))
    time = record["time"]
    half = corner_voltage() / 2
    releases = measure.crossings(time, record["rst_n_level"], half, rising=True)
    if not len(releases):
        raise measure.RecordError("rst_n is never released")
    released = releases[0]
    if released < span:
        raise measure.RecordError(f"rst_n is low for less than {span * 1e6:.0f} us")
    rises = measure.crossings(time, record["pd"], half, rising=True)
    rises = rises[rises > released]
    if not len(rises):
        raise measure.RecordError("the power-down never rises after the reset")
    start = rises[0] + settle
    if time[-1] < start + span:
        raise measure.RecordError(f"less than {(settle + span) * 1e6:.0f} us of power-down in the record")
    print(f"ipd_rstn_na = {measure.average(record, 'idd', released - span, released) * 1e9:.4f}")
    print(f"ipd_na = {measure.average(record, 'idd', start, start + span) * 1e9:.4f}")


def wake_delays(record, level, frames):
    """Power-down release to the first held value within 1 %, by current sign."""
    time = record["time"]
    sleeps = measure.sleep_intervals(record, "pd", level / 2, enable="rst_n_level")
    signed = [(asleep, released) for asleep, released in sleeps
              if abs(measure.sample(time, record["iel"], asleep)) > IDLE_CURRENT]
    if len(signed) != 2:
        raise measure.RecordError(f"{len(signed)} sleeps with current in the record, 2 expected")
    delays = {}
    for asleep, released in signed:
        before = [frame for frame in frames if frame.start < asleep and not frame.zero and frame.range == 1]
        if not before:
            raise measure.RecordError(f"no range 1 signal frame before the sleep at {asleep * 1e6:.1f} us")
        sign = "pos" if measure.sample(time, record["iel"], asleep) > 0 else "neg"
        if sign in delays:
            raise measure.RecordError("both sleeps have the same current sign")
        baseline = measure.sample(time, record["vcm"], before[-1].start)
        delay = measure.wake_time(frames, released, before[-1].held, baseline)
        if delay is None:
            raise measure.RecordError(f"no held value within 1% after the {sign} wake-up")
        delays[sign] = delay
    return delays


def print_delays(delays):
    for sign in ("pos", "neg"):
        print(f"wake_{sign}_us = {delays[sign] * 1e6:.4f}")
    print(f"wake_us = {max(delays.values()) * 1e6:.4f}")


def first_errors(record, level, frames):
    """Error of the first valid reading after each rst_n release, worst by current sign."""
    time = record["time"]
    releases = measure.crossings(time, record["rst_n_level"], level / 2, rising=True)
    resets = measure.crossings(time, record["rst_n_level"], level / 2, rising=False)
    if not len(releases):
        raise measure.RecordError("rst_n is never released in the record")
    spans = measure.segments(record, "iel")
    capacitors = feedback(record)
    errors = {}
    for released, pair in zip(releases, measure.first_readings(frames, releases, resets)):
        span = measure.span_of(pair, spans)
        if span is None:
            raise measure.RecordError(f"the first reading after the release at {released * 1e6:.2f} us "
                                      "straddles a change of the current")
        current = span[2]
        relative, _ = measure.reading_errors(pair, current, capacitors)
        sign = "pos" if current > 0 else "neg"
        errors[sign] = max(errors.get(sign, 0.0), relative)
    for sign in ("pos", "neg"):
        if sign not in errors:
            raise measure.RecordError(f"no rst_n release at {sign} current")
    return errors


def wake(folder):
    # The first readings need the corner's C_f, so wake.dat must carry the
    # feedback-copy ramps ic5 and ic40 as step.dat does.
    record = measure.load_record(os.path.join(folder, "wake.dat"),
                                 ("vheld", "hold", "valid", "zero", "r0", "r1", "r2", "rst", "pd", "vcm",
                                  "iel", "rst_n_level", "ic5", "ic40"))
    level = corner_voltage()
    frames = measure.held_frames(record, level)
    delays = wake_delays(record, level, frames)
    errors = first_errors(record, level, frames)
    print_delays(delays)
    for sign in ("pos", "neg"):
        print(f"first_{sign}_error_pct = {errors[sign]:.4f}")
    print(f"first_error_pct = {max(errors.values()):.4f}")


def current_sign(current):
    if abs(current) <= IDLE_CURRENT:
        return "zero"
    return "pos" if current > 0 else "neg"


def long_sleep(folder):
    record = measure.load_record(os.path.join(folder, "sleep.dat"),
                                 ("vheld", "hold", "zero", "r0", "r1", "r2", "rst", "pd", "vcm", "we",
                                  "out", "iel", "idd", "rst_n_level"))
    level = corner_voltage()
    delays = wake_delays(record, level, measure.held_frames(record, level))
    drift = measure.sleep_drift(record, ("we", "out", "vcm"), "pd", level / 2, enable="rst_n_level")
    beyond = measure.beyond_rails(record, "we", 0.0, level)

    # bias against the powered wait, and the supply less what the electrode draws
    bias, supply = {}, {}
    for start, end, moves in measure.sleep_levels(record, ("we", "vcm"), "pd", level / 2, enable="rst_n_level"):
        current = measure.average(record, "iel", end - SUPPLY_SPAN, end)
        sign = current_sign(current)
        if sign in bias:
            raise measure.RecordError(f"two sleeps at {sign} current")
        bias[sign] = max(abs(move) for move in moves.values())
        drawn = measure.average(record, "idd", end - SUPPLY_SPAN, end)
        supply[sign] = drawn - max(0.0, -current)
    missing = [sign for sign in ("pos", "neg", "zero") if sign not in bias]
    if missing:
        raise measure.RecordError(f"no sleep at {', '.join(missing)} current")

    print_delays(delays)
    print(f"drift_mv = {drift * 1e3:.4f}")
    print(f"we_beyond_mv = {beyond * 1e3:.4f}")
    for sign in ("pos", "neg", "zero"):
        print(f"bias_{sign}_mv = {bias[sign] * 1e3:.4f}")
    print(f"bias_mv = {max(bias.values()) * 1e3:.4f}")
    for sign in ("pos", "neg", "zero"):
        print(f"ipd_{sign}_na = {supply[sign] * 1e9:.4f}")


def supply_step(folder):
    record = measure.load_record(os.path.join(folder, "supply_step.dat"),
                                 ("vheld", "vheld_s", "hold", "valid", "zero", "r0", "r1", "r2", "rst",
                                  "supply"))
    level = corner_voltage()
    steady = measure.readings(measure.held_frames(record, level))
    stepped = measure.readings(measure.held_frames(dict(record, vheld=record["vheld_s"]), level))
    steps = measure.supply_steps(record["time"], record["supply"])
    worst, by_range = measure.supply_step_moves(steady, stepped, steps, SUPPLY_STEP_RANGES)
    print(f"readings = {sum(pair.flagged('valid') for pair in steady)}")
    for range_ in SUPPLY_STEP_RANGES:
        print(f"move_r{range_}_mv = {by_range[range_] * 1e3:.4f}")
    print(f"move_mv = {worst * 1e3:.4f}")


def power_on(folder):
    record = measure.load_record(os.path.join(folder, "power_on.dat"),
                                 ("vheld", "hold", "valid", "zero", "r0", "r1", "r2", "rst", "iel",
                                  "rst_n_level", "ic5", "ic40"))
    level = corner_voltage()
    time = record["time"]
    releases = measure.crossings(time, record["rst_n_level"], level / 2, rising=True)
    if len(releases) != 1:
        raise measure.RecordError(f"{len(releases)} rst_n releases in the record, 1 expected")
    released = releases[0]
    spans = measure.segments(record, "iel")
    if len(spans) != 1:
        raise measure.RecordError(f"{len(spans)} spans of constant current, 1 expected")
    current = spans[0][2]
    capacitors = feedback(record, (POWER_ON_WINDOW[0], min(POWER_ON_WINDOW[1], time[-1])))
    first, good = measure.first_good_reading(measure.held_frames(record, level), released, current, capacitors)
    relative, _ = measure.reading_errors(first, current, capacitors)
    print(f"first_error_pct = {relative:.4f}")
    print(f"first_pair_us = {(first.zero.start - released) * 1e6:.4f}")
    if good is None:
        raise measure.RecordError("no valid reading within 1 % in the record")
    print(f"first_us = {(good.signal.start - released) * 1e6:.4f}")


BENCHES = {"step": step, "step_neg": step_negative, "supply": supply, "pd": power_down,
           "wake": wake, "sleep": long_sleep, "supply_step": supply_step, "power_on": power_on}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m cruvet.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[argv[0]](folder)
    except measure.RecordError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
