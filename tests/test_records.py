# ============================================================================
# test_records.py  Readings of the model's ramp and transfer records
# ============================================================================

import pytest

from cruvet import records
from cruvet.measure import RecordError
from cruvet.modelbench import ModelFrame


def frame(start, held, zero=False, range_=1, settled=True):
    return ModelFrame(start=start, end=start + 11e-6, range=range_, zero=zero, valid=True,
                      settled=settled, over=False, held=held, current=0.0)


def test_stimulus_charge_over_steps():
    stimulus = records.Stimulus([(0.0, 1e-9), (10e-6, 3e-9)])
    assert stimulus.charge(5e-6, 15e-6) == pytest.approx(5e-6 * 1e-9 + 5e-6 * 3e-9)
    assert stimulus.charge(11e-6, 12e-6) == pytest.approx(1e-6 * 3e-9)


def test_readings_sign_and_error_at_both_signs():
    # range 1, release at 20.5 us, sample at 25.5 us, hold from 26.5 us
    for current in (100e-9, -100e-9):
        swing = current * 3e-6 / 5e-12 * 1.01
        frames = [frame(26.5e-6, 0.9 - swing - 0.01), frame(45.5e-6, 0.9 - 0.01, zero=True)]
        found = records.readings(frames, records.Stimulus([(0.0, current)]), (40e-12, 5e-12))
        assert len(found) == 1
        assert found[0].measured == pytest.approx(current * 1.01)
        assert found[0].error_pct == pytest.approx(1.0)
        assert found[0].time == pytest.approx(20.5e-6)


def test_readings_take_the_charge_of_each_frame():
    # the current steps between the signal and the zero frame
    stimulus = records.Stimulus([(0.0, 100e-9), (30e-6, 200e-9)])
    frames = [frame(26.5e-6, 0.9 - 100e-9 * 5e-6 / 5e-12), frame(45.5e-6, 0.9 - 200e-9 * 2e-6 / 5e-12, zero=True)]
    found = records.readings(frames, stimulus, (40e-12, 5e-12))
    assert found[0].applied == pytest.approx((100e-9 * 5e-6 - 200e-9 * 2e-6) / 3e-6)
    assert found[0].error_pct == pytest.approx(0.0, abs=1e-9)


def test_expected_range_and_transfer_points():
    assert records.expected_range(250e-9) == 1
    assert records.expected_range(-45.54e-9) == 2
    assert records.expected_range(100e-12) == 5
    assert records.expected_range(5e-6) == 0
    points = records.transfer_currents()
    assert points[0] == pytest.approx(100e-12) and max(points) < 4e-6
    assert any(point == pytest.approx(500e-9 * 1.03) for point in points)


def test_read_parameters_skips_range0_and_needs_feedback(tmp_path):
    path = tmp_path / "tt.params"
    path.write_text("# a test\ncf5_pf 5\ncf40_pf 40\nnoise_sample_uv 400\nrange0 -0.5 40.1 0.2\n")
    assert records.read_parameters(path) == {"cf5_pf": 5.0, "cf40_pf": 40.0, "noise_sample_uv": 400.0}
    quiet = records.quiet_copy(path, tmp_path)
    assert "noise_sample_uv 0" in quiet.read_text() and "range0 -0.5 40.1 0.2" in quiet.read_text()
    path.write_text("cf5_pf 5\n")
    with pytest.raises(RecordError):
        records.read_parameters(path)
