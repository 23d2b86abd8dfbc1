import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import spo  # noqa: E402
from pllmeas import MeasureError  # noqa: E402


def test_pump_currents_in_amperes():
    up, down = spo.pump_currents("icp_up_ua = 10.12\nicp_dn_ua = 9.87\nmismatch_pct = 2.5\n")
    assert up == pytest.approx(10.12e-6)
    assert down == pytest.approx(9.87e-6)


def test_missing_current_fails():
    with pytest.raises(MeasureError, match="icp_dn_ua"):
        spo.pump_currents("icp_up_ua = 10.12\n")


def test_current_in_amperes_fails():
    with pytest.raises(MeasureError, match="not a pump current"):
        spo.pump_currents("icp_up_ua = 1.012e-05\nicp_dn_ua = 9.87\n")


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert spo.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_missing_log_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert spo.main([]) == 1
    assert "run.log" in capsys.readouterr().err


def test_unknown_corner_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    (tmp_path / "run.log").write_text("icp_up_ua = 10.1\nicp_dn_ua = 10.2\n")
    assert spo.main([]) == 1
    assert "pll_params_nokit.svh" in capsys.readouterr().err
