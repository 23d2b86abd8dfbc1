import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pllmodel  # noqa: E402
from pllmeas import MeasureError  # noqa: E402


def clock(time, frequency_of, vdd=1.2):
    """Square wave whose frequency follows frequency_of(t), by integrating its phase."""
    phase = np.concatenate(([0.0], np.cumsum(frequency_of(time[:-1]) * np.diff(time))))
    return np.where((phase % 1.0) < 0.5, vdd, 0.0)


def staircase_waves(frequencies, step=5e-12):
    stop = pllmodel.tune_end(len(frequencies))
    time = np.arange(0, stop + step, step)

    slots = pllmodel.TUNE_SLOTS

    def frequency_of(t):
        index = np.clip(((t - slots[-1]) // pllmodel.TUNE_STEP + len(slots)).astype(int), len(slots),
                        len(frequencies) - 1)
        for number in range(len(slots) - 1, -1, -1):
            index = np.where(t < slots[number], number, index)
        return np.asarray(frequencies)[index]

    return {"time": time, "v(vco_ck)": clock(time, frequency_of)}


# tuning table

def test_staircase_reads_each_level():
    known = [130e6, 14.5e6, 17e6, 40e6, 60e6, 80e6, 104e6]
    table = pllmodel.tune_table(staircase_waves(known), pllmodel.TUNE_LEVELS, 1.2)
    assert table == pytest.approx(known, rel=2e-3)


def test_staircase_falling_levels_stay_in_order():
    known = [130e6, 17e6, 14.5e6, 104e6, 80e6, 60e6, 40e6]
    table = pllmodel.tune_table(staircase_waves(known), pllmodel.TUNE_LEVELS, 1.2)
    assert table == pytest.approx(known, rel=2e-3)


def test_stalled_ring_fails():
    waves = staircase_waves([160e6, 22e6, 30e6, 55e6, 80e6, 104e6, 128e6])
    late = waves["time"] > pllmodel.TUNE_SLOTS[-1] + 2 * pllmodel.TUNE_STEP
    waves["v(vco_ck)"][late] = 0.0
    with pytest.raises(MeasureError, match="does not run"):
        pllmodel.tune_table(waves, pllmodel.TUNE_LEVELS, 1.2)


def test_short_staircase_fails():
    waves = staircase_waves([160e6, 30e6, 55e6])
    with pytest.raises(MeasureError, match="ends early"):
        pllmodel.tune_table(waves, pllmodel.TUNE_LEVELS, 1.2)


# PFD reset

def pfd_waves(width_up, width_dn, icp_up, icp_dn, leak=0.2e-6, step=5e-12, vdd=1.2):
    time = np.arange(0, pllmodel.PFD_STOP, step)
    edges = 25.5e-9 + np.arange(3) / 24e6
    ref = np.zeros_like(time)
    up = np.full_like(time, leak)
    down = np.full_like(time, -leak)
    for edge in edges:
        ref[(time >= edge) & (time < edge + 20e-9)] = vdd
        up[(time >= edge + 0.3e-9) & (time < edge + 0.3e-9 + width_up)] += icp_up
        down[(time >= edge + 0.3e-9) & (time < edge + 0.3e-9 + width_dn)] += icp_dn
    # up current leaves through vmeas_u, so the ammeter reads it negative
    return {"time": time, "v(ref_ck)": ref, "i(vmeas_u)": -up, "i(vmeas_d)": down}


def test_reset_widths_from_charge():
    waves = pfd_waves(300e-12, 500e-12, 10e-6, 12e-6)
    width_up, width_dn = pllmodel.reset_widths(waves, 1.2, 10e-6, 12e-6)
    assert width_up == pytest.approx(300e-12, rel=0.03)
    assert width_dn == pytest.approx(500e-12, rel=0.03)


def test_reset_widths_swapped():
    waves = pfd_waves(500e-12, 300e-12, 12e-6, 10e-6)
    width_up, width_dn = pllmodel.reset_widths(waves, 1.2, 12e-6, 10e-6)
    assert width_up == pytest.approx(500e-12, rel=0.03)
    assert width_dn == pytest.approx(300e-12, rel=0.03)


def test_reversed_ammeter_fails():
    waves = pfd_waves(300e-12, 300e-12, 10e-6, 10e-6)
    waves["i(vmeas_u)"] = -waves["i(vmeas_u)"]
    with pytest.raises(MeasureError, match="up pulse"):
        pllmodel.reset_widths(waves, 1.2, 10e-6, 10e-6)


def test_missing_pump_vector_fails():
    waves = pfd_waves(300e-12, 300e-12, 10e-6, 10e-6)
    del waves["i(vmeas_d)"]
    with pytest.raises(MeasureError, match="no vector"):
        pllmodel.reset_widths(waves, 1.2, 10e-6, 10e-6)


# start

def start_waves(t_hold, t_ring, floor, vdd=1.2, step=20e-12):
    time = np.arange(0, pllmodel.START_STOP, step)
    en = np.where(time >= 20.5e-9, vdd, 0.0)
    hold = np.where(time < t_hold, vdd, 0.0)
    # first rise at t_ring, its period twice as long as the later ones
    clock = np.zeros_like(time)
    rises = [t_ring, t_ring + 2 / floor]
    while rises[-1] < time[-1]:
        rises.append(rises[-1] + 1 / floor)
    for first, second in zip(rises[:-1], rises[1:]):
        clock[(time >= first) & (time < (first + second) / 2)] = vdd
    return {"time": time, "v(en)": en, "v(hold)": hold, "v(vco_ck)": clock}


def test_start_figures():
    start, ring, floor = pllmodel.start_figures(start_waves(150e-9, 260e-9, 20e6), 1.2)
    assert start == pytest.approx(129.5e-9, abs=0.1e-9)
    assert ring == pytest.approx(110e-9, abs=0.1e-9)
    assert floor == pytest.approx(20e6, rel=2e-3)


def test_hold_that_never_falls_fails():
    with pytest.raises(MeasureError, match="never falls"):
        pllmodel.start_figures(start_waves(1.0, 260e-9, 20e6), 1.2)


def test_ring_that_never_starts_fails():
    with pytest.raises(MeasureError, match="never starts"):
        pllmodel.start_figures(start_waves(150e-9, 1.0, 20e6), 1.2)


def test_tuning_curve_puts_the_floor_first():
    levels, frequencies = pllmodel.tuning_curve([0.85, 0.25, 0.4], [160e6, 22e6, 60e6], 20e6)
    assert list(levels) == [0.0, 0.25, 0.4, 0.85]
    assert list(frequencies) == [20e6, 22e6, 60e6, 160e6]
    with pytest.raises(MeasureError):
        pllmodel.tuning_curve([0.0, 0.4], [20e6, 60e6], 20e6)


# parameter file

def test_parameter_file_lists_every_parameter():
    text = pllmodel.params_text("tt", "build/x", {"ICP_UP": 10e-6, "ICP_DN": 11e-6},
                                [0.0, 0.5], [20e6, 100e6])
    lines = text.splitlines()
    assert lines[0].startswith("// Generated by tools/pll_lock.py at corner tt from run build/x")
    assert "`define PLL_PARAMS_TT \\" in lines
    assert ".ICP_DN(1.100000e-05)" in text
    assert ".TUNE_UV({32'd0, 32'd500000})" in text
    assert ".TUNE_HZ({32'd20000000, 32'd100000000})" in text


def test_falling_table_fails():
    with pytest.raises(MeasureError, match="rise"):
        pllmodel.params_text("tt", "x", {}, [0.5, 0.0], [20e6, 100e6])


def test_bad_corner_name_fails():
    with pytest.raises(MeasureError, match="corner"):
        pllmodel.macro_name("tt; rm")


# model figures

def test_error_against_the_transistors():
    assert pllmodel.error_pct(3.0, 2.5) == pytest.approx(20.0)
    assert pllmodel.error_pct(2.5, 3.0) == pytest.approx(100 / 6)
    with pytest.raises(MeasureError):
        pllmodel.error_pct(2.5, 0.0)


def test_lock_time_of_a_settling_clock():
    edges, time = [], 0.2e-6
    while time < 8.1e-6:
        time += 1 / (48e6 if time > 2.5e-6 else 40e6)
        edges.append(time)
    assert pllmodel.lock_time(np.array(edges), 0.1e-6, 8.1e-6) == pytest.approx(2.4e-6, abs=0.03e-6)


def test_lock_time_never_locked_is_the_run():
    edges = np.arange(0.2e-6, 8.1e-6, 1 / 24e6)
    assert pllmodel.lock_time(edges, 0.1e-6, 8.1e-6) == pytest.approx(8.0e-6)


def test_phase_offset_sign():
    ref = 2.5e-9 + np.arange(100) / 24e6
    assert pllmodel.phase_offset(ref, ref + 30e-12, 0, 1) == pytest.approx(30e-12, rel=1e-6)
    assert pllmodel.phase_offset(ref, ref - 80e-12, 0, 1) == pytest.approx(-80e-12, rel=1e-6)


def test_phase_offset_of_an_unlocked_loop_fails():
    ref = 2.5e-9 + np.arange(100) / 24e6
    with pytest.raises(MeasureError, match="no feedback edge"):
        pllmodel.phase_offset(ref, ref[::2] + 1e-9, 0, 1)
    with pytest.raises(MeasureError, match="no feedback"):
        pllmodel.phase_offset(ref, np.array([]), 0, 1)


def test_garbled_edge_files_fail(tmp_path):
    times = tmp_path / "clk.txt"
    times.write_text("1e-9\n2e-9\nnan-ish\n")
    with pytest.raises(MeasureError):
        pllmodel.read_times(str(times))
    times.write_text("2e-9\n1e-9\n")
    with pytest.raises(MeasureError, match="rise"):
        pllmodel.read_times(str(times))
    edges = tmp_path / "pfd.txt"
    edges.write_text("ref 1e-9\nfb\n")
    with pytest.raises(MeasureError, match="garbled"):
        pllmodel.read_pfd_edges(str(edges))
    with pytest.raises(MeasureError, match="no such file"):
        pllmodel.read_pfd_edges(str(tmp_path / "missing.txt"))


# the model itself, against the charge balance it must reach

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_locks_with_the_offset_of_its_pump_mismatch(tmp_path):
    params = {"ICP_UP": 9e-6, "ICP_DN": 11e-6, "CTRL_POLE": 70e6, "LOOP_DELAY": 0.6e-9,
              "RESET_UP": 350e-12, "RESET_DN": 350e-12, "START_DELAY": 100e-9, "RING_START": 60e-9}
    levels = [0.0, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.85]
    frequencies = [21e6, 22e6, 34e6, 60e6, 84e6, 108e6, 130e6, 162e6]
    path = tmp_path / "pll_params_tt.svh"
    path.write_text(pllmodel.params_text("tt", "test", params, levels, frequencies))
    log = pllmodel.run_model(str(tmp_path), str(path), "tt", overrides={"RUN": 8000.0})
    t_enable = pllmodel.log_value(log, "model_enable_s")
    t_end = pllmodel.log_value(log, "model_end_s")
    rises = pllmodel.read_times(str(tmp_path / "model_clk.txt"))
    assert 1e-6 < pllmodel.lock_time(rises, t_enable, t_end) < 5e-6
    assert len(rises[rises > t_end - 1e-6]) == pytest.approx(48, abs=1)
    ref, fb = pllmodel.read_pfd_edges(str(tmp_path / "model_pfd.txt"))
    # up must stay on longer than down by the charge it lacks: 350 ps x (11 - 9) / 9
    assert pllmodel.phase_offset(ref, fb, 6e-6, t_end) == pytest.approx(77.8e-12, rel=0.05)


# long record

RECORD = """model output
event en 1 at 1.0e-07
ready 1 at 3.0e-06
event step 90.0 at 1.0e-05
ready 0 at 1.02e-05
ready 1 at 1.2e-05
event en 0 at 2.0e-05
ready 0 at 2.0e-05
event end at 2.2e-05
"""


def record_edges():
    edges, time = [], 0.3e-6
    while time < 20e-6:
        settling = time < 2.0e-6 or 10e-6 <= time < 10.5e-6
        time += 1 / (46e6 if settling else 48e6)
        edges.append(time)
    return np.array(edges + [20.01e-6])


def test_record_rows():
    events, changes = pllmodel.parse_record(RECORD)
    assert [event[0] for event in events] == ["en", "step", "en", "end"]
    rows = pllmodel.record_rows(events, changes, record_edges())
    assert rows[0]["lock"] == pytest.approx(1.9e-6, abs=0.03e-6)
    assert rows[0]["ready_up"] == pytest.approx(2.9e-6)
    assert rows[1]["lock"] == pytest.approx(0.5e-6, abs=0.03e-6)
    assert rows[1]["ready_down"] == pytest.approx(0.2e-6)
    assert rows[1]["ready_up"] == pytest.approx(2.0e-6)
    assert rows[2]["lock"] is None
    assert rows[2]["last_edge"] == pytest.approx(0.01e-6)


def test_record_without_end_fails():
    with pytest.raises(MeasureError, match="no end"):
        pllmodel.parse_record(RECORD.replace("event end at 2.2e-05\n", ""))


def test_record_out_of_order_fails():
    with pytest.raises(MeasureError, match="order"):
        pllmodel.parse_record(RECORD.replace("event step 90.0 at 1.0e-05", "event step 90.0 at 3.0e-05"))


# filter

def filter_impedance(frequency, resistance, c1, c2):
    s = 2j * np.pi * frequency
    return 1 / (s * c2 + 1 / (resistance + 1 / (s * c1)))


@pytest.mark.parametrize("values", [(14e3, 28e-12, 1.0e-12), (15.2e3, 30.8e-12, 1.15e-12), (12e3, 25e-12, 1.3e-12)])
def test_filter_fit(values):
    frequency = np.logspace(3, 9, 301)
    fitted = pllmodel.filter_fit(frequency, filter_impedance(frequency, *values))
    assert fitted == pytest.approx(values, rel=2e-3)


def test_filter_fit_needs_the_band():
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(MeasureError, match="sweep"):
        pllmodel.filter_fit(frequency, filter_impedance(frequency, 14e3, 28e-12, 1e-12))


def test_inductive_filter_fails():
    frequency = np.logspace(3, 9, 301)
    with pytest.raises(MeasureError, match="not a resistor"):
        pllmodel.filter_fit(frequency, 1j * 2 * np.pi * frequency * 1e-6 + 10)


# the chip-simulation example in both simulators

EXAMPLE = os.path.join(pllmodel.ROOT, "model", "chip_tb.sv")
INCLUDES = [os.path.join(pllmodel.ROOT, "model"), os.path.join(pllmodel.ROOT, "rtl")]
READY_LINE = re.compile(r"^ready (\d+\.\d+) us after enable, vctrl (\d+\.\d+) V$", re.MULTILINE)
DISABLE_LINE = "after disable: clk_out 0, ready 0"


def run_tool(command, folder, timeout_s):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError:
        pytest.fail(f"{command[0]} is not installed")
    assert result.returncode == 0, f"{command[0]} exited with {result.returncode}:\n{result.stdout}{result.stderr}"
    return result.stdout


def example_figures(text):
    found = READY_LINE.findall(text)
    assert len(found) == 1, f"expected one ready line in:\n{text}"
    lines = [line.strip() for line in text.splitlines()]
    assert DISABLE_LINE in lines, f"no after-disable line in:\n{text}"
    return float(found[0][0]), float(found[0][1])


@pytest.fixture(scope="module")
def icarus_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    includes = [argument for path in INCLUDES for argument in ("-I", path)]
    run_tool(["iverilog", "-g2012", "-o", "chip_tb.vvp"] + includes + [EXAMPLE], folder, 120)
    return run_tool(["vvp", "-n", "chip_tb.vvp"], folder, 120)


@pytest.fixture(scope="module")
def verilator_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilator")
    includes = [f"-I{path}" for path in INCLUDES]
    run_tool(["verilator", "--binary", "--timing", "-j", "2", "--top-module", "chip_tb", "--Mdir", str(folder / "obj")]
             + includes + [EXAMPLE], folder, 60)
    return run_tool([str(folder / "obj" / "Vchip_tb")], folder, 60)


def test_example_in_icarus(icarus_run):
    ready_us, vctrl = example_figures(icarus_run)
    assert ready_us == pytest.approx(5.150, abs=0.0015)
    assert vctrl == pytest.approx(0.651, abs=0.0015)


def test_example_in_verilator_agrees(icarus_run, verilator_run):
    assert example_figures(verilator_run) == example_figures(icarus_run)


def test_example_figures_garbled():
    with pytest.raises(AssertionError):
        example_figures("ready 5.150 us after enable, vctrl 0.651 V\n")
    with pytest.raises(AssertionError):
        example_figures("ready soon\nafter disable: clk_out 0, ready 0\n")
