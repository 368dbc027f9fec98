# ============================================================================
# test_measure.py  Known-answer tests of the bench measurements
# ============================================================================

import numpy as np
import pytest

from cruvet import measure, post

T = measure.CLOCK_PERIOD
VDD = 1.8
VCM = 0.9
C5, C40 = 5.2e-12, 41e-12
STEP = 50e-9


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def schedule(plan, offset=0.004, pauses=None):
    """Frames as the controller runs them: (range, zero, current) each."""
    frames = []
    release = 20 * T
    for index, (range_, zero, current) in enumerate(plan):
        release += (pauses or {}).get(index, 0) * T
        cycles = measure.ZERO_CYCLES if zero else measure.CYCLES[range_]
        capacitance = C40 if range_ == 0 else C5
        held = VCM + offset - current * cycles * T / capacitance
        frames.append((release, release + cycles * T, range_, zero, held))
        release += (cycles + 17) * T
    return frames, release + 20 * T


def synthesize(plan, currents=None, ramp_current=True, offset=0.004, pauses=None,
               unsettled=(), invalid=(), shifts=None):
    """A record of the plan. settled takes each frame's level at its hold rise
    and keeps it until the next, as the controller moves it."""
    frames, stop = schedule(plan, offset, pauses)
    time = np.arange(0, stop, STEP)
    record = {name: np.zeros_like(time) for name in
              ("vheld", "hold", "valid", "zero", "r0", "r1", "r2", "rst", "settled")}
    record["rst"][:] = VDD
    record["vheld"][:] = VCM
    for index, (release, sampled, range_, zero, held) in enumerate(frames):
        reset = (time >= release) & (time < sampled + T)
        record["rst"][reset] = 0
        hold = (time >= sampled + T) & (time < sampled + 11 * T)
        record["hold"][hold] = VDD
        record["valid"][hold] = 0 if index in invalid else VDD
        record["zero"][hold] = VDD * zero
        record["settled"][time >= sampled + T] = 0 if index in unsettled else VDD
        for bit, name in enumerate(("r0", "r1", "r2")):
            record[name][hold] = VDD * ((range_ >> bit) & 1)
        held += (shifts or {}).get(index, 0.0)
        record["vheld"][(time >= sampled) & (time < sampled + 12 * T)] = held
    record["iel"] = np.full_like(time, plan[0][2]) if currents is None else currents(time)
    record["vcm"] = np.full_like(time, VCM)
    if ramp_current:
        record["ic5"] = np.full_like(time, C5 * post.RAMP)
        record["ic40"] = np.full_like(time, C40 * post.RAMP)
    record["time"] = time
    return record


def write(path, record, names):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(names)) + "\n")
        for row in zip(record["time"], *(record[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def reading_plan(range_, current, count):
    return [(range_, zero, current) for _ in range(count) for zero in (False, True)]


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def test_reading_of_known_current():
    record = synthesize(reading_plan(1, 250e-9, 3))
    pairs = measure.readings(measure.held_frames(record, VDD))
    assert len(pairs) == 3
    for pair in pairs:
        assert measure.reading_current(pair, (C40, C5)) == pytest.approx(250e-9, rel=1e-3)


def test_reading_sign_follows_current():
    record = synthesize(reading_plan(2, -45.54e-9, 2))
    pair = measure.readings(measure.held_frames(record, VDD))[0]
    assert measure.reading_current(pair, (C40, C5)) == pytest.approx(-45.54e-9, rel=1e-3)


def test_range_zero_uses_the_wide_capacitor():
    record = synthesize(reading_plan(0, 2e-6, 1))
    pair = measure.readings(measure.held_frames(record, VDD))[0]
    assert pair.range == 0
    assert measure.reading_current(pair, (C40, C5)) == pytest.approx(2e-6, rel=1e-3)


def test_held_value_is_taken_before_the_hold_falls():
    record = synthesize(reading_plan(1, 250e-9, 1))
    frame = measure.held_frames(record, VDD)[0]
    assert frame.held == pytest.approx(VCM + 0.004 - 250e-9 * 5 * T / C5, abs=1e-6)
    assert frame.end - frame.start == pytest.approx(10 * T, abs=2 * STEP)
    assert frame.start - frame.release == pytest.approx(6 * T, abs=2 * STEP)


def test_swapped_frames_make_no_reading():
    plan = [(1, True, 250e-9), (1, False, 250e-9)]
    record = synthesize(plan)
    assert measure.readings(measure.held_frames(record, VDD)) == []


# ----------------------------------------------------------------------------
# Step figures
# ----------------------------------------------------------------------------

# The controller's sequence on the step: a climb through ranges 0 and 1 with
# settled low, range 1 after the failed try, a reading on range 1 across the
# fall of the current, the successful try on range 2 whose zero frame clears
# settled, range 2 after the failed try on range 3, and range 1 again.
STEP_PLAN = (reading_plan(0, 250e-9, 1) + reading_plan(1, 250e-9, 4)
             + reading_plan(1, 45.54e-9, 1) + reading_plan(2, 45.54e-9, 3)
             + reading_plan(1, 250e-9, 3))
STEP_UNSETTLED = (0, 1, 2, 3, 13)
FALL_FRAME, RISE_FRAME = 10, 18


def step_edges(sign=1, fall_after=2, unsettled=STEP_UNSETTLED, invalid=(), shifts=None):
    """Step record whose current falls fall_after cycles after the release of
    frame 10, and rises 3 cycles before the release of frame 18."""
    plan = [(range_, zero, sign * current) for range_, zero, current in STEP_PLAN]
    frames, _ = schedule(plan)
    fall = frames[FALL_FRAME][0] + fall_after * T
    rise = frames[RISE_FRAME][0] - 3 * T
    record = synthesize(plan, lambda t: sign * np.where((t >= fall) & (t < rise), 45.54e-9, 250e-9),
                        unsettled=unsettled, invalid=invalid, shifts=shifts)
    return record, frames


def step_result(record, expected=(1, 2, 1)):
    return measure.step_figures(measure.held_frames(record, VDD), measure.segments(record, "iel"),
                                expected, (C40, C5))


def swing(current, range_):
    capacitance = C40 if range_ == 0 else C5
    return current * (measure.CYCLES[range_] - 2) * T / capacitance


def test_step_with_no_miss():
    result = step_result(step_edges()[0])
    assert result.readings == 8
    assert result.misses == 0
    assert result.error_pct == pytest.approx(0, abs=1e-6)
    assert result.error_abs == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.02, 0.05), (0.05, 0.02)])
