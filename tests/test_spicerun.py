import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import spicerun  # noqa: E402
from pllmeas import MeasureError  # noqa: E402


def test_values_are_read_by_name():
    log = "icp_up_a = 1.0e-05\nicp_dn_a = 9.9e-06\n"
    assert spicerun.read_values(log, ["icp_dn_a", "icp_up_a"]) == {"icp_dn_a": 9.9e-06, "icp_up_a": 1.0e-05}


def test_missing_value_fails():
    with pytest.raises(MeasureError):
        spicerun.read_values("icp_up_a = 1e-5\n", ["icp_dn_a"])


def test_a_clean_deck_runs(tmp_path):
    log = spicerun.run_deck(str(tmp_path), "divider", "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n"
                            ".control\nop\nprint v(b)\n.endc\n.end\n")
    assert "0.75" in log or "7.5" in log


def test_a_deck_with_an_error_fails(tmp_path):
    with pytest.raises(MeasureError):
        spicerun.run_deck(str(tmp_path), "broken", "broken\nx1 a b nosuchcell\nv1 a 0 1\n"
                          ".control\nop\n.endc\n.end\n")


def test_report_prints_figures_then_fails_on_error(capsys):
    assert spicerun.report("bench", {"a_ns": 1.5}) == 0
    assert capsys.readouterr().out == "a_ns = 1.5000\n"
    assert spicerun.report("bench", {"a_ns": 1.5}, MeasureError("no edges")) == 1
    captured = capsys.readouterr()
    assert "a_ns = 1.5000" in captured.out and "bench: no edges" in captured.err
