# ============================================================================
# test_modelbench.py  Model parameters and agreement from known records
# ============================================================================

import numpy as np
import pytest

from cruvet import measure, modelbench
from cruvet.measure import RecordError
from cruvet.modelbench import CLOCK_PERIOD

VDD = 1.8


# ----------------------------------------------------------------------------
# Comparator trip points
# ----------------------------------------------------------------------------

def comparator_record(start, step, trip, rising, strobes=120):
    """Strobes at 0.5 us + k us, a ramp that moves step per strobe, and a
    latch that goes high once the ramp is past trip."""
    time = np.arange(0, strobes * 1e-6, 10e-9)
    phase = (time % 1e-6)
    strobe = np.where((phase >= 0.5e-6) & (phase < 0.999e-6), VDD, 0.0)
    ramp = start + step * time / 1e-6
    decided_at = np.floor(time / 1e-6 - 0.5) + 0.5
    level_at = start + step * decided_at
    passed = level_at > trip if rising else level_at < trip
    decision = np.where((decided_at >= 0) & passed, VDD, 0.0)
    return {"time": time, "ramp": ramp, "strobe": strobe, "decision": decision}


def test_trip_point_rising_and_falling():
    rising = comparator_record(1.36, 1e-3, 1.4333, rising=True)
    assert modelbench.trip_point(rising, "ramp", "decision", "strobe", VDD / 2, True) == pytest.approx(1.4333, abs=6e-4)
    falling = comparator_record(0.46, -1e-3, 0.3706, rising=False)
    assert modelbench.trip_point(falling, "ramp", "decision", "strobe", VDD / 2, False) == pytest.approx(0.3706, abs=6e-4)


def test_trip_point_needs_one_change():
    never = comparator_record(1.36, 1e-3, 2.0, rising=True)
    with pytest.raises(RecordError):
        modelbench.trip_point(never, "ramp", "decision", "strobe", VDD / 2, True)
    flipping = comparator_record(1.36, 1e-3, 1.40, rising=True)
    flipping["decision"] = np.where(flipping["ramp"] > 1.45, 0.0, flipping["decision"])
    with pytest.raises(RecordError):
        modelbench.trip_point(flipping, "ramp", "decision", "strobe", VDD / 2, True)


def test_trip_point_takes_the_middle_of_a_flicker():
    record = comparator_record(1.36, 1e-3, 1.4333, rising=True)
    strobes = measure.crossings(record["time"], record["strobe"], VDD / 2, rising=True)
    decided = measure.sample(record["time"], record["ramp"], strobes)
    first = int(np.argmax(decided > 1.4333))
    # one low decision two strobes after the first high one
    flicker = (record["time"] >= strobes[first + 2]) & (record["time"] < strobes[first + 3])
    record["decision"] = np.where(flicker, 0.0, record["decision"])
    trip = modelbench.trip_point(record, "ramp", "decision", "strobe", VDD / 2, True)
    assert trip == pytest.approx(0.5 * (decided[first] + decided[first + 2]), abs=1e-6)


def test_trip_point_rejects_a_ramp_the_wrong_way():
    record = comparator_record(1.36, 1e-3, 1.40, rising=True)
    with pytest.raises(RecordError):
        modelbench.trip_point(record, "ramp", "decision", "strobe", VDD / 2, False)


# ----------------------------------------------------------------------------
# Integrator channel
# ----------------------------------------------------------------------------

TRUE = {"vcm": 0.9, "reset": 0.9004, "reset_ohm": 12e3, "ceff": {False: 5.1e-12, True: 40.6e-12},
        "start": {False: 0.9021, True: 0.9013}, "start_ohm": {False: -30e3, True: -2e3}}


def channel_record(frames, ceff=TRUE["ceff"], sign=1):
    """out of an ideal channel: reset level in reset, then a ramp from the
    start level at I / C_eff, with the bottom plate opening at each sample."""
    time = np.arange(0, modelbench.edge_time(frames[-1].sample + 14), 1e-9)
    out = np.full_like(time, TRUE["reset"])
    bot = np.full_like(time, VDD)
    for frame in frames:
        current = sign * frame.current
        release, sample = modelbench.edge_time(frame.release), modelbench.edge_time(frame.sample)
        before = (time >= modelbench.edge_time(frame.release - 12)) & (time < release)
        out[before] = TRUE["reset"] + TRUE["reset_ohm"] * current
        start = TRUE["start"][frame.wide] + TRUE["start_ohm"][frame.wide] * current
        running = (time >= release) & (time < modelbench.edge_time(frame.sample + 1))
        out[running] = start - current * (time[running] - release) / ceff[frame.wide]
        bot[(time >= sample) & (time < sample + 30e-9)] = 0.0
    return {"time": time, "out": out, "vcm": np.full_like(time, TRUE["vcm"]), "bot": bot}


