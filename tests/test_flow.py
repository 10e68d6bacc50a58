import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
RUN = CASES / "run"
BASE = Path("sky130hd") / "lakhv_ctrl" / "base"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

KNOWN = {
    "violations": 28,
    "route_drc": 3,
    "antenna_nets": 2,
    "placement": 1,
    "slew_cap_fanout": 4,
    "timing_endpoints": 7,
    "gds_drc": 11,
    "setup_slack_slow_ns": 9.7542,
    "hold_slack_slow_ns": 0.2529,
    "setup_slack_fast_ns": 9.9827,
    "hold_slack_fast_ns": 0.1203,
}


@pytest.fixture
def run(tmp_path):
    work = tmp_path / "flow"
    shutil.copytree(RUN, work)
    return work


def slack_report(tmp_path, lines):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text("\n".join(["unit ns", *lines]) + "\n")
    return path


def test_known_run():
    figures = flow.read_figures(RUN)
    assert figures.keys() == KNOWN.keys()
    for name, value in KNOWN.items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name


def test_main_prints_figures(capsys):
    assert flow.main(["--no-run", "--work", str(RUN)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["violations"] == "28"
    assert lines["setup_slack_slow_ns"] == "9.7542"
    assert lines["hold_slack_fast_ns"] == "0.1203"


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_both_orders(tmp_path, reverse):
    setup_slow = ["setup slow 0.3000 a/D setup", "setup slow -0.5000 b/D setup"]
    hold_fast = ["hold fast 0.1200 c/D hold", "hold fast 0.0200 d/RESET_B removal"]
    if reverse:
        setup_slow.reverse()
        hold_fast.reverse()
    path = slack_report(tmp_path, [*setup_slow, "hold slow 0.25 e/D hold",
                                   "setup fast 9.98 f/D setup", *hold_fast])
    slacks = flow.read_slacks(path)
    assert slacks[("setup", "slow")] == -0.5
    assert slacks[("hold", "fast")] == 0.02
    assert slacks[("hold", "slow")] == 0.25
    assert slacks[("setup", "fast")] == 9.98


@pytest.mark.parametrize("case", ["corner_slack_short_line.rpt", "corner_slack_no_fast.rpt",
                                  "corner_slack_no_path.rpt", "corner_slack_ps.rpt",
                                  "corner_slack_garbled_number.rpt"])
def test_bad_slack_report_fails(case):
    with pytest.raises(flow.FlowError):
        flow.read_slacks(CASES / case)


def test_missing_slack_report_fails(run, capsys):
    (run / "reports" / BASE / "6_corner_slack.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.read_figures(run)
    assert flow.main(["--no-run", "--work", str(run)]) == 1
    assert capsys.readouterr().out == ""


def test_empty_slack_report_fails(tmp_path):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text("")
    with pytest.raises(flow.FlowError):
        flow.read_slacks(path)


def edit_metrics(run, file, change):
    path = run / "logs" / BASE / file
    metrics = json.loads(path.read_text())
    change(metrics)
    path.write_text(json.dumps(metrics))


@pytest.mark.parametrize("file, change", [
    ("5_2_route.json", lambda metrics: metrics.pop("detailedroute__route__drc_errors")),
    ("5_2_route.json", lambda metrics: metrics.update({"detailedroute__antenna__violating__nets": 1.5})),
    ("5_3_fillcell.json", lambda metrics: metrics.update({"design__violations": -1})),
    ("6_report.json", lambda metrics: metrics.update({"finish__timing__drv__max_cap": "none"})),
    ("6_report.json", lambda metrics: metrics.pop("finish__timing__drv__hold_violation_count")),
])
def test_bad_metrics_fail(run, file, change):
    edit_metrics(run, file, change)
    with pytest.raises(flow.FlowError):
        flow.read_figures(run)


def test_garbled_metrics_fail(run):
    (run / "logs" / BASE / "6_report.json").write_text('{"finish__timing__drv__max_slew": 0,')
    with pytest.raises(flow.FlowError):
        flow.read_figures(run)


@pytest.mark.parametrize("text", ["", "eleven\n", "-1\n"])
def test_bad_drc_count_fails(run, text):
    (run / "reports" / BASE / "6_drc_count.rpt").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.read_figures(run)


def test_missing_drc_count_fails(run):
    (run / "reports" / BASE / "6_drc_count.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.read_figures(run)


def test_missing_derate_fails(run):
    sdc = run / "results" / BASE / "6_final.sdc"
    sdc.write_text(sdc.read_text().replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(flow.FlowError):
        flow.read_figures(run)
