# ============================================================================
# test_crossings.py  Reading of the crossing runs' logs
# ============================================================================

from cruvet import crossings


def write_log(folder, name, lines):
    (folder / f"{name}.log").write_text("\n".join(lines) + "\n")


def summary(run):
    return [(verdict.figure, verdict.value, verdict.limit, verdict.status, verdict.missed)
            for verdict in crossings.verdicts(run)]


def test_figures_and_row_of_a_run(tmp_path):
    write_log(tmp_path, "loop.ss_lowrc", [
        "command: signoff sim benches/crossings.toml loop --corner ss_lowrc --samples 0 --schematic",
        "loop ss_lowrc: pm_rst_deg=87.7, gain_db=94.2..94.3, pm_deg=58.1",
        "row loop_pm, missed on the schematic: 58.1 deg (at least 60) at ss_lowrc",
        "status: 0",
    ])
    run = crossings.read_run(str(tmp_path), "loop", "ss_lowrc")
    assert run.figures == {"pm_rst_deg": "87.7", "gain_db": "94.2..94.3", "pm_deg": "58.1"}
    assert run.source == "schematic"
    assert not run.failed
    assert summary(run) == [("pm_deg", "58.1", "at least 60", "missed on the schematic", True)]


def test_a_failed_run_gives_no_figure(tmp_path):
    write_log(tmp_path, "supply.tt_avdd_hi", [
        "command: signoff sim benches/crossings.toml supply --corner tt_avdd_hi --samples 0",
        "supply tt_avdd_hi: ngspice: Error: unknown subckt: xmac, Simulation interrupted due to error!",
        "status: 1",
    ])
    run = crossings.read_run(str(tmp_path), "supply", "tt_avdd_hi")
    assert run.failed and not run.figures
    assert "unknown subckt" in run.errors[0]
    assert summary(run)[0][3:] == ("missing", True)


def test_a_figure_without_a_verdict_is_a_miss(tmp_path):
    write_log(tmp_path, "pd.ss_lowrc", ["pd ss_lowrc: ipd_na=12.3", "status: 0"])
    run = crossings.read_run(str(tmp_path), "pd", "ss_lowrc")
    assert summary(run)[0][4]


def test_a_run_never_made_is_missing(tmp_path):
    run = crossings.read_run(str(tmp_path), "keeper", "ff_hot_lv")
    assert run.failed
    assert all(missed for *_, missed in summary(run))


def test_keeper_targets():
    run = crossings.Run("keeper", "tt_dvdd_hi")
    run.figures = {"keep_we_mv": "223.6", "keep_forward_mv": "0..0.2", "keep_drift_mv": "0.4"}
    missed = {figure: miss for figure, *_, miss in summary(run)}
    assert missed == {"keep_we_mv": False, "keep_forward_mv": True, "keep_drift_mv": False}


def test_shown_values():
    assert crossings.shown("94.273..94.273") == "94.273"
    assert crossings.shown("89.007..89.008") == "89.007 to 89.008"
    assert crossings.shown(None) == "**missing**"