def test_fit_channel_recovers_the_model():
    frames = modelbench.channel_frames()
    fit = modelbench.fit_channel(channel_record(frames), frames, VDD)
    assert fit.vcm == pytest.approx(0.9)
    assert fit.ceff5_pf == pytest.approx(5.1, rel=2e-3)
    assert fit.ceff40_pf == pytest.approx(40.6, rel=2e-3)
    assert fit.start5_mv == pytest.approx(2.1, abs=0.05)
    assert fit.start40_mv == pytest.approx(1.3, abs=0.05)
    assert fit.start5_kohm == pytest.approx(-30, abs=0.5)
    assert fit.start40_kohm == pytest.approx(-2, abs=0.1)
    assert fit.reset_mv == pytest.approx(0.4, abs=0.02)
    assert fit.reset_kohm == pytest.approx(12, abs=0.2)


def test_range0_points_follow_the_current():
    frames = modelbench.channel_frames()
    ceff = {True: 40.6e-12, False: 5.1e-12}
    fit = modelbench.fit_channel(channel_record(frames, ceff=ceff), frames, VDD)
    currents = [point[0] for point in fit.range0]
    assert currents == sorted(currents) and len(currents) == 6
    for current, capacitance, start in fit.range0:
        assert capacitance == pytest.approx(40.6, rel=1e-3)
        assert start == pytest.approx(1.3 - 2e3 * current * 1e3, abs=0.2)


def test_write_parameters_lists_range0(tmp_path):
    parameters = {name: 1.0 for name in modelbench.PARAMETER_ORDER}
    path = tmp_path / "tt.params"
    modelbench.write_parameters(path, parameters, "a test", [(-5e-7, 40.1, 0.2), (5e-7, 39.9, -0.2)])
    lines = path.read_text().splitlines()
    assert lines[0] == "# a test"
    assert lines[-2:] == ["range0 -0.5 40.1 0.2", "range0 0.5 39.9 -0.2"]


def test_fit_channel_rejects_out_rising_with_positive_current():
    frames = modelbench.channel_frames()
    with pytest.raises(RecordError):
        modelbench.fit_channel(channel_record(frames, sign=-1), frames, VDD)


def test_fit_channel_needs_each_sample():
    frames = modelbench.channel_frames()
    record = channel_record(frames)
    record["bot"] = np.full_like(record["time"], VDD)
    with pytest.raises(RecordError):
        modelbench.fit_channel(record, frames, VDD)


def test_channel_levels_place_the_strobes():
    frames = modelbench.channel_frames()
    levels = modelbench.channel_levels(frames, high=1.8)
    values = [float(word) for word in levels["strb"].split()]
    times, strobe = values[0::2], values[1::2]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    rises = sum(1 for before, after in zip(strobe, strobe[1:]) if before == 0 and after == 1.8)
    assert rises == sum(frame.cycles for frame in frames)


# ----------------------------------------------------------------------------
# Sample-and-hold and noise
# ----------------------------------------------------------------------------

def hold_found(pedestal, droop, vcm=0.9):
    found = {}
    for index, level in enumerate((0.4, 0.65, 0.9, 1.15, 1.4), start=1):
        held = level + pedestal(level - vcm) * 1e-3
        found[f"level_{index}"] = level
        found[f"held_{index}"] = held
        found[f"late_{index}"] = held - droop(level - vcm) * 1e-3 * 11e-3
    return found


def test_fit_hold_recovers_pedestal_and_droop():
    fit = modelbench.fit_hold(hold_found(lambda x: 0.5 + 0.2 * x - 0.8 * x * x, lambda x: 3.0 - 1.5 * x), 0.9)
    assert fit["pedestal_mv"] == pytest.approx(0.5)
    assert fit["pedestal_slope"] == pytest.approx(0.2)
    assert fit["pedestal_curve"] == pytest.approx(-0.8)
    assert fit["pedestal_max_mv"] == pytest.approx(0.5)
    assert fit["droop_mv_ms"] == pytest.approx(3.0)
    assert fit["droop_slope"] == pytest.approx(-1.5)


def test_fit_hold_needs_every_level():
    found = hold_found(lambda x: 0.5, lambda x: 1.0)
    del found["late_3"]
    with pytest.raises(RecordError):
        modelbench.fit_hold(found, 0.9)


def test_noise_parameters_keep_the_reading_total():
    noise = modelbench.noise_parameters({"reset_part_uv": 184.0, "ref_part_uv": 60.0, "noise_part_uv": 700.0})
    total = 2 * noise["noise_release_uv"] ** 2 + 2 * noise["noise_sample_uv"] ** 2
    assert total == pytest.approx(184.0 ** 2 + 60.0 ** 2 + 700.0 ** 2)
    assert noise["noise_sample_uv"] == pytest.approx(350.0)
    with pytest.raises(RecordError):
        modelbench.noise_parameters({"reset_part_uv": 184.0, "noise_part_uv": 700.0})


# ----------------------------------------------------------------------------
# Agreement and resolution
# ----------------------------------------------------------------------------

def model_frame(start, held, zero=False, range_=1, valid=True, settled=True):
    return modelbench.ModelFrame(start=start, end=start + 11e-6, range=range_, zero=zero, valid=valid,
                                 settled=settled, over=False, held=held, current=1e-7)


