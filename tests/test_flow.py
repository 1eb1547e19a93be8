import json
import shutil
from pathlib import Path

import pytest

import flow
from flow import (ReportError, check_derates, corner_slacks, electrical_violations, figures,
                  route_violations)

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def work_folder(root, corners="corners_setup_worst.rpt"):
    reports = root / "reports" / flow.FOLDER
    logs = root / "logs" / flow.FOLDER
    results = root / "results" / flow.FOLDER
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "route_drc_three.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / corners, reports / "6_finish_corners.rpt")
    shutil.copy(CASES / "finish_excerpt.rpt", reports / "6_finish.rpt")
    (reports / "drt_antennas.log").write_text("net33 breaks the antenna rule\n")
    shutil.copy(CASES / "route_metrics.json", logs / "5_2_route.json")
    shutil.copy(CASES / "final_metrics.json", logs / "6_report.json")
    shutil.copy(CASES / "final_excerpt.sdc", results / "6_final.sdc")
    return root


# ROUTING DRC
def test_route_violations_counts_entries():
    assert route_violations(case("route_drc_three.rpt")) == 3


def test_clean_route_has_no_violations():
    assert route_violations("") == 0


def test_garbled_route_report_fails():
    with pytest.raises(ReportError):
        route_violations(case("route_drc_garbled.rpt"))


def test_route_detail_without_violation_fails():
    with pytest.raises(ReportError):
        route_violations("\tsrcs: net:net34 net:net33\n")


# ELECTRICAL RULES
def test_electrical_violations_known_answer():
    assert electrical_violations(case("finish_excerpt.rpt")) == {"slew": 2, "fanout": 0, "cap": 1}


def test_missing_electrical_count_fails():
    text = case("finish_excerpt.rpt").replace("max cap violation count 1\n", "")
    with pytest.raises(ReportError):
        electrical_violations(text)


def test_garbled_electrical_count_fails():
    text = case("finish_excerpt.rpt").replace("max slew violation count 2", "max slew violation count two")
    with pytest.raises(ReportError):
        electrical_violations(text)


# SLACK AT EACH CORNER
def test_setup_worst_is_picked():
    assert corner_slacks(case("corners_setup_worst.rpt")) == {"slow": 0.412, "fast": 0.199}


def test_hold_worst_is_picked():
    assert corner_slacks(case("corners_hold_worst.rpt")) == {"slow": 0.197, "fast": 0.105}


def test_negative_slack_stays_negative():
    assert corner_slacks(case("corners_negative.rpt")) == {"slow": -0.35, "fast": -0.042}


def test_corner_without_paths_fails():
    with pytest.raises(ReportError):
        corner_slacks(case("corners_no_fast_hold.rpt"))


def test_missing_corner_fails():
    text = case("corners_setup_worst.rpt").split("corner fast max")[0]
    with pytest.raises(ReportError):
        corner_slacks(text)


def test_repeated_corner_fails():
    text = case("corners_setup_worst.rpt")
    with pytest.raises(ReportError):
        corner_slacks(text + "\n" + text)


def test_row_without_table_header_fails():
    text = "corner slow max\nclk 5.189\n"
    with pytest.raises(ReportError):
        corner_slacks(text)


# DERATE
def test_derates_found():
    check_derates(case("final_excerpt.sdc"))


def test_missing_late_derate_fails():
    with pytest.raises(ReportError):
        check_derates(case("final_excerpt.sdc").replace("set_timing_derate -late 1.0500\n", ""))


# WHOLE READING
def test_figures_known_answer(tmp_path):
    result = figures(work_folder(tmp_path))
    assert result["violations"] == 3 + 1 + 3
    assert result["slack_slow_ns"] == pytest.approx(0.412)
    assert result["slack_fast_ns"] == pytest.approx(0.199)
    assert result["area_um2"] == pytest.approx(3667.27)
    assert result["die_area_um2"] == pytest.approx(11397.7)
    assert result["cells"] == 500


def test_route_count_disagreeing_with_metric_fails(tmp_path):
    root = work_folder(tmp_path)
    metrics = root / "logs" / flow.FOLDER / "5_2_route.json"
    values = json.loads(metrics.read_text())
    values["detailedroute__route__drc_errors"] = 0
    metrics.write_text(json.dumps(values))
    with pytest.raises(ReportError):
        figures(root)


def test_uncounted_antenna_report_fails(tmp_path):
    root = work_folder(tmp_path)
    metrics = root / "logs" / flow.FOLDER / "5_2_route.json"
    values = json.loads(metrics.read_text())
    values["detailedroute__antenna__violating__nets"] = 0
    metrics.write_text(json.dumps(values))
    with pytest.raises(ReportError):
        figures(root)


@pytest.mark.parametrize("missing", [
    "reports/{}/5_route_drc.rpt",
    "reports/{}/6_finish_corners.rpt",
    "reports/{}/6_finish.rpt",
    "reports/{}/drt_antennas.log",
    "logs/{}/6_report.json",
    "results/{}/6_final.sdc",
])
def test_missing_report_fails(tmp_path, missing):
    root = work_folder(tmp_path)
    (root / missing.format(flow.FOLDER)).unlink()
    with pytest.raises(ReportError):
        figures(root)


def test_garbled_metrics_fail(tmp_path):
    root = work_folder(tmp_path)
    (root / "logs" / flow.FOLDER / "6_report.json").write_text("{\"finish__design__die__area\": ")
    with pytest.raises(ReportError):
        figures(root)


def test_metric_that_is_no_number_fails(tmp_path):
    root = work_folder(tmp_path)
    metrics = root / "logs" / flow.FOLDER / "6_report.json"
    values = json.loads(metrics.read_text())
    values["finish__design__instance__area__stdcell"] = "N/A"
    metrics.write_text(json.dumps(values))
    with pytest.raises(ReportError):
        figures(root)


# FLOW RUN
def test_bench_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code != 0
    assert "=" not in capsys.readouterr().out


def test_failed_flow_fails(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\necho synthesis failed\nexit 2\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "RUN_SCRIPT", script)
    with pytest.raises(ReportError):
        flow.run_flow(tmp_path)
