import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import lockdet  # noqa: E402
from pllmeas import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
BASE = os.path.join("ihp-sg13g2", "lockdet", "base")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def flow_copy(tmp_path):
    work = tmp_path / "flow"
    shutil.copytree(os.path.join(CASES, "lockdet_flow"), work)
    return work


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# self-checking bench

def test_bench_counts_misses():
    assert lockdet.bench_result(read_case("lockdet_bench.log")) == 2


def test_bench_all_ok():
    text = "case a: ok\ncase b: ok rise after 48.2 cycles\nfailures = 0\n"
    assert lockdet.bench_result(text) == 0


@pytest.mark.parametrize("failures", ["1", "3"])
def test_bench_failures_that_disagree_with_the_cases(failures):
    text = read_case("lockdet_bench.log").replace("failures = 2", f"failures = {failures}")
    with pytest.raises(MeasureError):
        lockdet.bench_result(text)


@pytest.mark.parametrize("text", [
    "case a: ok\n",
    "failures = 0\n",
    "case a: ok\nfailures = none\n",
    "case a: ok\nfailures = 0\nfailures = 0\n",
    "",
])
def test_bench_missing_or_garbled(text):
    with pytest.raises(MeasureError):
        lockdet.bench_result(text)


# figures by corner

FIGURES = """case ref_lost_low_tt: ok
ref_loss_fall_ns tt = 131.808
ref_loss_fall_ns tt = 66.266
ref_loss_fall_ns slow = 119.223
ref_loss_fall_ns slow = 64.684
ref_loss_fall_ns fast = 143.649
ref_loss_fall_ns fast = 68.144
pulse_ready_margin_us slow = 1.0629
pulse_ready_margin_us tt = 1.1042
pulse_ready_margin_us fast = 1.2084
failures = 0
"""


def test_ref_loss_worst_is_the_latest_fall():
    assert lockdet.worst_ref_loss(FIGURES) == 143.649
    values = lockdet.corner_figures(FIGURES, "ref_loss_fall_ns")
    assert values == {"tt": [131.808, 66.266], "slow": [119.223, 64.684], "fast": [143.649, 68.144]}


@pytest.mark.parametrize("first, second", [("131.808", "281.5"), ("281.5", "131.808")])
def test_ref_loss_worst_in_either_order(first, second):
    text = FIGURES.replace("tt = 131.808", f"tt = {first}").replace("tt = 66.266", f"tt = {second}")
    assert lockdet.worst_ref_loss(text) == 281.5


def test_pulse_margin_is_the_least():
    assert lockdet.worst_pulse_margin(FIGURES) == 1.0629


@pytest.mark.parametrize("slow, fast", [("0.2500", "1.2084"), ("1.2084", "0.2500"), ("-0.3000", "1.2084")])
def test_pulse_margin_in_either_order(slow, fast):
    text = FIGURES.replace("slow = 1.0629", f"slow = {slow}").replace("fast = 1.2084", f"fast = {fast}")
    assert lockdet.worst_pulse_margin(text) == min(float(slow), float(fast))


@pytest.mark.parametrize("old, new", [
    ("ref_loss_fall_ns fast = 143.649\nref_loss_fall_ns fast = 68.144\n", ""),
    ("ref_loss_fall_ns slow = 119.223", "ref_loss_fall_ns slow = none"),
    ("ref_loss_fall_ns slow = 119.223", "ref_loss_fall_ns slow = nan"),
    ("ref_loss_fall_ns slow = 119.223", "ref_loss_fall_ns = 119.223"),
    ("ref_loss_fall_ns slow = 119.223", "ref_loss_fall_ns typical = 119.223"),
])
def test_ref_loss_missing_or_garbled(old, new):
    assert old in FIGURES
    with pytest.raises(MeasureError):
        lockdet.worst_ref_loss(FIGURES.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("pulse_ready_margin_us tt = 1.1042\n", ""),
    ("pulse_ready_margin_us fast = 1.2084", "pulse_ready_margin_us fast = none"),
    ("pulse_ready_margin_us fast = 1.2084", "pulse_ready_margin_us fast = 1.2e0"),
])
def test_pulse_margin_missing_or_garbled(old, new):
    assert old in FIGURES
    with pytest.raises(MeasureError):
        lockdet.worst_pulse_margin(FIGURES.replace(old, new))


# reset test

def test_reset_unknown_case():
    found, line = lockdet.reset_case(read_case("lockdet_reset.log"))
    assert found == 1
    assert line.startswith("case ref_running_fb_stopped:")


