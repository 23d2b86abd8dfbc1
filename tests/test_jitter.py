import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import jitter  # noqa: E402
from pllmeas import MeasureError  # noqa: E402

GRID = np.logspace(3, 9, 121)
CORE = """* core
.subckt vco_core_cell inp inn outp outn pctl hold holdb park vdd vss
xmn_p outn inp tail vss sg13_lv_nmos w=1u l=0.13u
.ends vco_core_cell

.subckt vco_core pctl hold vco_ck clk_out vdd vss
xcell1 a b c d pctl hold holdb vdd vdd vss vco_core_cell
.ends vco_core
"""


def test_delay_cell_is_taken_alone_under_its_own_name():
    text = jitter.cell_subckt(CORE)
    assert text.startswith(".subckt jitter_cell inp inn outp outn")
    assert text.rstrip().endswith(".ends jitter_cell")
    assert "vco_core" not in text


def test_missing_delay_cell_fails():
    with pytest.raises(MeasureError):
        jitter.cell_subckt(CORE.replace("vco_core_cell", "other_cell"))


def test_white_floor_under_flicker():
    power = 1e-24 + 1e-15 / GRID
    white, flicker = jitter.split_noise(GRID, np.sqrt(power))
    # lowest point of the band is at 96 MHz, where flicker adds 1e-15 / 96e6
    assert white == pytest.approx(1e-24 + 1e-15 / jitter.F_VCO, rel=0.02)
    assert flicker[0] == pytest.approx(1e-18, rel=0.01)


@pytest.mark.parametrize("density", [np.array([]), np.full(121, np.nan), -np.ones(121)])
def test_garbled_spectrum_fails(density):
    with pytest.raises(MeasureError):
        jitter.split_noise(GRID[:len(density)], density)


def test_white_noise_folds_four_times_flicker():
    current = 10e-6
    level = np.full(len(GRID), 4e-24)
    white_only = jitter.vco_phase_noise(GRID, 4e-24, np.zeros(len(GRID)), current)
    slow_only = jitter.vco_phase_noise(GRID, 0.0, level, current)
    # S_phi = f0^2 S / I^2 / f^2 for white noise
    at_1mhz = np.interp(1e6, GRID, white_only)
    assert at_1mhz == pytest.approx(jitter.F_VCO ** 2 * 4e-24 / current ** 2 / 1e12, rel=0.01)
    assert np.allclose(slow_only * 4, white_only)


def test_zero_current_fails():
    with pytest.raises(MeasureError):
        jitter.vco_phase_noise(GRID, 1e-24, np.zeros(len(GRID)), 0.0)


def test_integrated_jitter_of_a_known_slope():
    amplitude = 1e2
    phase_noise = amplitude / GRID ** 2
    rms = jitter.integrated_jitter(GRID, phase_noise, band=(1e3, 20e6), f_carrier=48e6)
    expected = np.sqrt(amplitude * (1 / 1e3 - 1 / 20e6)) / (2 * np.pi * 48e6)
    assert rms == pytest.approx(expected, rel=0.005)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(MeasureError):
        jitter.integrated_jitter(GRID[20:], 1 / GRID[20:] ** 2)


def test_loop_suppresses_inside_and_passes_outside():
    free = np.ones(len(GRID))
    gain = 1e6 / (1j * GRID)
    output = jitter.clk_out_phase_noise(GRID, free, GRID, gain)
    assert output[0] == pytest.approx(0.25 * (1e3 / 1e6) ** 2, rel=0.01)
    assert output[-1] == pytest.approx(0.25, rel=0.01)


def write_resistor(path, resistance, scale=1.0):
    kelvin = 300.0
    out = np.full(5, scale * np.sqrt(4 * jitter.BOLTZMANN * kelvin * resistance))
    lines = ["frequency onoise_spectrum inoise_spectrum"]
    for index, value in enumerate(out):
        lines.append(f"{1e3 * 10 ** index:.6e} {value:.6e} {value / resistance:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return kelvin


def test_resistor_noise_against_4ktr(tmp_path):
    import pllmeas
    kelvin = write_resistor(tmp_path / "r.dat", 10e3)
    ratio, resistance = jitter.resistor_ratio(pllmeas.read_wrdata(str(tmp_path / "r.dat")), kelvin)
    assert ratio == pytest.approx(1.0, rel=1e-3)
    assert resistance == pytest.approx(10e3, rel=1e-3)
    kelvin = write_resistor(tmp_path / "r2.dat", 10e3, scale=np.sqrt(2))
    ratio, _ = jitter.resistor_ratio(pllmeas.read_wrdata(str(tmp_path / "r2.dat")), kelvin)
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_silent_resistor_reads_zero(tmp_path):
    import pllmeas
    path = tmp_path / "r.dat"
    path.write_text("frequency onoise_spectrum inoise_spectrum\n1e3 0 0\n1e4 0 0\n")
    with pytest.raises(MeasureError):
        jitter.resistor_ratio(pllmeas.read_wrdata(str(path)), 300.0)


BALANCED = {"cell_spread_v": 2e-7, "cell_ua": 12.0, "running_ua": 13.0}


def test_balanced_cell_at_the_running_current_passes():
    jitter.check_operating_point(BALANCED)


@pytest.mark.parametrize("change", [{"cell_spread_v": 0.05}, {"cell_ua": 2.1}, {"running_ua": 0.0}])
def test_unbalanced_or_starved_cell_fails(change):
    with pytest.raises(MeasureError):
        jitter.check_operating_point(dict(BALANCED, **change))
