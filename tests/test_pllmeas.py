import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pllmeas  # noqa: E402
from pllmeas import MeasureError  # noqa: E402



def write_bias_step(path):
    """A bias.dat as the bias decks write it: en rises at 200 ns, ib settles as 1 - exp(-t/50 ns) to 10 uA."""
    time = np.linspace(0, 1.5e-6, 151)
    en = np.where(time < 0.2e-6, 0.0, 1.2)
    ib = np.where(time < 0.2e-6, 0.0, 10e-6 * (1 - np.exp(-(time - 0.2e-6) / 50e-9)))
    ib[-1] = 10e-6
    hold = np.where(time < 0.35e-6, 1.2, 0.0)
    with open(path, "w") as handle:
        handle.write(" time v(en) v(vdd) v(hold) ib\n")
        for row in zip(time, en, np.full_like(time, 1.2), hold, ib):
            handle.write(" " + " ".join("%.8e" % value for value in row) + "\n")
    return str(path)


def square(frequency, duty, stop, step=10e-12, delay=0.0, vdd=1.2, edge=50e-12):
    """A trapezoid clock with finite edges, sampled on a fixed step."""
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    value = np.where(phase < duty, vdd, 0.0)
    value = np.where(time < delay, 0.0, value)
    kernel = max(1, int(edge / step))
    value = np.convolve(value, np.ones(kernel) / kernel, mode="same")
    return time, value


# edges

def test_crossings_rise_and_fall_are_not_swapped():
    time = np.array([0, 1, 2, 3, 4], dtype=float)
    value = np.array([0, 1, 0, 1, 0], dtype=float)
    assert pllmeas.crossings(time, value, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert pllmeas.crossings(time, value, 0.5, "fall") == pytest.approx([1.5, 3.5])


def test_crossing_interpolates():
    assert pllmeas.first_crossing([0, 10], [0, 1], 0.25) == pytest.approx(2.5)


def test_crossing_missing_fails():
    with pytest.raises(MeasureError):
        pllmeas.first_crossing([0, 1, 2], [0, 0.1, 0.2], 0.5)


def test_bad_edge_name_fails():
    with pytest.raises(MeasureError):
        pllmeas.crossings([0, 1], [0, 1], 0.5, "up")


# windows and lock time

def test_window_frequency_known_clock():
    time, value = square(48e6, 0.5, 3e-6)
    edges = pllmeas.crossings(time, value, 0.6)
    assert pllmeas.window_frequency(edges, 1e-6, 1e-6) == pytest.approx(48e6, rel=2e-5)


def test_frequency_error_catches_a_factor_of_two():
    edges = np.arange(0, 3e-6, 1 / 96e6)
    assert pllmeas.frequency_error_ppm(edges, 48e6, 1e-6, 1e-6) == pytest.approx(1e6, rel=1e-3)


def test_frequency_error_is_a_size_for_slow_and_fast_clocks():
    slow = np.arange(0, 3e-6, 1 / (48e6 * (1 - 1e-3)))
    fast = np.arange(0, 3e-6, 1 / (48e6 * (1 + 1e-3)))
    assert pllmeas.frequency_error_ppm(slow, 48e6, 1e-6, 1e-6) == pytest.approx(1000, rel=1e-2)
    assert pllmeas.frequency_error_ppm(fast, 48e6, 1e-6, 1e-6) == pytest.approx(1000, rel=1e-2)


def chirp_edges(t_settle, stop, f_start=40e6, target=48e6):
    """Rising edges of a clock whose frequency ramps linearly to target at t_settle, then holds."""
    edges = []
    time = 0.0
    while time < stop:
        frequency = target if time >= t_settle else f_start + (target - f_start) * time / t_settle
        time += 1 / frequency
        edges.append(time)
    return np.array(edges)


def test_lock_time_of_a_ramp_settling_at_3us():
    edges = chirp_edges(3e-6, 8e-6)
    locked = pllmeas.lock_time(edges, 48e6, 500, 1e-6, 0.0, 8e-6)
    # a window that ends in the flat part averages the ramp's tail: it is within 500 ppm
    # (24 kHz) once it holds under 134 ns of a ramp of 8 MHz in 3 us
    assert 2.85e-6 < locked < 2.92e-6


def test_lock_time_counts_from_enable():
    edges = chirp_edges(3e-6, 8e-6)
    assert pllmeas.lock_time(edges, 48e6, 500, 1e-6, 1e-6, 8e-6) == pytest.approx(
        pllmeas.lock_time(edges, 48e6, 500, 1e-6, 0.0, 8e-6) - 1e-6)


def test_lock_time_waits_for_a_late_excursion():
    edges = chirp_edges(1e-6, 8e-6)
    # a 2 ns phase step at 5 us disturbs the windows around it
    edges = np.where(edges > 5e-6, edges + 2e-9, edges)
    locked = pllmeas.lock_time(edges, 48e6, 500, 1e-6, 0.0, 8e-6)
    assert locked > 5e-6


def test_lock_time_none_when_never_settled():
    edges = np.arange(0, 8e-6, 1 / 47e6)
    assert pllmeas.lock_time(edges, 48e6, 500, 1e-6, 0.0, 8e-6) is None


def test_lock_time_none_without_edges():
    assert pllmeas.lock_time(np.array([]), 48e6, 500, 1e-6, 0.0, 8e-6) is None


# duty cycle

def test_duty_cycle_of_known_clocks():
    for duty in (0.45, 0.55):
        time, value = square(48e6, duty, 2e-6, step=5e-12)
        rises = pllmeas.crossings(time, value, 0.6, "rise")
        falls = pllmeas.crossings(time, value, 0.6, "fall")
        assert pllmeas.duty_cycle_pct(rises, falls, 0.5e-6, 1.9e-6) == pytest.approx(100 * duty, abs=0.1)


def test_duty_cycle_swapped_edges_read_the_complement():
    time, value = square(48e6, 0.45, 2e-6, step=5e-12)
    rises = pllmeas.crossings(time, value, 0.6, "rise")
    falls = pllmeas.crossings(time, value, 0.6, "fall")
    assert pllmeas.duty_cycle_pct(falls, rises, 0.5e-6, 1.9e-6) == pytest.approx(55, abs=0.1)


def test_duty_cycle_with_missing_edge_fails():
    rises = np.array([0, 1, 2, 3.0])
    falls = np.array([0.5, 2.5])
    with pytest.raises(MeasureError):
        pllmeas.duty_cycle_pct(rises, falls, 0, 3)


# averages

def test_mean_over_uneven_steps():
    time = np.array([0, 1, 1.5, 4])
    value = np.array([2, 2, 2, 2.0])
    assert pllmeas.mean_over(time, value, 0.5, 3.5) == pytest.approx(2)
    ramp = np.array([0, 1, 1.5, 4.0])
    assert pllmeas.mean_over(time, ramp, 0, 4) == pytest.approx(2)


def test_mean_over_outside_run_fails():
    with pytest.raises(MeasureError):
        pllmeas.mean_over([0, 1], [1, 1], 0, 2)


# settling

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 2e-6, 20001)
    value = 10e-6 * (1 - np.exp(-np.clip(time - 0.2e-6, 0, None) / 50e-9))
    expected = 50e-9 * math.log(10)
    assert pllmeas.settle_time(time, value, 0.2e-6) == pytest.approx(expected, rel=1e-2)


