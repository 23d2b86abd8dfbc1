import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pll_lock  # noqa: E402
from pllmeas import MeasureError  # noqa: E402


def waves_of(edges, duty, current, t_enable=100e-9, stop=8.1e-6, step=20e-12, vdd=1.2):
    """A sampled clock rising on the given edges, with the given duty cycle, and a flat supply current."""
    time = np.arange(0, stop, step)
    clock = np.zeros_like(time)
    for first, second in zip(edges[:-1], edges[1:]):
        clock[(time >= first) & (time < first + duty * (second - first))] = vdd
    en = np.where(time >= t_enable, vdd, 0.0)
    return {"time": time, "v(clk_out)": clock, "v(en)": en, "i(vidd)": np.full_like(time, current)}


def settling_edges(t_settle, stop, target=48e6, start=30e6, t_enable=100e-9):
    edges, time = [], t_enable + 20e-9
    while time < stop:
        frequency = target if time >= t_settle else start + (target - start) * (time / t_settle)
        time += 1 / frequency
        edges.append(time)
    return np.array(edges)


def test_locked_clock():
    results = pll_lock.figures(waves_of(settling_edges(3.1e-6, 8.1e-6), 0.49, 600e-6), 1.2)
    assert 2.8 < results["lock_time_us"] < 3.0
    assert results["freq_error_ppm"] < 50
    assert results["duty_pct"] == pytest.approx(49, abs=0.2)
    assert results["idd_locked_ua"] == pytest.approx(600, rel=1e-6)


def test_clock_at_half_rate_never_locks():
    edges = np.arange(200e-9, 8.1e-6, 1 / 24e6)
    results = pll_lock.figures(waves_of(edges, 0.5, 300e-6), 1.2)
    assert results["lock_time_us"] == pytest.approx(8.0, abs=0.05)
    assert results["freq_error_ppm"] == pytest.approx(5e5, rel=1e-3)


def test_dead_clock_reports_the_run():
    results = pll_lock.figures(waves_of(np.array([]), 0.5, 10e-6), 1.2)
    assert results["lock_time_us"] == pytest.approx(8.0, abs=0.05)
    assert results["freq_error_ppm"] >= 1e6
    assert "duty_pct" not in results


def test_missing_enable_fails():
    waves = waves_of(settling_edges(3e-6, 8.1e-6), 0.5, 1e-4)
    waves["v(en)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        pll_lock.figures(waves, 1.2)


def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert pll_lock.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_ramp_counts_from_the_supply_reaching_1v08():
    edges = settling_edges(3.1e-6, 8.1e-6)
    waves = waves_of(edges, 0.5, 1e-4)
    settled = pll_lock.figures(waves, 1.2, ramp=0.0)
    ramped = pll_lock.figures(waves, 1.2, ramp=1e-6)
    assert ramped["lock_time_us"] == pytest.approx(settled["lock_time_us"] - 0.8, abs=0.02)


def test_ramp_at_low_supply_counts_from_its_top():
    waves = waves_of(settling_edges(3.1e-6, 8.1e-6), 0.5, 1e-4)
    at_top = pll_lock.figures(waves, 1.08, ramp=2e-6)
    at_tt = pll_lock.figures(waves, 1.2, ramp=2e-6)
    assert at_top["lock_time_us"] == pytest.approx(at_tt["lock_time_us"] - 0.2, abs=0.02)


def test_negative_ramp_fails(capsys):
    assert pll_lock.main(["--ramp=-1e-6"]) == 1
    assert "negative" in capsys.readouterr().err


def with_ready(waves, t_rise, t_fall=None, vdd=1.2):
    time = waves["time"]
    ready = np.where(time >= t_rise, vdd, 0.0)
    if t_fall is not None:
        ready[time >= t_fall] = 0.0
    waves["v(ready)"] = ready
    return waves


def test_ready_after_lock():
    waves = with_ready(waves_of(settling_edges(3.1e-6, 8.1e-6), 0.5, 1e-4), 4.0e-6)
    results = pll_lock.ready_figures(waves, 1.2, 100e-9, 2.9)
    assert results["ready_us"] == pytest.approx(3.9, abs=0.001)
    assert results["ready_after_lock_us"] == pytest.approx(1.0, abs=0.001)


def test_ready_before_lock_is_negative():
    waves = with_ready(waves_of(settling_edges(3.1e-6, 8.1e-6), 0.5, 1e-4), 2.0e-6)
    results = pll_lock.ready_figures(waves, 1.2, 100e-9, 2.9)
    assert results["ready_after_lock_us"] == pytest.approx(-1.0, abs=0.001)


def test_ready_counts_from_the_start_time():
    waves = with_ready(waves_of(settling_edges(3.1e-6, 8.1e-6), 0.5, 1e-4), 30e-9, 60e-9)
    waves["v(ready)"][waves["time"] >= 4.6e-6] = 1.2
    results = pll_lock.ready_figures(waves, 1.2, 100e-9, 2.9)
    assert results["ready_us"] == pytest.approx(4.5, abs=0.001)


def test_missing_ready_fails():
    with pytest.raises(MeasureError, match="v\\(ready\\)"):
        pll_lock.ready_figures(waves_of(settling_edges(3.1e-6, 8.1e-6), 0.5, 1e-4), 1.2, 100e-9, 2.9)


def test_ready_that_never_rises_fails():
    waves = with_ready(waves_of(settling_edges(3.1e-6, 8.1e-6), 0.5, 1e-4), 1.0)
    with pytest.raises(MeasureError, match="never rises"):
        pll_lock.ready_figures(waves, 1.2, 100e-9, 2.9)


def test_model_only_with_a_ramp_fails(capsys):
    assert pll_lock.main(["--ramp=1e-6", "--model-only"]) == 1
    assert "from enable" in capsys.readouterr().err
