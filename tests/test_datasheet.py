# ============================================================================
# test_datasheet.py  Specification table of the datasheet
# ============================================================================

import pytest

from cruvet import datasheet
from cruvet.measure import RecordError

ROW = {"name": "hold", "figure": "hold.error_mv", "max": 2, "unit": "mV", "about": "Hold", "config": "cruvet"}


def values(*pairs):
    return [{"row": "hold", "where": where, "value": str(value), "unit": "mV", "config": "cruvet"}
            for where, value in pairs]


def test_table_takes_least_typical_and_greatest_in_any_order():
    for pairs in ((("tt", 1.036), ("ss_cold", 0.635), ("ff_hot", 1.387)),
                  (("ff_hot", 1.387), ("tt", 1.036), ("ss_cold", 0.635))):
        text = datasheet.table([ROW], values(*pairs), "a run")
        assert "| Hold | at most 2 | 0.635 | 1.036 | 1.387 | mV | transistors, every block extracted | met |" in text


def test_table_marks_a_miss_and_an_unmeasured_row():
    assert "| missed |" in datasheet.table([ROW], values(("tt", 2.5)), "a run")
    assert "not measured" in datasheet.table([ROW], [], "a run")


def test_table_needs_a_known_bench():
    with pytest.raises(RecordError):
        datasheet.table([dict(ROW, figure="other.x")], values(("tt", 1.0)), "a run")


def test_splice_needs_the_markers():
    document = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    assert datasheet.splice(document, "new") == f"head\n{datasheet.BEGIN}\nnew\n{datasheet.END}\ntail\n"
    with pytest.raises(RecordError):
        datasheet.splice("no markers", "new")


def test_parameter_table_needs_every_parameter():
    full = {name: 1.0 for name, _, _ in datasheet.PARAMETERS}
    full["range0"] = [(-2.0, 40.5, 1.0), (2.0, 39.5, -1.0)]
    text = datasheet.parameter_table({"tt": full, "ff_hot": dict(full, cf5_pf=4.9)})
    assert "| C_f of the 5 pF ranges | pF | 1 | 4.9 |" in text
    assert "| -2 | 40.5 | 1 | 40.5 | 1 |" in text
    with pytest.raises(RecordError):
        datasheet.parameter_table({"tt": {"cf5_pf": 5.0}})
    with pytest.raises(RecordError):
        datasheet.parameter_table({"tt": full, "ff_hot": dict(full, range0=[(-2.0, 40.5, 1.0)])})


def test_read_parameters_takes_range0_lines(tmp_path):
    path = tmp_path / "tt.params"
    path.write_text("# made by a test\ncf5_pf 5.0\nrange0 -0.5 40.1 0.2\nrange0 0.5 39.9 -0.2\n")
    values = datasheet.read_parameters(path)
    assert values["cf5_pf"] == 5.0 and values["range0"] == [(-0.5, 40.1, 0.2), (0.5, 39.9, -0.2)]
    path.write_text("cf5_pf 5.0 6.0\n")
    with pytest.raises(RecordError):
        datasheet.read_parameters(path)


def test_block_run_figures_of_the_model_bench_name_the_transistors():
    row = dict(ROW, name="window", figure="model.window_error_mv", max=10)
    entries = [dict(entry, row="window") for entry in values(("tt", 4.9))]
    assert "| transistors, extracted blocks, block run | met |" in datasheet.table([row], entries, "a run")
