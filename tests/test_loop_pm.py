import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import loop_pm  # noqa: E402
import pllmeas  # noqa: E402
from pllmeas import MeasureError  # noqa: E402


def test_lock_point_interpolates_and_fails_outside():
    levels = [0.3, 0.4, 0.5, 0.6, 0.7]
    frequencies = np.array([56, 72, 88, 104, 120]) * 1e6
    assert loop_pm.lock_point(levels, frequencies) == pytest.approx(0.55)
    with pytest.raises(MeasureError):
        loop_pm.lock_point(levels, frequencies * 2)


def test_lock_point_of_levels_in_run_order():
    levels = [0.55, 0.35, 0.45, 0.75]
    frequencies = np.array([104, 72, 88, 136]) * 1e6
    assert loop_pm.lock_point(levels, frequencies) == pytest.approx(0.5)
    assert loop_pm.lock_point(levels[::-1], frequencies[::-1]) == pytest.approx(0.5)


def staircase_waves(frequencies, step=20e-12):
    """vco_ck square wave whose frequency changes at the staircase's level edges."""
    time = np.arange(0, loop_pm.T_FIRST + (len(frequencies) - 1) * loop_pm.STEP, step)
    index = np.clip(np.floor((time - loop_pm.T_FIRST) / loop_pm.STEP).astype(int) + 1, 0, len(frequencies) - 1)
    phase = np.cumsum(np.asarray(frequencies)[index]) * step
    return {"time": time, "v(vco_ck)": np.where(phase % 1 < 0.5, 1.2, 0.0)}


def test_stair_frequencies_of_a_known_staircase():
    known = [96e6, 80e6, 96e6, 112e6]
    measured = loop_pm.stair_frequencies(staircase_waves(known), [0.55, 0.5, 0.55, 0.6], 1.2)
    assert measured == pytest.approx(known, rel=2e-3)


def test_stair_frequencies_fail_on_a_stopped_ring():
    waves = staircase_waves([96e6, 80e6, 96e6, 112e6])
    waves["v(vco_ck)"] = np.where(waves["time"] > loop_pm.T_FIRST + loop_pm.STEP, 0.0, waves["v(vco_ck)"])
    with pytest.raises(MeasureError):
        loop_pm.stair_frequencies(waves, [0.55, 0.5, 0.55, 0.6], 1.2)


def test_stair_frequencies_fail_on_a_short_run():
    waves = staircase_waves([96e6, 80e6])
    with pytest.raises(MeasureError):
        loop_pm.stair_frequencies(waves, [0.55, 0.5, 0.55, 0.6], 1.2)


def test_windows_follow_the_deck_timing():
    windows = loop_pm.stair_windows(4)
    assert windows[0][1] == pytest.approx(loop_pm.T_FIRST)
    assert windows[3][1] == pytest.approx(loop_pm.T_FIRST + 3 * loop_pm.STEP)
    for start, stop in windows[1:]:
        assert stop - start == pytest.approx(loop_pm.STEP - loop_pm.SETTLE)
    params = loop_pm.tuning_params([0.35, 0.45, 0.55, 0.75])
    assert params["t0"] == loop_pm.T_FIRST and params["step"] == loop_pm.STEP and params["level3"] == 0.75
    with pytest.raises(MeasureError):
        loop_pm.tuning_params([0.4, 0.5])


def pump_values(up, down):
    return {"icp_up_low_a": up[0], "icp_up_a": up[1], "icp_up_high_a": up[2],
            "icp_dn_low_a": down[0], "icp_dn_a": down[1], "icp_dn_high_a": down[2]}


def test_headroom_takes_the_worse_side_of_each_current():
    values = pump_values([10.0e-6, 10.0e-6, 8.5e-6], [9.0e-6, 10.0e-6, 9.9e-6])
    assert loop_pm.headroom(values) == pytest.approx({"up_headroom_pct": 85.0, "down_headroom_pct": 90.0})
    swapped = pump_values([8.5e-6, 10.0e-6, 10.0e-6], [9.9e-6, 10.0e-6, 9.0e-6])
    assert loop_pm.headroom(swapped) == pytest.approx({"up_headroom_pct": 85.0, "down_headroom_pct": 90.0})


def test_headroom_fails_on_a_dead_pump():
    with pytest.raises(MeasureError):
        loop_pm.headroom(pump_values([1e-6, 0.0, 1e-6], [1e-6, 1e-6, 1e-6]))
    with pytest.raises(KeyError):
        loop_pm.headroom({"icp_up_a": 1e-5})