def transistor_frame(start, held, zero=False, range_=1):
    return measure.Frame(start=start, end=start + 11e-6, release=start - 6e-6, held=held, zero=zero, range=range_)


def test_compare_frames_in_both_orders():
    transistor = [transistor_frame(20.5e-6, 0.80), transistor_frame(39.5e-6, 0.86, zero=True)]
    model = [model_frame(20.5e-6, 0.8012), model_frame(39.5e-6, 0.8597, zero=True)]
    differences, unmatched = modelbench.compare_frames(transistor, model)
    assert unmatched == 0
    assert max(abs(diff) for _, diff in differences) == pytest.approx(1.2e-3)
    model = [model_frame(20.5e-6, 0.8003), model_frame(39.5e-6, 0.8621, zero=True)]
    differences, _ = modelbench.compare_frames(transistor, model)
    assert max(abs(diff) for _, diff in differences) == pytest.approx(2.1e-3)


def test_compare_frames_counts_differing_sequences():
    transistor = [transistor_frame(20.5e-6, 0.80), transistor_frame(39.5e-6, 0.86, zero=True)]
    model = [model_frame(20.5e-6, 0.80), model_frame(39.5e-6, 0.86, zero=False), model_frame(61.5e-6, 0.8)]
    _, unmatched = modelbench.compare_frames(transistor, model)
    assert unmatched == 2
    model = [model_frame(20.5e-6, 0.80), model_frame(39.5e-6, 0.86, zero=True, range_=2)]
    _, unmatched = modelbench.compare_frames(transistor, model)
    assert unmatched == 1


def test_compare_frames_allows_a_frame_a_cycle_late():
    transistor = [transistor_frame(140.5e-6, 0.80), transistor_frame(159.5e-6, 0.86, zero=True)]
    model = [model_frame(141.5e-6, 0.8004), model_frame(160.5e-6, 0.8603, zero=True)]
    differences, unmatched = modelbench.compare_frames(transistor, model)
    assert unmatched == 0 and len(differences) == 2
    assert modelbench.start_shift(transistor, model) == pytest.approx(1e-6)


def test_reading_currents_sign_and_resolution():
    frames = []
    swings = [0.4096, 0.4100, 0.4092, 0.4098, 0.4094, 0.4097, 0.4095, 0.4099]
    for index, swing in enumerate(swings):
        frames.append(model_frame(index * 50e-3, 0.9 - swing, range_=5))
        frames.append(model_frame(index * 50e-3 + 20e-3, 0.9, zero=True, range_=5))
    currents = modelbench.reading_currents(frames, (40e-12, 5e-12))
    expected = [5e-12 * swing / (20478 * CLOCK_PERIOD) for swing in swings]
    assert [value for _, value in currents] == pytest.approx(expected)
    assert modelbench.resolution(currents) == pytest.approx(3 * np.std(expected, ddof=1))
    with pytest.raises(RecordError):
        modelbench.resolution(currents[:5])


def test_reading_currents_skip_unsettled_pairs():
    frames = [model_frame(0, 0.8, range_=1, settled=False), model_frame(20e-6, 0.86, zero=True, range_=1, settled=False)]
    assert modelbench.reading_currents(frames, (40e-12, 5e-12)) == []


# ----------------------------------------------------------------------------
# Model frame log
# ----------------------------------------------------------------------------

def test_read_model_frames(tmp_path):
    path = tmp_path / "run.frames"
    path.write_text("start_us end_us range zero valid settled over held_v current_a\n"
                    "20.5000 31.5000 0 0 1 0 0 0.8875000 1.000000e-07\n")
    frames = modelbench.read_model_frames(path)
    assert frames[0].start == pytest.approx(20.5e-6) and frames[0].held == pytest.approx(0.8875)
    assert frames[0].valid and not frames[0].zero


def test_read_model_frames_rejects_garbled_and_missing(tmp_path):
    path = tmp_path / "run.frames"
    path.write_text("start_us end_us range zero valid settled over held_v current_a\n20.5 31.5 0 0 1\n")
    with pytest.raises(RecordError):
        modelbench.read_model_frames(path)
    with pytest.raises(RecordError):
        modelbench.read_model_frames(tmp_path / "absent.frames")


def test_figures_of_and_need():
    found = modelbench.figures_of("cf5_pf = 5.0123\nnoise\nleak_mid_pa = -3.2e-02\nbad = x\n")
    assert found == {"cf5_pf": 5.0123, "leak_mid_pa": -0.032}
    with pytest.raises(RecordError):
        modelbench.need(found, ("cf5_pf", "cf40_pf"), "leak")


def test_window_error_takes_the_worse_side():
    assert modelbench.window_error(1.4 + 3e-3, 0.4 - 1e-3, 1.8) == pytest.approx(3e-3)
    assert modelbench.window_error(1.4 - 1e-3, 0.4 + 4e-3, 1.8) == pytest.approx(4e-3)
    assert modelbench.window_error(1.33, 0.38, 1.71) == pytest.approx(0.0, abs=1e-12)
