import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import loopgain  # noqa: E402
from pllmeas import MeasureError  # noqa: E402


def two_pole(frequency, dc=1000.0, first=1e5, second=80e6):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def write_gain(path, frequency, gain):
    with open(path, "w") as handle:
        handle.write(" frequency lr li\n")
        for f, g in zip(frequency, gain):
            handle.write(f" {f:.10e} {g.real:.10e} {g.imag:.10e}\n")


def expected_margin(dc=1000.0, first=1e5, second=80e6):
    frequency = np.logspace(3, 10, 200001)
    magnitude = np.abs(two_pole(frequency, dc, first, second))
    crossing = frequency[np.argmin(np.abs(magnitude - 1))]
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def test_margin_of_a_two_pole_loop(tmp_path):
    frequency = np.logspace(3, 10, 701)
    write_gain(tmp_path / "loop_0.55.dat", frequency, two_pole(frequency))
    points = loopgain.margins([str(tmp_path / "loop_0.55.dat")], "loop")
    assert points[0][0] == pytest.approx(0.55)
    assert points[0][1] == pytest.approx(expected_margin(), abs=0.3)
    assert 45 < points[0][1] < 70


def test_closed_loop_ratio_gives_the_same_margin(tmp_path):
    frequency = np.logspace(3, 10, 701)
    gain = two_pole(frequency)
    write_gain(tmp_path / "loop_0.35.dat", frequency, gain / (1 + gain))
    points = loopgain.margins([str(tmp_path / "loop_0.35.dat")], "loop", closed=True)
    assert points[0][1] == pytest.approx(expected_margin(), abs=0.3)
    # read as an open loop, the same file has no unity crossing of the right kind
    points = loopgain.margins([str(tmp_path / "loop_0.35.dat")], "loop")
    assert points[0][1] is None
    with pytest.raises(MeasureError):
        loopgain.worst_margin(points, 0.3, 0.4)


def test_closed_loop_ratio_must_be_a_follower(tmp_path):
    frequency = np.logspace(3, 10, 701)
    gain = two_pole(frequency)
    write_gain(tmp_path / "loop_0.55.dat", frequency, gain / (1 + gain))
    write_gain(tmp_path / "loop_0.95.dat", frequency, 1.5 * gain / (1 + gain))
    write_gain(tmp_path / "loop_0.25.dat", frequency, 0.5 * gain / (1 + gain))
    points = loopgain.margins(sorted(str(path) for path in tmp_path.glob("loop_*.dat")), "loop", closed=True)
    assert [point[1] is None for point in points] == [True, False, True]
    assert loopgain.worst_margin(points, 0.5, 0.6)[0] == pytest.approx(0.55)
    for low, high in ((0.2, 0.6), (0.5, 1.0)):
        with pytest.raises(MeasureError):
            loopgain.worst_margin(points, low, high)


def test_worst_margin_in_either_order(tmp_path):
    frequency = np.logspace(3, 10, 701)
    write_gain(tmp_path / "loop_0.45.dat", frequency, two_pole(frequency, second=40e6))
    write_gain(tmp_path / "loop_0.65.dat", frequency, two_pole(frequency, second=160e6))
    write_gain(tmp_path / "loop_0.85.dat", frequency, two_pole(frequency, second=10e6))
    paths = sorted(str(path) for path in tmp_path.glob("loop_*.dat"))
    for order in (paths, paths[::-1]):
        points = loopgain.margins(order, "loop")
        assert [point[0] for point in points] == pytest.approx([0.45, 0.65, 0.85])
        assert loopgain.worst_margin(points, 0.4, 0.7)[0] == pytest.approx(0.45)
        assert loopgain.worst_margin(points, 0.4, 0.9)[0] == pytest.approx(0.85)
    with pytest.raises(MeasureError):
        loopgain.worst_margin(points, 0.1, 0.2)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        loopgain.margins([], "loop")
    with pytest.raises(MeasureError):
        loopgain.margins([str(tmp_path / "loop_0.5.dat")], "loop")
    (tmp_path / "loop_0.5.dat").write_text(" frequency lr li\n 1e3 2.0\n 1e4 1.0 0.0\n")
    with pytest.raises(MeasureError):
        loopgain.margins([str(tmp_path / "loop_0.5.dat")], "loop")
    frequency = np.logspace(3, 10, 101)
    write_gain(tmp_path / "loop_high.dat", frequency, two_pole(frequency))
    with pytest.raises(MeasureError):
        loopgain.margins([str(tmp_path / "loop_high.dat")], "loop")


def test_tracking_span_and_worst_error():
    level = np.linspace(0, 1.2, 121)
    error = 0.05 * (0.7 - level)
    low, high = loopgain.tracking_span(level, [error], 0.01)
    assert (low, high) == pytest.approx((0.5, 0.9), abs=0.011)
    assert loopgain.worst_error(level, [error], 0.45, 0.65) * 1e3 == pytest.approx(12.5, abs=0.1)
    # the larger of two errors sets both figures, in either order
    other = -0.05 * (level - 0.6)
    for errors in ([error, other], [other, error]):
        assert loopgain.tracking_span(level, errors, 0.01) == pytest.approx((0.5, 0.8), abs=0.011)
        assert loopgain.worst_error(level, errors, 0.45, 0.65) * 1e3 == pytest.approx(12.5, abs=0.1)


def test_tracking_takes_the_longest_span():
    level = np.linspace(0, 1.0, 101)
    error = np.where((level > 0.1) & (level < 0.2), 0.0, 0.02)
    error = np.where((level > 0.4) & (level < 0.8), 0.0, error)
    assert loopgain.tracking_span(level, [error], 0.01) == pytest.approx((0.41, 0.79), abs=0.011)


def test_tracking_fails_when_lost_or_not_covered():
    level = np.linspace(0.3, 0.9, 61)
    with pytest.raises(MeasureError):
        loopgain.tracking_span(level, [np.full_like(level, 0.05)], 0.01)
    with pytest.raises(MeasureError):
        loopgain.worst_error(level, [np.zeros_like(level)], 0.2, 0.65)
    with pytest.raises(MeasureError):
        loopgain.tracking_span(level[::-1], [np.zeros_like(level)], 0.01)


def test_command_prints_figures_and_fails_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main(["margin", "loop", "--band", "0.4", "0.7"]) == 1
    frequency = np.logspace(3, 10, 701)
    write_gain(tmp_path / "loop_0.55.dat", frequency, two_pole(frequency))
    assert loopgain.main(["margin", "loop", "--band", "0.4", "0.7"]) == 0
    out = capsys.readouterr().out
    assert "pm_deg = " in out and "pm_at_v = 0.5500" in out
    margin = float(out.split("pm_deg = ")[1].split()[0])
    assert margin == pytest.approx(expected_margin(), abs=0.3)