def test_feedback_delay_of_known_edges():
    step = 10e-12
    time = np.arange(0, 1e-6, step)
    vco = np.where((time * 96e6) % 1 < 0.5, 1.2, 0.0)
    vco_edges = np.arange(1, 96) / 96e6
    fb = np.zeros_like(time)
    current = np.zeros_like(time)
    for edge in vco_edges[::4]:
        fb[(time >= edge + 150e-12) & (time < edge + 150e-12 + 1 / 48e6)] = 1.2
        current[(time >= edge + 400e-12) & (time < edge + 3e-9)] = 10e-6
    waves = {"time": time, "v(vco_ck)": vco, "v(fb_ck)": fb, "i(vmeas)": current}
    assert loop_pm.feedback_delay(waves, 1.2, 10e-6) == pytest.approx(400e-12, abs=15e-12)


def test_feedback_delay_leaves_out_edges_before_start():
    step = 10e-12
    time = np.arange(0, 1e-6, step)
    vco = np.where((time * 96e6) % 1 < 0.5, 1.2, 0.0)
    fb = np.zeros_like(time)
    current = np.zeros_like(time)
    for edge in (np.arange(1, 96) / 96e6)[::4]:
        fb[(time >= edge + 150e-12) & (time < edge + 150e-12 + 1 / 48e6)] = 1.2
        late = 2e-9 if edge < 300e-9 else 400e-12
        current[(time >= edge + late) & (time < edge + 4e-9)] = 10e-6
    waves = {"time": time, "v(vco_ck)": vco, "v(fb_ck)": fb, "i(vmeas)": current}
    assert loop_pm.feedback_delay(waves, 1.2, 10e-6, start=300e-9) == pytest.approx(400e-12, abs=15e-12)
    assert loop_pm.feedback_delay(waves, 1.2, 10e-6) > 700e-12


def test_feedback_delay_without_down_pulses_fails():
    time = np.arange(0, 1e-6, 10e-12)
    square = np.where((time * 24e6) % 1 < 0.5, 1.2, 0.0)
    waves = {"time": time, "v(vco_ck)": square, "v(fb_ck)": square, "i(vmeas)": -1e-5 * np.ones_like(time)}
    with pytest.raises(MeasureError):
        loop_pm.feedback_delay(waves, 1.2, 10e-6)


def plan_loop(frequency, icp=10e-6, kvco=160e6):
    s = 2j * np.pi * frequency
    r, c1, c2 = 22e3, 24e-12, 1.2e-12
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    follower = -0.5 * np.ones_like(frequency, dtype=complex)
    return impedance, follower


def test_open_loop_of_the_planned_filter():
    frequency = np.logspace(3, 9, 3001)
    impedance, follower = plan_loop(frequency)
    gain = loop_pm.open_loop(frequency, impedance, follower, 10e-6, 160e6, 0.0)
    margin, crossover = pllmeas.phase_margin(frequency, gain)
    # at high frequency |G| = Icp R Kvco / (2 pi f N): 1.40 MHz, just below the pole at 5.8 MHz
    assert crossover == pytest.approx(1.35e6, rel=0.08)
    zero, pole = 1 / (2 * math.pi * 22e3 * 24e-12), (24 + 1.2) / (2 * math.pi * 22e3 * 24e-12 * 1.2e-12 * 1e12)
    expected = math.degrees(math.atan(crossover / zero) - math.atan(crossover / pole)) - 360 * crossover / 48e6
    assert margin == pytest.approx(expected, abs=0.5)


def test_four_times_the_pump_current_costs_margin():
    frequency = np.logspace(3, 9, 3001)
    impedance, follower = plan_loop(frequency)
    normal, _ = pllmeas.phase_margin(frequency, loop_pm.open_loop(frequency, impedance, follower, 10e-6, 160e6, 1e-9))
    wide, _ = pllmeas.phase_margin(frequency, loop_pm.open_loop(frequency, impedance, follower, 40e-6, 160e6, 1e-9))
    assert normal > 45 > wide


def test_pole_frequency_of_one_pole():
    frequency = np.logspace(5, 10, 501)
    follower = -0.4 / (1 + 1j * frequency / 80e6)
    assert loop_pm.pole_frequency(frequency, follower) == pytest.approx(80e6, rel=0.03)