def test_reset_high_in_hold_counts():
    text = read_case("lockdet_reset.log").replace("unknown_outputs = 1", "unknown_outputs = 0")
    assert lockdet.reset_case(text)[0] == 0
    assert lockdet.reset_case(text.replace("high_in_hold = 0", "high_in_hold = 1"))[0] == 1


@pytest.mark.parametrize("old, new", [
    ("unknown_outputs = 1\n", ""),
    ("high_in_hold = 0\n", ""),
    ("case ref_running_fb_stopped", "ref_running_fb_stopped"),
    ("unknown_outputs = 1", "unknown_outputs = x"),
])
def test_reset_missing_or_garbled(old, new):
    text = read_case("lockdet_reset.log")
    assert old in text
    with pytest.raises(MeasureError):
        lockdet.reset_case(text.replace(old, new))


# flow reports

def test_flow_figures(tmp_path):
    results = lockdet.flow_figures(flow_copy(tmp_path))
    assert results == {"route_violations": 0, "setup_slack_slow_ns": 19.3372, "hold_slack_slow_ns": 0.5518,
                       "setup_slack_fast_ns": 20.0953, "hold_slack_fast_ns": 0.0916}


def test_flow_negative_slack_and_violations(tmp_path):
    work = flow_copy(tmp_path)
    rewrite(work / "reports" / BASE / "6_corner_slack.rpt", "hold_slack_fast_ns = 0.0916",
            "hold_slack_fast_ns = -0.0916")
    rewrite(work / "logs" / BASE / "6_report.json", "0.0916049", "-0.0916049")
    rewrite(work / "logs" / BASE / "5_2_route.json", '"detailedroute__route__drc_errors": 0',
            '"detailedroute__route__drc_errors": 7')
    results = lockdet.flow_figures(work)
    assert results["hold_slack_fast_ns"] == -0.0916
    assert results["route_violations"] == 7


@pytest.mark.parametrize("slow, fast", [("19.3372", "20.0953"), ("20.0953", "19.3372")])
def test_flow_worst_corner_either_way(tmp_path, slow, fast):
    work = flow_copy(tmp_path)
    report = work / "reports" / BASE / "6_corner_slack.rpt"
    rewrite(report, "setup_slack_slow_ns = 19.3372", f"setup_slack_slow_ns = {slow}")
    rewrite(report, "setup_slack_fast_ns = 20.0953", f"setup_slack_fast_ns = {fast}")
    results = lockdet.flow_figures(work)
    assert results["setup_slack_slow_ns"] == float(slow)
    assert results["setup_slack_fast_ns"] == float(fast)


def test_flow_corner_report_against_the_flow(tmp_path):
    work = flow_copy(tmp_path)
    rewrite(work / "logs" / BASE / "6_report.json", "19.3372", "9.6686")
    with pytest.raises(MeasureError):
        lockdet.flow_figures(work)


@pytest.mark.parametrize("path, old, new", [
    (("reports", "6_corner_slack.rpt"), "hold_slack_slow_ns = 0.5518\n", ""),
    (("reports", "6_corner_slack.rpt"), "setup_slack_fast_ns = 20.0953", "setup_slack_fast_ns = inf"),
    (("logs", "5_2_route.json"), '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "0"'),
    (("logs", "5_2_route.json"), '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc": 0'),
    (("logs", "6_report.json"), "finish__timing__hold__ws", "finish__timing__hold"),
    (("logs", "6_report.json"), "{", "{{"),
])
def test_flow_missing_or_garbled(tmp_path, path, old, new):
    work = flow_copy(tmp_path)
    rewrite(work / path[0] / BASE / path[1], old, new)
    with pytest.raises(MeasureError):
        lockdet.flow_figures(work)


@pytest.mark.parametrize("path", [("reports", "6_corner_slack.rpt"), ("logs", "5_2_route.json"),
                                  ("logs", "6_report.json")])
def test_flow_missing_report(tmp_path, path):
    work = flow_copy(tmp_path)
    os.remove(work / path[0] / BASE / path[1])
    with pytest.raises(MeasureError):
        lockdet.flow_figures(work)


# running tools

def test_run_failures(tmp_path):
    assert lockdet.run([sys.executable, "-c", "print('made')"], str(tmp_path), "ok.log", 30).strip() == "made"
    with pytest.raises(MeasureError):
        lockdet.run([sys.executable, "-c", "raise SystemExit(3)"], str(tmp_path), "exit.log", 30)
    with pytest.raises(MeasureError):
        lockdet.run(["no-such-tool-here"], str(tmp_path), "missing.log", 30)
    with pytest.raises(MeasureError):
        lockdet.run([sys.executable, "-c", "import time; time.sleep(5)"], str(tmp_path), "slow.log", 1)
