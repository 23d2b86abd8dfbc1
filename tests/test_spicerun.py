import os
import re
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


class FakeCorner:
    name = "tt"
    header = "/run/header.spice"
    netlist = "/run/cells.spice"
    options = "method=gear"

    def __init__(self, folder=""):
        self.folder = folder


def test_parameter_include_has_the_corner_and_every_parameter():
    text = spicerun.parameter_include(FakeCorner(), {"vlock": 0.5486, "tstop": 2.17e-7})
    lines = text.splitlines()
    assert ".include /run/header.spice" in lines and ".include /run/cells.spice" in lines
    assert ".param vlock=0.5486" in lines and ".param tstop=2.17e-07" in lines


def test_parameter_include_refuses_a_garbled_name():
    with pytest.raises(MeasureError):
        spicerun.parameter_include(FakeCorner(), {"v lock": 0.5})


def test_a_missing_bench_fails(tmp_path):
    with pytest.raises(MeasureError):
        spicerun.run_bench(FakeCorner(str(tmp_path)), "no_such_bench", {})


def test_more_netlists_follow_the_cells():
    lines = spicerun.parameter_include(FakeCorner(), {}, ["spice/pll.spice"]).splitlines()
    top = ".include " + os.path.join(spicerun.ROOT, "spice", "pll.spice")
    assert lines.index(top) > lines.index(".include /run/cells.spice")


def test_every_loop_pm_deck_reads_its_include():
    for bench in ("loop_pm_tune", "loop_pm_pump", "loop_pm_delay", "loop_pm_ac", "pll_lock"):
        with open(os.path.join(spicerun.ROOT, "benches", bench + ".sp")) as handle:
            assert f".include {bench}.inc" in handle.read()


def test_a_cosimulation_that_did_not_load_is_an_error():
    for line in ("lockdet.vvp: Unable to open input file.",
                 "Instance: a.xpll.xlockdet.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0."):
        assert spicerun.ERRORS.search("Circuit: pll_lock\n" + line + "\n")
    assert not spicerun.ERRORS.search("Reducing trtol to 1 for xspice 'A' devices\n")


def test_a_deck_can_ease_the_include_s_reltol(tmp_path):
    # benches set their own reltol after the include, and ngspice keeps the last one
    corner = FakeCorner(str(tmp_path))
    corner.options = "method=gear reltol=1e-4"
    include = spicerun.parameter_include(corner, {}).replace(".include /run/header.spice\n", "")
    include = include.replace(".include /run/cells.spice\n", "")
    (tmp_path / "eased.inc").write_text(include)
    log = spicerun.run_deck(str(tmp_path), "eased", "eased\n.include eased.inc\n.options reltol=1e-3\n"
                            "v1 a 0 1\nr1 a 0 1k\n.control\nop\noption\n.endc\n.end\n")
    assert re.search(r"reltol\s+\(current\)\s+=\s+0\.001\b", log)
    assert re.search(r"Integration Method = GEAR", log)