def test_step_error_is_the_worst_in_either_order(first, second):
    # a shift of the signal value by -e times the swing reads I (1 + e)
    shifts = {4: -first * swing(250e-9, 1), 14: -second * swing(45.54e-9, 2)}
    result = step_result(step_edges(shifts=shifts)[0])
    assert result.error_pct == pytest.approx(5.0, rel=1e-3)
    assert result.error_abs == pytest.approx(max(first * swing(250e-9, 1), second * swing(45.54e-9, 2)), rel=1e-3)


@pytest.mark.parametrize("first, second", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_step_absolute_error_is_its_own_worst(first, second):
    # 1 mV on range 1 is a larger share of its swing than 2 mV on range 2
    shifts = {6: -first, 16: -second}
    result = step_result(step_edges(shifts=shifts)[0])
    relative = max(first / swing(250e-9, 1), second / swing(45.54e-9, 2)) * 100
    assert result.error_pct == pytest.approx(relative, rel=1e-3)
    assert result.error_abs == pytest.approx(2e-3, rel=1e-3)


def test_step_error_at_negative_current():
    shifts = {8: 0.03 * swing(250e-9, 1)}
    result = step_result(step_edges(sign=-1, shifts=shifts)[0])
    assert result.readings == 8
    assert result.misses == 0
    assert result.error_pct == pytest.approx(3.0, rel=1e-3)
    assert result.error_abs == pytest.approx(0.03 * swing(250e-9, 1), rel=1e-3)


@pytest.mark.parametrize("fall_after, counted", [
    (2, 8),     # inside the signal frame's integration
    (19, 8),    # in the tracking gap between the two frames
    (30, 8),    # inside the zero frame's hold
    (37, 9),    # after the zero frame's hold ended
])
def test_step_leaves_out_a_reading_across_an_edge(fall_after, counted):
    # frame 10 is a range 1 signal frame: hold from 6 to 17, zero frame
    # released at 22 and held from 25 to 36 cycles after its release
    result = step_result(step_edges(fall_after=fall_after)[0])
    assert result.readings == counted
    assert result.misses == 0


def test_step_passes_a_shorter_range_before_the_try():
    # a settled range 1 reading at 45.54 nA while the back-off runs down
    record, _ = step_edges(fall_after=-3)
    result = step_result(record)
    assert result.readings == 9
    assert result.misses == 0
    # range 1 still reads 45.54 nA, so the error stays small
    assert result.error_pct == pytest.approx(0, abs=1e-6)


def test_step_counts_a_shorter_range_after_the_expected_one():
    record, _ = step_edges()
    frames = measure.held_frames(record, VDD)
    frames[16].range = frames[17].range = 1
    result = measure.step_figures(frames, measure.segments(record, "iel"), (1, 2, 1), (C40, C5))
    assert result.misses == 1


def test_step_counts_a_reading_on_a_longer_range():
    record, _ = step_edges()
    frames = measure.held_frames(record, VDD)
    frames[6].range = frames[7].range = 2
    result = measure.step_figures(frames, measure.segments(record, "iel"), (1, 2, 1), (C40, C5))
    assert result.misses == 1


def test_step_counts_a_span_that_never_settles():
    result = step_result(step_edges()[0], expected=(1, 3, 1))
    # the middle span never reaches range 3; its range 2 readings come before
    # any reading on range 3, so they are not misses of their own
    assert result.misses == 1
    assert result.error_pct == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("index", [8, 9])
def test_step_leaves_out_a_reading_with_settled_low(index):
    result = step_result(step_edges(unsettled=STEP_UNSETTLED + (index,))[0])
    assert result.readings == 7


def test_step_settled_is_read_in_the_hold_window():
    # settled falls at the hold rise of frame 13 and rises again at frame 14's
    record, _ = step_edges()
    assert [frame.settled for frame in measure.held_frames(record, VDD)[12:15]] == [True, False, True]


@pytest.mark.parametrize("index", [8, 9])
def test_step_leaves_out_a_reading_not_flagged_valid(index):
    result = step_result(step_edges(invalid=(index,))[0])
    assert result.readings == 7


def test_step_with_no_counted_reading_fails():
    record, _ = step_edges(unsettled=range(len(STEP_PLAN)))
    with pytest.raises(measure.RecordError, match="no reading"):
        step_result(record)


def test_step_without_settled_levels_fails():
    record, _ = step_edges()
    del record["settled"]
    with pytest.raises(measure.RecordError, match="settled"):
        step_result(record)


def test_step_rejects_a_span_count_that_differs():
    with pytest.raises(measure.RecordError):
        step_result(step_edges()[0], expected=(1, 2))


def test_capacitance_from_ramp_current():
    record = synthesize(reading_plan(1, 250e-9, 1))
    assert measure.capacitance(record, "ic5", post.RAMP, 0, 40e-6) == pytest.approx(C5, rel=1e-6)
    record["ic5"] = -record["ic5"]
    with pytest.raises(measure.RecordError):
        measure.capacitance(record, "ic5", post.RAMP, 0, 40e-6)


# ----------------------------------------------------------------------------
# Wake-up, supply and power-down
# ----------------------------------------------------------------------------

def test_wake_time_takes_the_first_value_within_one_percent():
    record = synthesize(reading_plan(1, 250e-9, 4))
    frames = measure.held_frames(record, VDD)
    reference = frames[0].held
    frames[2].held = reference + 0.05 * (reference - VCM)
    released = frames[1].start + T
    assert measure.wake_time(frames, released, reference, VCM) == pytest.approx(frames[4].start - released)
    frames[2].held = reference + 0.005 * (reference - VCM)
    assert measure.wake_time(frames, released, reference, VCM) == pytest.approx(frames[2].start - released)


def test_wake_time_is_none_when_never_within():
    record = synthesize(reading_plan(1, 250e-9, 2))
    frames = measure.held_frames(record, VDD)
    assert measure.wake_time(frames, 0.0, frames[0].held + 0.1, VCM) is None


def test_average_of_a_known_current():
    time = np.arange(0, 100e-6, STEP)
    record = {"time": time, "idd": np.where(time < 50e-6, 30e-6, 10e-6)}
    assert measure.average(record, "idd", 0, 100e-6) == pytest.approx(20e-6, rel=2e-3)
    assert measure.average(record, "idd", 60e-6, 90e-6) == pytest.approx(10e-6, rel=1e-9)


def test_crossings_tell_rising_from_falling():
    time = np.arange(0, 10e-6, STEP)
    value = np.where((time > 2e-6) & (time < 7e-6), VDD, 0.0)
    assert measure.crossings(time, value, VDD / 2, rising=True) == pytest.approx([2.025e-6], abs=STEP)
    assert measure.crossings(time, value, VDD / 2, rising=False) == pytest.approx([7.025e-6], abs=STEP)


# ----------------------------------------------------------------------------
# Record files
# ----------------------------------------------------------------------------

NAMES = ("vheld", "hold", "valid", "zero", "r0", "r1", "r2", "rst", "settled", "vcm", "iel", "ic5", "ic40")


def run_post(tmp_path, monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    status = post.main([bench])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, printed, captured.err


def test_step_post_prints_figures(tmp_path, monkeypatch, capsys):
    record, _ = step_edges(shifts={16: -1e-3})
    monkeypatch.setattr(post, "RAMP_WINDOW", (20e-6, record["time"][-1] - 20e-6))
    write(tmp_path / "step.dat", record, NAMES)
    status, printed, _ = run_post(tmp_path, monkeypatch, capsys, "step")
    assert status == 0
    assert list(printed) == ["c5_pf", "c40_pf", "readings", "range_misses", "error_pct", "error_abs_mv", "vcm_uv"]
    assert float(printed["c5_pf"]) == pytest.approx(5.2, rel=1e-4)
    assert float(printed["c40_pf"]) == pytest.approx(41, rel=1e-4)
    assert int(printed["readings"]) == 8
    assert int(printed["range_misses"]) == 0
    assert float(printed["error_pct"]) == pytest.approx(1e-3 / swing(45.54e-9, 2) * 100, rel=1e-3)
    assert float(printed["error_abs_mv"]) == pytest.approx(1.0, rel=1e-3)
    assert float(printed["vcm_uv"]) == pytest.approx(0, abs=1e-6)


def bump_vcm(record, frames, index, rise, at_cycle):
    """vcm rises by rise at at_cycle after the release of frame index."""
    release = frames[index][0]
    time = record["time"]
    record["vcm"][(time >= release + at_cycle * T) & (time < release + 16 * T)] += rise


@pytest.mark.parametrize("first, second", [(4e-6, -12e-6), (-12e-6, 4e-6)])
def test_step_vcm_residue_is_the_worst_reading(first, second):
    record, frames = step_edges()
    frames_read = measure.held_frames(record, VDD)
    # frame 6 is a range 1 signal frame: a step of vcm after the release is
    # seen at its sample; frame 15 is a range 2 zero frame, where a step at
    # k = 1 is seen at k = 2 and counts with the opposite sign
    bump_vcm(record, frames, 6, first, 0.5)
    bump_vcm(record, frames, 15, -second, 1)
    spans = measure.segments(record, "iel")
    residues = [measure.vcm_residue(record, pair) for pair, _ in measure.counted_readings(frames_read, spans)]
    assert max(abs(value) for value in residues) == pytest.approx(12e-6, rel=1e-6)
    assert sorted(value for value in residues if value) == pytest.approx(sorted((first, second)), rel=1e-6)


def test_step_vcm_residue_ignores_a_step_after_the_sample():
    record, frames = step_edges()
    bump_vcm(record, frames, 6, 50e-6, 5.5)
    frames_read = measure.held_frames(record, VDD)
    spans = measure.segments(record, "iel")
    residues = [measure.vcm_residue(record, pair) for pair, _ in measure.counted_readings(frames_read, spans)]
    assert max(abs(value) for value in residues) == pytest.approx(0, abs=1e-12)


def test_step_neg_post_reads_its_own_record(tmp_path, monkeypatch, capsys):
    record, _ = step_edges(sign=-1, shifts={4: 0.02 * swing(250e-9, 1)})
    monkeypatch.setattr(post, "RAMP_WINDOW", (20e-6, record["time"][-1] - 20e-6))
    write(tmp_path / "step_neg.dat", record, NAMES)
    status, printed, _ = run_post(tmp_path, monkeypatch, capsys, "step_neg")
    assert status == 0
    assert int(printed["readings"]) == 8
    assert int(printed["range_misses"]) == 0
    assert float(printed["error_pct"]) == pytest.approx(2.0, rel=1e-3)
    assert float(printed["error_abs_mv"]) == pytest.approx(0.02 * swing(250e-9, 1) * 1e3, rel=1e-3)
    status, _, error = run_post(tmp_path, monkeypatch, capsys, "step")
    assert status == 1
    assert "step.dat" in error


@pytest.mark.parametrize("missing", ["settled", "vcm"])
def test_step_post_fails_without_a_vector(tmp_path, monkeypatch, capsys, missing):
    record, _ = step_edges()
    write(tmp_path / "step.dat", record, [name for name in NAMES if name != missing])
    status, printed, error = run_post(tmp_path, monkeypatch, capsys, "step")
    assert status == 1
    assert printed == {}
    assert missing in error


def test_step_post_with_no_settled_reading_prints_nothing(tmp_path, monkeypatch, capsys):
    record, _ = step_edges(unsettled=range(len(STEP_PLAN)))
    monkeypatch.setattr(post, "RAMP_WINDOW", (20e-6, record["time"][-1] - 20e-6))
    write(tmp_path / "step.dat", record, NAMES)
    status, printed, error = run_post(tmp_path, monkeypatch, capsys, "step")
    assert status == 1
    assert printed == {}
    assert "no reading" in error


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["step"]) == 1
    assert "step.dat" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "step.dat"
    path.write_text("time vheld hold\n0 0.9 0\n1e-6 0.9\n")
    with pytest.raises(measure.RecordError, match="cut short|match"):
        measure.load_record(path)
    path.write_text("time vheld hold\n0 0.9 0\n1e-6 abc 0\n")
    with pytest.raises(measure.RecordError, match="numeric"):
        measure.load_record(path)


def test_record_without_a_needed_vector_fails(tmp_path):
    record = synthesize(reading_plan(1, 250e-9, 1))
    write(tmp_path / "step.dat", record, ("vheld", "hold"))
    with pytest.raises(measure.RecordError, match="rst"):
        measure.load_record(tmp_path / "step.dat", ("vheld", "hold", "rst"))


def test_unknown_bench_is_refused():
    assert post.main(["nokit"]) == 2


def add_sleeps(record, frames, indices):
    """Quiet analog levels, and pd high from 13 cycles after the frame before
    each index to 12 cycles before that frame's release. Returns the releases."""
    time = record["time"]
    for name in ("vcm", "we", "out"):
        record[name] = np.full_like(time, VCM)
    record["pd"] = np.zeros_like(time)
    releases = []
    for index in indices:
        asleep = frames[index - 1][1] + 13 * T
        released = frames[index][0] - 12 * T
        record["pd"][(time >= asleep) & (time < released)] = VDD
        releases.append(released)
    return releases


SLEEP_IDD = {"pos": 120e-9, "neg": 380e-9, "zero": 110e-9}


def sleep_record(first_sign, pause=1300):
    """Three sleeps, each after range 1 readings and followed by more, the
    last at 0 A. The supply carries SLEEP_IDD in each sleep and 30 uA awake."""
    current = 250e-9
    plan = (reading_plan(1, first_sign * current, 2) + reading_plan(1, first_sign * current, 2)
            + reading_plan(1, -first_sign * current, 2) + reading_plan(1, -first_sign * current, 2)
            + reading_plan(1, 0.0, 2))
    pauses = {4: pause, 12: pause, 18: pause}
    frames, _ = schedule(plan, pauses=pauses)

    def electrode(time):
        signed = np.where(time < frames[8][0], first_sign * current, -first_sign * current)
        return np.where(time < frames[14][0], signed, 0.0)

    record = synthesize(plan, electrode, pauses=pauses)
    # sleeps between readings 2 and 3, 6 and 7, 9 and 10, and the power-down
    # that rst_n holds before its release, which is no sleep
    sleeps = add_sleeps(record, frames, (4, 12, 18))
    time = record["time"]
    record["rst_n_level"] = np.where(time >= 10 * T, VDD, 0.0)
    record["pd"][time < 11 * T] = VDD
    record["idd"] = np.full_like(time, 30e-6)
    for index, sign in zip((4, 12, 18), ("pos" if first_sign > 0 else "neg", "neg" if first_sign > 0 else "pos",
                                         "zero")):
        asleep = (time >= frames[index - 1][1] + 13 * T) & (time < frames[index][0] - 12 * T)
        record["idd"][asleep] = SLEEP_IDD[sign] + (current if sign == "neg" else 0.0)
    return record, frames, sleeps


WAKE_NAMES = ("vheld", "hold", "valid", "zero", "r0", "r1", "r2", "rst", "pd", "vcm", "we", "iel",
              "rst_n_level", "settled", "ic5", "ic40")


def wake_record(first_sign, errors=(0.0, 0.0), flip_frame=10, late_release=False, invalid=()):
    """Start-up at one sign, a sleep, the current reversed, rst_n pulsed, a
    second sleep. errors are planted in the first reading after each rst_n
    release, both on range 0, and a larger one in the reading after the
    first. The first value after the first sleep is 20 mV off."""
    current = 250e-9
    plan = (reading_plan(0, first_sign * current, 1) + reading_plan(1, first_sign * current, 4)
            + reading_plan(1, -first_sign * current, 1) + reading_plan(0, -first_sign * current, 1)
            + reading_plan(1, -first_sign * current, 3))
    pauses = {6: 300, 12: 300, 16: 300}
    frames, _ = schedule(plan, pauses=pauses)
    shifts = {0: -errors[0] * swing(first_sign * current, 0),
              12: -errors[1] * swing(-first_sign * current, 0),
              2: -0.1 * swing(first_sign * current, 1),
              6: 0.02}
    flip = frames[flip_frame][0] - 3 * T
    record = synthesize(plan, lambda t: np.where(t < flip, first_sign * current, -first_sign * current),
                        pauses=pauses, shifts=shifts, invalid=invalid)
    time = record["time"]
    sleeps = add_sleeps(record, frames, (6, 16))
    record["rst_n_level"] = np.where(time >= 10 * T, VDD, 0.0)
    record["rst_n_level"][(time >= frames[11][1] + 20 * T) & (time < frames[12][0] - 30 * T)] = 0
    if late_release:
        record["rst_n_level"][(time >= frames[-1][1] + 14 * T) & (time < frames[-1][1] + 18 * T)] = 0
    # rst_n powers the analog part down a few ns after it falls, and holds it
    # down until the first edge after its release
    held = np.roll(record["rst_n_level"] < VDD / 2, 2)
    record["pd"][held | (time < 11 * T)] = VDD
    return record, frames, sleeps


@pytest.mark.parametrize("first_sign", [1, -1])
@pytest.mark.parametrize("errors", [(0.01, 0.025), (0.025, 0.01)])
def test_wake_post_reads_both_signs(tmp_path, monkeypatch, capsys, first_sign, errors):
    record, frames, sleeps = wake_record(first_sign, errors)
    write(tmp_path / "wake.dat", record, WAKE_NAMES)
    status, printed, _ = run_post(tmp_path, monkeypatch, capsys, "wake")
    assert status == 0
    first = "pos" if first_sign > 0 else "neg"
    second = "neg" if first_sign > 0 else "pos"
    assert float(printed[f"wake_{first}_us"]) == pytest.approx((frames[8][1] + T - sleeps[0]) * 1e6, abs=0.1)
    assert float(printed[f"wake_{second}_us"]) == pytest.approx((frames[16][1] + T - sleeps[1]) * 1e6, abs=0.1)
    assert float(printed["wake_us"]) == pytest.approx(max(float(printed["wake_pos_us"]), float(printed["wake_neg_us"])))
    assert float(printed[f"first_{first}_error_pct"]) == pytest.approx(errors[0] * 100, rel=1e-3)
    assert float(printed[f"first_{second}_error_pct"]) == pytest.approx(errors[1] * 100, rel=1e-3)
    assert float(printed["first_error_pct"]) == pytest.approx(2.5, rel=1e-3)


def test_wake_post_passes_over_a_reading_not_flagged_valid(tmp_path, monkeypatch, capsys):
    record, _, _ = wake_record(1, (0.01, 0.01), invalid=(1,))
    write(tmp_path / "wake.dat", record, WAKE_NAMES)
    status, printed, _ = run_post(tmp_path, monkeypatch, capsys, "wake")
    assert status == 0
    assert float(printed["first_pos_error_pct"]) == pytest.approx(10.0, rel=1e-3)
    assert float(printed["first_neg_error_pct"]) == pytest.approx(1.0, rel=1e-3)


def test_wake_post_fails_for_a_release_without_a_reading(tmp_path, monkeypatch, capsys):
    record, _, _ = wake_record(1, late_release=True)
    write(tmp_path / "wake.dat", record, WAKE_NAMES)
    status, printed, error = run_post(tmp_path, monkeypatch, capsys, "wake")
    assert status == 1
    assert printed == {}
    assert "no valid reading after the reset release" in error


def test_wake_post_fails_when_the_first_reading_straddles_the_reversal(tmp_path, monkeypatch, capsys):
    record, _, _ = wake_record(1, flip_frame=13)
    write(tmp_path / "wake.dat", record, WAKE_NAMES)
    status, _, error = run_post(tmp_path, monkeypatch, capsys, "wake")
    assert status == 1
    assert "straddles" in error


def test_wake_post_needs_the_rst_n_level(tmp_path, monkeypatch, capsys):
    record, _, _ = wake_record(1)
    write(tmp_path / "wake.dat", record, [name for name in WAKE_NAMES if name != "rst_n_level"])
    status, _, error = run_post(tmp_path, monkeypatch, capsys, "wake")
    assert status == 1
    assert "rst_n_level" in error


def pd_record(stop=2.9e-3):
    """rst_n low to 1.2 ms at 90 nA, awake to 1.36 ms, then asleep: 300 nA
    for the first 1.1 ms of the sleep and 120 nA after."""
    time = np.arange(0, stop, 1e-6)
    asleep = 1.36e-3
    record = {"time": time, "rst_n_level": np.where(time >= 1.2e-3, VDD, 0.0),
              "pd": np.where((time < 1.2e-3) | (time >= asleep), VDD, 0.0),
              "idd": np.where(time < 1.2e-3, 90e-9, 30e-6)}
    record["idd"][time >= asleep] = 300e-9
    record["idd"][time >= asleep + 1.1e-3] = 120e-9
    return record


def test_power_down_post_averages_a_stationary_sleep(tmp_path, monkeypatch, capsys):
    record = pd_record()
    write(tmp_path / "pd.dat", record, ("pd", "rst_n_level", "idd"))
    status, printed, _ = run_post(tmp_path, monkeypatch, capsys, "pd")
    assert status == 0
    assert list(printed) == ["ipd_rstn_na", "ipd_na"]
    assert float(printed["ipd_rstn_na"]) == pytest.approx(90, rel=1e-3)
    # 1 to 1.1 ms at 300 nA, 1.1 to 1.5 ms at 120 nA
    assert float(printed["ipd_na"]) == pytest.approx((0.1 * 300 + 0.4 * 120) / 0.5, rel=1e-2)


def test_power_down_post_needs_a_long_sleep(tmp_path, monkeypatch, capsys):
    record = {name: values[record_cut(values)] for name, values in pd_record().items()}
    write(tmp_path / "pd.dat", record, ("pd", "rst_n_level", "idd"))
    status, printed, error = run_post(tmp_path, monkeypatch, capsys, "pd")
    assert status == 1
    assert printed == {}
    assert "of power-down in the record" in error


def record_cut(values, points=2700):
    return slice(0, points)


def test_power_down_post_needs_the_reset_level(tmp_path, monkeypatch, capsys):
    write(tmp_path / "pd.dat", pd_record(), ("pd", "idd"))
    status, _, error = run_post(tmp_path, monkeypatch, capsys, "pd")
    assert status == 1
    assert "rst_n_level" in error


# ----------------------------------------------------------------------------
# Supply step and power-on
# ----------------------------------------------------------------------------

def supply_step_record(moves=None, step_frames=(0, 2, 4), delta=0.01):
    """The climb through ranges 0, 1 and 2 at 45.54 nA, with avdd of the
    stepped copy moved in the middle of the given frames. moves shifts the
    stepped copy's held value of a frame."""
    current = 45.54e-9
    plan = reading_plan(0, current, 1) + reading_plan(1, current, 1) + reading_plan(2, current, 2)
    frames, _ = schedule(plan)
    record = synthesize(plan, ramp_current=False)
    stepped = synthesize(plan, ramp_current=False, shifts=moves)
    record["vheld_s"] = stepped["vheld"]
    time = record["time"]
    record["supply"] = np.full_like(time, VDD)
    level = VDD
    for index in step_frames:
        release, sampled = frames[index][:2]
        level = VDD + delta if level == VDD else VDD
        record["supply"][time >= (release + sampled) / 2] = level
    return record, frames


SUPPLY_NAMES = ("vheld", "vheld_s", "hold", "valid", "zero", "r0", "r1", "r2", "rst", "supply")


def test_supply_steps_are_found_in_both_directions():
    record, frames = supply_step_record()
    steps = measure.supply_steps(record["time"], record["supply"])
    expected = [(frames[index][0] + frames[index][1]) / 2 for index in (0, 2, 4)]
    assert steps == pytest.approx(expected, abs=STEP)


def test_supply_steps_need_a_step():
    record, _ = supply_step_record(step_frames=())
    with pytest.raises(measure.RecordError, match="no step"):
        measure.supply_steps(record["time"], record["supply"])


@pytest.mark.parametrize("first, second", [(0.3e-3, -0.5e-3), (-0.5e-3, 0.3e-3)])
def test_supply_step_post_prints_the_worst_move(tmp_path, monkeypatch, capsys, first, second):
    # range 1's zero frame moves by first, range 2's second signal frame by second
    record, _ = supply_step_record(moves={3: first, 6: second})
    write(tmp_path / "supply_step.dat", record, SUPPLY_NAMES)
    status, printed, _ = run_post(tmp_path, monkeypatch, capsys, "supply_step")
    assert status == 0
    assert int(printed["readings"]) == 4
    assert float(printed["move_r0_mv"]) == pytest.approx(0, abs=1e-9)
    assert float(printed["move_r1_mv"]) == pytest.approx(abs(first) * 1e3, rel=1e-6)
    assert float(printed["move_r2_mv"]) == pytest.approx(0, abs=1e-9)
    assert float(printed["move_mv"]) == pytest.approx(0.5, rel=1e-6)


def test_supply_step_post_needs_a_step_on_every_range(tmp_path, monkeypatch, capsys):
    record, _ = supply_step_record(step_frames=(0, 2))
    write(tmp_path / "supply_step.dat", record, SUPPLY_NAMES)
    status, printed, error = run_post(tmp_path, monkeypatch, capsys, "supply_step")
    assert status == 1
    assert printed == {}
    assert "no step in a signal frame on range 2" in error


def test_supply_step_post_rejects_a_step_outside_the_frames(tmp_path, monkeypatch, capsys):
    record, frames = supply_step_record(step_frames=(0, 2))
    time = record["time"]
    record["supply"][time >= frames[4][1] + 3 * T] = VDD + 0.01
    write(tmp_path / "supply_step.dat", record, SUPPLY_NAMES)
    status, _, error = run_post(tmp_path, monkeypatch, capsys, "supply_step")
    assert status == 1
    assert "lies in no signal frame" in error


POWER_ON_NAMES = ("vheld", "hold", "valid", "zero", "r0", "r1", "r2", "rst", "iel", "rst_n_level", "ic5", "ic40")


def power_on_record(error=0.0):
    """rst_n released 5 cycles before the first frame, then range 0 readings
    at -1 uA; the first reading is off by error."""
    current = -1e-6
    plan = reading_plan(0, current, 3)
    record = synthesize(plan, shifts={0: -error * swing(current, 0)})
    time = record["time"]
    record["rst_n_level"] = np.where(time >= 15 * T, VDD, 0.0)
    return record, schedule(plan)[0]


@pytest.mark.parametrize("error, good", [(0.005, 0), (0.02, 2)])
def test_power_on_post_times_the_first_good_reading(tmp_path, monkeypatch, capsys, error, good):
    record, frames = power_on_record(error)
    monkeypatch.setattr(post, "POWER_ON_WINDOW", (20e-6, record["time"][-1] - 20e-6))
    write(tmp_path / "power_on.dat", record, POWER_ON_NAMES)
    status, printed, _ = run_post(tmp_path, monkeypatch, capsys, "power_on")
    assert status == 0
    assert float(printed["first_error_pct"]) == pytest.approx(error * 100, rel=1e-3)
    assert float(printed["first_pair_us"]) == pytest.approx((frames[1][1] + T - 15 * T) * 1e6, abs=0.1)
    assert float(printed["first_us"]) == pytest.approx((frames[good][1] + T - 15 * T) * 1e6, abs=0.1)


def test_power_on_post_fails_without_a_good_reading(tmp_path, monkeypatch, capsys):
    record, _ = power_on_record()
    record["vheld"] = record["vheld"] * 1.0 + np.where(record["zero"] > VDD / 2, 0.01, 0.0)
    monkeypatch.setattr(post, "POWER_ON_WINDOW", (20e-6, record["time"][-1] - 20e-6))
    write(tmp_path / "power_on.dat", record, POWER_ON_NAMES)
    status, _, error = run_post(tmp_path, monkeypatch, capsys, "power_on")
    assert status == 1
    assert "no valid reading within 1 %" in error


SLEEP_NAMES = ("vheld", "hold", "zero", "r0", "r1", "r2", "rst", "pd", "vcm", "we", "out", "iel", "idd",
               "rst_n_level")


def sleep_windows(record):
    """The last millisecond of each sleep in the record."""
    time = record["time"]
    ends = [end for _, end in measure.sleep_intervals(record, "pd", VDD / 2, enable="rst_n_level")]
    return [(time >= end - 1e-3) & (time <= end) for end in ends]


def test_sleep_post_reads_its_own_record(tmp_path, monkeypatch, capsys):
    record, frames, sleeps = sleep_record(1)
    write(tmp_path / "sleep.dat", record, SLEEP_NAMES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["sleep"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["wake_pos_us"]) == pytest.approx((frames[4][1] + T - sleeps[0]) * 1e6, abs=0.1)
    assert float(printed["drift_mv"]) == pytest.approx(0, abs=1e-9)
    assert float(printed["we_beyond_mv"]) == pytest.approx(0, abs=1e-9)
    assert float(printed["bias_mv"]) == pytest.approx(0, abs=1e-9)
    for sign, value in SLEEP_IDD.items():
        assert float(printed[f"ipd_{sign}_na"]) == pytest.approx(value * 1e9, rel=1e-3)
    assert post.main(["wake"]) == 1


@pytest.mark.parametrize("first, second", [(3e-3, -7e-3), (-7e-3, 3e-3)])
def test_sleep_bias_is_the_worst_move_of_we_or_vcm(tmp_path, monkeypatch, capsys, first, second):
    record, _, _ = sleep_record(1)
    time = record["time"]
    starts, ends = zip(*measure.sleep_intervals(record, "pd", VDD / 2, enable="rst_n_level"))
    # we sits first away from its awake level through the first sleep, and
    # vcm second away through the 0 A sleep
    record["we"][(time > starts[0]) & (time < ends[0])] += first
    record["vcm"][(time > starts[2]) & (time < ends[2])] += second
    write(tmp_path / "sleep.dat", record, SLEEP_NAMES)
    status, printed, _ = run_post(tmp_path, monkeypatch, capsys, "sleep")
    assert status == 0
    assert float(printed["bias_pos_mv"]) == pytest.approx(abs(first) * 1e3, rel=1e-6)
    assert float(printed["bias_neg_mv"]) == pytest.approx(0, abs=1e-9)
    assert float(printed["bias_zero_mv"]) == pytest.approx(abs(second) * 1e3, rel=1e-6)
    assert float(printed["bias_mv"]) == pytest.approx(7, rel=1e-6)


def test_sleep_bias_compares_with_the_powered_wait():
    record, _, _ = sleep_record(1)
    time = record["time"]
    start = measure.sleep_intervals(record, "pd", VDD / 2, enable="rst_n_level")[0][0]
    # we is 2 mV off in the wait before pd rises, and back at its level asleep
    record["we"][(time > start - 60e-6) & (time < start)] += 2e-3
    intervals = measure.sleep_levels(record, ("we", "vcm"), "pd", VDD / 2, enable="rst_n_level")
    assert intervals[0][2]["we"] == pytest.approx(-2e-3, rel=1e-6)
    assert intervals[0][2]["vcm"] == pytest.approx(0, abs=1e-12)


def test_sleep_post_needs_a_sleep_at_zero_current(tmp_path, monkeypatch, capsys):
    record, _, _ = sleep_record(1)
    time = record["time"]
    start = measure.sleep_intervals(record, "pd", VDD / 2, enable="rst_n_level")[2][0]
    record["pd"][time > start - 2e-6] = 0
    write(tmp_path / "sleep.dat", record, SLEEP_NAMES)
    status, printed, error = run_post(tmp_path, monkeypatch, capsys, "sleep")
    assert status == 1
    assert printed == {}
    assert "no sleep at zero current" in error


@pytest.mark.parametrize("first, second", [(0.4e-3, 2e-3), (2e-3, 0.4e-3)])
def test_sleep_drift_is_the_worst_of_both_sleeps(first, second):
    record, _, _ = sleep_record(1)
    time = record["time"]
    windows = sleep_windows(record)
    # we ramps by first over the last millisecond of the first sleep, and vcm
    # by second over the last millisecond of the second
    start = time[windows[0]][0]
    record["we"][windows[0]] += first * (time[windows[0]] - start) / 1e-3
    record["vcm"][windows[1]] += second * (time[windows[1]] - time[windows[1]][0]) / 1e-3
    drift = measure.sleep_drift(record, ("we", "out", "vcm"), "pd", VDD / 2, enable="rst_n_level")
    assert drift == pytest.approx(max(first, second), rel=1e-3)


def test_sleep_drift_ignores_a_move_before_the_last_millisecond():
    record, _, _ = sleep_record(1)
    time = record["time"]
    window = sleep_windows(record)[0]
    early = (time < time[window][0] - 10e-6) & (record["pd"] > VDD / 2)
    record["out"][early] -= 0.3
    assert measure.sleep_drift(record, ("we", "out", "vcm"), "pd", VDD / 2, enable="rst_n_level") == pytest.approx(0, abs=1e-12)


def test_sleep_drift_fails_on_a_short_sleep():
    record, _, _ = sleep_record(1, pause=300)
    with pytest.raises(measure.RecordError, match="less than 1000 us"):
        measure.sleep_drift(record, ("we",), "pd", VDD / 2, enable="rst_n_level")


@pytest.mark.parametrize("low, high, expected", [(-0.25, 0.9, 0.25), (0.9, 2.1, 0.3), (-0.1, 1.95, 0.15)])
def test_we_beyond_rails(low, high, expected):
    record, _, _ = sleep_record(-1)
    record["we"][10] = low
    record["we"][20] = high
    assert measure.beyond_rails(record, "we", 0.0, VDD) == pytest.approx(expected, rel=1e-9)


def test_sleep_post_needs_out(tmp_path, monkeypatch, capsys):
    record, _, _ = sleep_record(1)
    write(tmp_path / "sleep.dat", record, [name for name in SLEEP_NAMES if name != "out"])
    status, _, error = run_post(tmp_path, monkeypatch, capsys, "sleep")
    assert status == 1
    assert "out" in error
