# ============================================================================
# test_sequencer_flow.py   tests of the sequencer flow's report readers
# ============================================================================

import json
from pathlib import Path

import pytest

from lonbit.bench import sequencer_flow as flow

CASES = Path(__file__).parent / "cases" / "sequencer_flow"
SLOW = (CASES / "timing_slow.log").read_text()

WRITE_PATH = ("write_launch$_DFF_PN0_/Q", "write_wordline$_DFF_NN0_/D")
SAE_PATH = ("read_launch$_DFF_PN0_/Q", "sae$_DFF_NN0_/D")
SAE_ROW = ("read_launch$_DFF_PN0_/Q (sky130_fd_sc_hd__dfrtn_1) "
           "sae$_DFF_NN0_/D (sky130_fd_sc_hd__dfrtn_1)    {}\n")

# ----------------------------------------------------------------------------
# Timing log
# ----------------------------------------------------------------------------


def test_known_answer():
    setup, hold, paths = flow.corner_figures(SLOW)
    assert setup == -0.123
    assert hold == 0.041
    assert paths[("rise_fall", "setup")][WRITE_PATH] == -0.123
    assert paths[("rise_fall", "setup")][SAE_PATH] == 0.085
    assert paths[("fall_rise", "setup")][("sae$_DFF_NN0_/Q", "sae")] == 0.068
    assert len(paths[("rise_fall", "setup")]) == 3
    assert len(paths[("fall_rise", "setup")]) == 3
    assert len(paths[("fall_rise", "hold")]) == 1


@pytest.mark.parametrize("first, second", [("0.085", "-0.020"), ("-0.020", "0.085")])
def test_repeated_pair_keeps_its_worst_slack(first, second):
    marker = "half_period rise_fall hold\n"
    text = SLOW.replace(marker, SAE_ROW.format(first) + SAE_ROW.format(second) + marker)
    paths = flow.read_half_period(text)
    assert paths[("rise_fall", "setup")][SAE_PATH] == -0.020


def test_half_period_path_below_the_worst_slack_fails():
    text = SLOW.replace("worst slack max -0.123", "worst slack max -0.100")
    with pytest.raises(flow.FlowError, match="below the worst setup slack"):
        flow.corner_figures(text)


@pytest.mark.parametrize("name, message", [
    ("timing_garbled.log", "not a number"),
    ("timing_stray_line.log", "unparsed line"),
    ("timing_no_section.log", "fall_rise hold"),
    ("timing_no_worst.log", "no worst slack min"),
])
def test_broken_timing_log_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.read_timing(CASES / name)


def test_missing_timing_log_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no such file"):
        flow.read_timing(tmp_path / "timing_slow.log")


def test_second_worst_slack_line_fails():
    text = SLOW.replace("worst slack max -0.123\n", "worst slack max -0.123\nworst slack max 0.200\n")
    with pytest.raises(flow.FlowError, match="second worst slack max"):
        flow.read_worst_slack(text)


def test_untimed_design_fails():
    with pytest.raises(flow.FlowError, match="not finite"):
        flow.read_worst_slack("worst slack max INF\nworst slack min INF\n")


def test_empty_section_fails():
    start = SLOW.index("half_period fall_rise hold")
    text = SLOW[:start] + "half_period fall_rise hold\nNo paths found.\n"
    with pytest.raises(flow.FlowError, match="no fall_rise path timed for hold"):
        flow.read_half_period(text)

# ----------------------------------------------------------------------------
# Route report
# ----------------------------------------------------------------------------


def route_folder(folder, report, metric):
    (folder / flow.ROUTE_REPORT).parent.mkdir(parents=True)
    (folder / flow.ROUTE_REPORT).write_text(report)
    (folder / flow.ROUTE_METRICS).parent.mkdir(parents=True)
    (folder / flow.ROUTE_METRICS).write_text(json.dumps({flow.ROUTE_METRIC: metric}))
    return folder


def test_route_known_answer(tmp_path):
    report = (CASES / "route_drc_two.rpt").read_text()
    assert flow.read_route(route_folder(tmp_path, report, 2)) == 2


def test_clean_route_reads_zero(tmp_path):
    assert flow.read_route(route_folder(tmp_path, "", 0)) == 0


def test_route_report_and_metric_must_agree():
    report = (CASES / "route_drc_two.rpt").read_text()
    with pytest.raises(flow.FlowError, match="2 violations and the metrics 0"):
        flow.count_route_violations(report, {flow.ROUTE_METRIC: 0})
    with pytest.raises(flow.FlowError, match="no integer"):
        flow.count_route_violations(report, {})


def test_garbled_route_report_fails():
    report = (CASES / "route_drc_garbled.rpt").read_text()
    with pytest.raises(flow.FlowError, match="unparsed line"):
        flow.count_route_violations(report, {flow.ROUTE_METRIC: 1})


def test_missing_route_report_fails(tmp_path):
    route_folder(tmp_path, "", 0)
    (tmp_path / flow.ROUTE_REPORT).unlink()
    with pytest.raises(flow.FlowError, match="no such file"):
        flow.read_route(tmp_path)

# ----------------------------------------------------------------------------
# Configuration, table and run folder
# ----------------------------------------------------------------------------


def test_corner_libraries_of_the_flow():
    libraries = flow.corner_libraries(flow.CONFIG.read_text())
    assert libraries == {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
                         "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def test_missing_corner_library_fails():
    text = "export SLOW_LIB_FILES = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib\n"
    with pytest.raises(flow.FlowError, match="no Liberty for fast"):
        flow.corner_libraries(text)


def test_table_lists_worst_path_first():
    figures = {"slow": flow.corner_figures(SLOW)}
    lines = flow.path_table(figures).splitlines()
    assert lines[0].split() == ["corner", "edges", "check", "slack_ns", "startpoint", "endpoint"]
    assert lines[1].split() == ["slow", "rise_fall", "setup", "-0.123", *WRITE_PATH]
    assert len(lines) == 1 + 3 + 2 + 3 + 1


def test_foreign_work_folder_is_kept(tmp_path):
    work = tmp_path / "orfs"
    work.mkdir()
    (work / "notes.txt").write_text("kept\n")
    with pytest.raises(flow.FlowError, match="another run"):
        flow.fresh_folder(work)
    assert (work / "notes.txt").is_file()


def test_own_work_folder_is_emptied(tmp_path):
    work = flow.fresh_folder(tmp_path / "orfs")
    (work / "stale.odb").write_text("old\n")
    flow.fresh_folder(work)
    assert sorted(path.name for path in work.iterdir()) == [flow.MARKER]


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 1
    assert "no run folder" in capsys.readouterr().err
