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


def power_down(folder):
    record = measure.load_record(os.path.join(folder, "pd.dat"), ("idd", "pd"))
    high = corner_voltage() / 2
    rises = measure.crossings(record["time"], record["pd"], high, rising=True)
    if not len(rises):
        raise measure.RecordError("the power-down never rose")
    start = rises[0] + 20e-6
    stop = record["time"][-1]
    if stop - start < 20e-6:
        raise measure.RecordError("less than 20 us of power-down in the record")
    print(f"ipd_na = {measure.average(record, 'idd', start, stop) * 1e9:.4f}")


def wake_delays(record, level, frames):
    """Power-down release to the first held value within 1 %, by current sign."""
    time = record["time"]
    sleeps = measure.crossings(time, record["pd"], level / 2, rising=True)
    releases = measure.crossings(time, record["pd"], level / 2, rising=False)
    if len(sleeps) != 2:
        raise measure.RecordError(f"{len(sleeps)} sleeps in the record, 2 expected")
    delays = {}
    for asleep in sleeps:
        later = releases[releases > asleep]
        if not len(later):
            raise measure.RecordError(f"no release after the sleep at {asleep * 1e6:.1f} us")
        before = [frame for frame in frames if frame.start < asleep and not frame.zero and frame.range == 1]
        if not before:
            raise measure.RecordError(f"no range 1 signal frame before the sleep at {asleep * 1e6:.1f} us")
        sign = "pos" if measure.sample(time, record["iel"], asleep) > 0 else "neg"
        if sign in delays:
            raise measure.RecordError("both sleeps have the same current sign")
        baseline = measure.sample(time, record["vcm"], before[-1].start)
        delay = measure.wake_time(frames, later[0], before[-1].held, baseline)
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


def long_sleep(folder):
    record = measure.load_record(os.path.join(folder, "sleep.dat"),
                                 ("vheld", "hold", "zero", "r0", "r1", "r2", "rst", "pd", "vcm", "we",
                                  "out", "iel"))
    level = corner_voltage()
    delays = wake_delays(record, level, measure.held_frames(record, level))
    drift = measure.sleep_drift(record, ("we", "out", "vcm"), "pd", level / 2)
    beyond = measure.beyond_rails(record, "we", 0.0, level)
    print_delays(delays)
    print(f"drift_mv = {drift * 1e3:.4f}")
    print(f"we_beyond_mv = {beyond * 1e3:.4f}")


BENCHES = {"step": step, "step_neg": step_negative, "supply": supply, "pd": power_down,
           "wake": wake, "sleep": long_sleep}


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
