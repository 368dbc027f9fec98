# ============================================================================
# test_review.py  Known-answer tests of the review-run post scripts
# ============================================================================

import numpy as np
import pytest

from cruvet import measure, review
from test_measure import T, VDD, reading_plan, schedule, synthesize


def with_phases(record, frames, aborts=()):
    """Add trk and wide, and aborted frames (release, closure) to a record."""
    time = record["time"]
    record["trk"] = np.zeros_like(time)
    record["wide"] = np.zeros_like(time)
    for release, sampled, range_, _, _ in frames:
        record["trk"][(time >= release - 5 * T) & (time < sampled)] = VDD
        if range_ == 0:
            record["wide"][(time >= release - 5 * T) & (time < sampled + T)] = VDD
    for release, closure in aborts:
        record["rst"][(time >= release) & (time < closure)] = 0
        record["trk"][(time >= release - 5 * T) & (time < closure)] = VDD
    return record


def test_census_names_every_frame():
    plan = reading_plan(0, 2e-6, 1) + reading_plan(1, 250e-9, 2)
    frames, _ = schedule(plan)
    record = with_phases(synthesize(plan), frames)
    census = review.census(record, VDD)
    assert [(frame.range, frame.zero, frame.completed) for frame in census] == [
        (0, False, True), (0, True, True), (1, False, True), (1, True, True), (1, False, True), (1, True, True)]


def test_census_reads_an_abort_from_its_length():
    plan = reading_plan(1, 250e-9, 1)
    frames, stop = schedule(plan)
    release = stop - 15 * T
    record = with_phases(synthesize(plan), frames, aborts=[(release, release + 11 * T)])
    census = review.census(record, VDD)
    assert len(census) == 3
    last = census[-1]
    assert not last.completed and last.range == 2 and not last.zero


def test_open_range_refuses_a_frame_longer_than_any():
    assert review.open_range(10) == 2
    assert review.open_range(100) == 3
    with pytest.raises(measure.RecordError):
        review.open_range(30000)


def test_review_post_fails_without_a_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert review.main(["r4"]) == 1
    assert "review_r4.dat" in capsys.readouterr().err
    assert review.main(["nokit"]) == 2