def test_settle_time_zero_when_already_there():
    time = np.linspace(0, 1, 11)
    assert pllmeas.settle_time(time, np.full(11, 5.0), 0.5) == 0.0


def test_settle_time_sees_a_late_dip():
    time = np.linspace(0, 1e-6, 1001)
    value = np.full(1001, 10e-6)
    value[700:710] = 1e-6
    assert pllmeas.settle_time(time, value, 0.0) == pytest.approx(0.709e-6, abs=2e-9)


def test_settle_time_of_dead_signal_fails():
    with pytest.raises(MeasureError):
        pllmeas.settle_time([0, 1, 2], [0, 0, 0], 0)


# phase margin

def second_order_loop(frequency, crossover, zero_ratio=4.6, delay=0.0):
    s = 2j * np.pi * frequency
    wz = 2 * np.pi * crossover / zero_ratio
    wp = 2 * np.pi * crossover * zero_ratio
    shape = (1 + s / wz) / (s * s * (1 + s / wp))
    sc = 2j * np.pi * crossover
    scale = 1 / abs((1 + sc / wz) / (sc * sc * (1 + sc / wp)))
    return scale * shape * np.exp(-s * delay)


def test_phase_margin_of_a_known_loop():
    frequency = np.logspace(4, 9, 2001)
    margin, crossover = pllmeas.phase_margin(frequency, second_order_loop(frequency, 1.35e6))
    expected = math.degrees(math.atan(4.6) - math.atan(1 / 4.6))
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossover == pytest.approx(1.35e6, rel=1e-2)


def test_phase_margin_loses_the_delay():
    frequency = np.logspace(4, 9, 2001)
    plain, _ = pllmeas.phase_margin(frequency, second_order_loop(frequency, 1.35e6))
    delayed, _ = pllmeas.phase_margin(frequency, second_order_loop(frequency, 1.35e6, delay=20.83e-9))
    assert plain - delayed == pytest.approx(360 * 1.35e6 * 20.83e-9, abs=0.3)


def test_phase_margin_without_crossing_fails():
    frequency = np.logspace(4, 9, 101)
    with pytest.raises(MeasureError):
        pllmeas.phase_margin(frequency, np.full(101, 0.5 + 0j))


# files

def test_read_wrdata_case(tmp_path):
    waves = pllmeas.read_wrdata(write_bias_step(tmp_path / "bias.dat"))
    assert set(waves) == {"time", "v(en)", "v(vdd)", "v(hold)", "ib"}
    assert waves["ib"][-1] == pytest.approx(10e-6)


def test_read_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text(" time v(a)\n 0 1\n 1e-9 x\n")
    with pytest.raises(MeasureError):
        pllmeas.read_wrdata(str(path))


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        pllmeas.read_wrdata(str(tmp_path / "none.dat"))


def test_read_raw_from_ngspice(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n"
                    ".control\nset filetype=binary\ntran 10p 5n\nwrite rc.raw v(a) v(b)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, check=True)
    waves = pllmeas.read_raw(str(tmp_path / "rc.raw"))
    assert waves["v(a)"][-1] == pytest.approx(1.0)
    assert waves["v(b)"][-1] == pytest.approx(1 - math.exp(-4), abs=0.02)


def test_read_raw_cut_short_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 10\n"
                     b"Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 16)
    with pytest.raises(MeasureError):
        pllmeas.read_raw(str(path))


def test_fallback_message_is_seen():
    assert pllmeas.operating_point_fell_back("Warning: ...\nNote: Transient op started\n")
    assert not pllmeas.operating_point_fell_back("Doing analysis at TEMP = 27.0\n")
