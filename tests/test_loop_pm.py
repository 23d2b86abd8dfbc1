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


def test_stair_frequencies_of_a_known_staircase():
    levels = [0.4, 0.6]
    step = 20e-12
    time = np.arange(0, loop_pm.T_START + 2 * loop_pm.STAIR, step)
    frequency = np.where(time < loop_pm.T_START + loop_pm.STAIR, 80e6, 112e6)
    phase = np.cumsum(frequency) * step
    waves = {"time": time, "v(vco_ck)": np.where(phase % 1 < 0.5, 1.2, 0.0)}
    measured = loop_pm.stair_frequencies(waves, levels, 1.2)
    assert measured == pytest.approx([80e6, 112e6], rel=2e-3)


def test_stair_frequencies_fail_on_a_stopped_ring():
    time = np.arange(0, loop_pm.T_START + loop_pm.STAIR, 50e-12)
    with pytest.raises(MeasureError):
        loop_pm.stair_frequencies({"time": time, "v(vco_ck)": np.zeros_like(time)}, [0.4], 1.2)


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
