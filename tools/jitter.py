#!/usr/bin/env python3
"""Integrated jitter at clk_out, a model estimate from .noise on one delay cell shaped by the loop.

The cell is held with its inputs equal, at the level where it carries the
control current a cell of a running ring draws at the lock point's pctl.
Each of the four ring nodes rises once a period, charged by the cell's control
current I over a quarter period. A noise current on a node moves its edge by
the charge it adds over that window, divided by I. With the four nodes taken as
independent, the fractional frequency noise of the ring is

    S_y(f) = S_flicker(f) / (4 I^2) + S_white / I^2

where the white part is folded by the quarter-period window (the impulse
sensitivity of a rectangular window) and the slow part is not. The VCO phase
noise f0^2 S_y / f^2 is shaped by 1 / (1 + G) of the loop at the corner,
divided by two at clk_out and integrated from 1 kHz to 20 MHz. The reference,
the pump, the filter resistor and the V-to-I are taken as noiseless.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_pm  # noqa: E402
import pllmeas  # noqa: E402
import spicerun  # noqa: E402
from pllmeas import MeasureError, np  # noqa: E402

F_VCO = loop_pm.F_LOCK
F_OUT = F_VCO / 2
BAND = (1e3, 20e6)
RING_EDGES = 4
BOLTZMANN = 1.380649e-23

# the held cell's outputs must be balanced to this level
SPREAD_V = 1e-3

# the held cell must carry at least this share of the running ring's current a cell
STARVED = 0.8

# the white floor is the lowest noise between these frequencies; above the
# oscillation frequency the referred noise falls with node capacitances
WHITE_BAND = (1e6, F_VCO)

CELL = os.path.join(spicerun.ROOT, "spice", "vco_core.spice")


def cell_subckt(text, name="vco_core_cell", rename="jitter_cell"):
    """The delay cell's subcircuit from the core's schematic, under its own name.

    The extracted core is flat, so a bench that holds it has no delay cell to instantiate.
    """
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\s+{name}\b[^\n]*", text, flags=re.S | re.M)
    if not match:
        raise MeasureError(f"no subckt {name} in the core's schematic")
    body = match.group(0)
    return re.sub(rf"\b{name}\b", rename, body) + "\n"


def check_operating_point(point):
    """The held cell must be balanced and carry the running ring's current."""
    if point["cell_spread_v"] > SPREAD_V:
        raise MeasureError(f"the delay cell's outputs are {point['cell_spread_v']:.3g} V apart at its switching point")
    if point["running_ua"] <= 0 or point["cell_ua"] < STARVED * point["running_ua"]:
        raise MeasureError(f"the held cell carries {point['cell_ua']:.3g} uA against "
                           f"{point['running_ua']:.3g} uA a cell in the running ring")


def split_noise(frequency, density):
    """White floor and the rest, as power densities, from an amplitude density in A/sqrt(Hz)."""
    density = np.asarray(density, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if len(density) < 2 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("the noise spectrum is empty or not positive")
    power = density ** 2
    low, high = WHITE_BAND
    inside = (frequency >= low) & (frequency <= high)
    if not np.any(inside):
        raise MeasureError(f"the noise spectrum has no point from {low:g} to {high:g} Hz")
    white = float(np.min(power[inside]))
    return white, np.clip(power - white, 0.0, None)


def vco_phase_noise(frequency, white, flicker, current, f0=F_VCO):
    """One-sided phase noise density of the free-running ring in rad^2/Hz."""
    if current <= 0:
        raise MeasureError(f"the cell's control current is {current:.3g} A")
    fractional = flicker / (RING_EDGES * current ** 2) + white / current ** 2
    return f0 ** 2 * fractional / np.asarray(frequency, dtype=float) ** 2


def clk_out_phase_noise(frequency, free, loop_frequency, gain):
    """VCO phase noise through the loop's high-pass 1 / (1 + G), halved in phase by div2."""
    shaping = np.abs(1 / (1 + np.asarray(gain))) ** 2
    closed = np.interp(np.log(frequency), np.log(loop_frequency), shaping)
    return free * closed / 4


def integrated_jitter(frequency, phase_noise, band=BAND, f_carrier=F_OUT):
    """rms jitter in seconds from a one-sided phase noise density over band, on a log grid."""
    frequency = np.asarray(frequency, dtype=float)
    low, high = band
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(f"the spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    grid = np.logspace(np.log10(low), np.log10(high), 2000)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(phase_noise)))
    variance = np.trapezoid(density, grid)
    return float(np.sqrt(variance) / (2 * np.pi * f_carrier))


def resistor_ratio(data, kelvin):
    """Output noise power of a resistor fed by a current source, over 4kTR, with R = out/in."""
    out = pllmeas.column(data, "onoise_spectrum")
    referred = pllmeas.column(data, "inoise_spectrum")
    if len(out) == 0 or np.any(referred <= 0):
        raise MeasureError("no resistor noise")
    resistance = out / referred
    return float(np.mean(out ** 2 / (4 * BOLTZMANN * kelvin * resistance))), float(resistance[0])


def loop_gain(corner):
    """Open loop gain on the filter's frequency grid, from loop_pm's block runs at the corner."""
    coarse = loop_pm.tune(corner, loop_pm.COARSE, "jitter_coarse")
    estimate = loop_pm.lock_point(loop_pm.COARSE, coarse)
    levels = [estimate, estimate - loop_pm.FINE, estimate, estimate + loop_pm.FINE]
    fine = loop_pm.tune(corner, levels, "jitter_fine")
    vlock = loop_pm.lock_point(levels[1:], fine[1:])
    kvco = (fine[3] - fine[1]) / (2 * loop_pm.FINE)

    log = spicerun.run_bench(corner, "loop_pm_pump", {"vlock": vlock, "headroom": loop_pm.HEADROOM})
    pump = spicerun.read_values(log, loop_pm.PUMP_VALUES)
    icp = (pump["icp_up_a"] + pump["icp_dn_a"]) / 2

    stop = loop_pm.DELAY_START + loop_pm.DELAY_CYCLES / loop_pm.F_REF
    spicerun.run_bench(corner, "loop_pm_delay", {"vlock": vlock, "tstop": stop})
    waves = pllmeas.read_raw(os.path.join(corner.folder, "loop_pm_delay.raw"))
    delay = loop_pm.feedback_delay(waves, corner.vdd, pump["icp_dn_a"], loop_pm.DELAY_START)

    spicerun.run_bench(corner, "loop_pm_ac", {"vlock": vlock})
    ac = pllmeas.read_wrdata(os.path.join(corner.folder, "loop_pm_ac.dat"))
    frequency = ac["frequency"]
    gain = loop_pm.open_loop(frequency, ac["zr"] + 1j * ac["zi"], ac["hr"] + 1j * ac["hi"], icp, kvco, delay)
    return vlock, frequency, gain


def main():
    results = {}
    try:
        corner = spicerun.Corner()
        vlock, frequency, gain = loop_gain(corner)
        results["vlock_v"] = vlock

        with open(CELL) as handle:
            cell = cell_subckt(handle.read())
        cell_path = os.path.join(corner.folder, "jitter_cell.spice")
        with open(cell_path, "w") as handle:
            handle.write(cell)
        # Seconds at tt and fast. At slow a point of the input sweep falls back to a
        # transient op, which would run for many minutes, so the run is cut short.
        log = spicerun.run_bench(corner, "jitter_noise", {"vlock": vlock}, includes=[cell_path], timeout_s=300)
        point = spicerun.read_values(log, ["cell_ua", "running_ua", "switch_v", "cell_spread_v"])
        results["switch_v"] = point["switch_v"]
        results["cell_ua"] = point["cell_ua"]
        results["running_ua"] = point["running_ua"]
        check_operating_point(point)
        current = point["cell_ua"] * 1e-6

        noise = pllmeas.read_wrdata(os.path.join(corner.folder, "jitter_noise.dat"))
        white, flicker = split_noise(noise["frequency"], noise["inoise_spectrum"])
        results["white_pa_rthz"] = np.sqrt(white) * 1e12
        free = vco_phase_noise(noise["frequency"], white, flicker, current)
        results["vco_pn_1mhz_dbc"] = 10 * np.log10(np.interp(1e6, noise["frequency"], free) / 2)

        output = clk_out_phase_noise(noise["frequency"], free, frequency, gain)
        results["rms_ps"] = integrated_jitter(noise["frequency"], output) * 1e12

        kelvin = corner.temp + 273.15
        for name in ("rppd", "rsil"):
            data = pllmeas.read_wrdata(os.path.join(corner.folder, f"jitter_{name}.dat"))
            ratio, resistance = resistor_ratio(data, kelvin)
            results[f"{name}_noise_ratio"] = ratio
            results[f"{name}_kohm"] = resistance / 1e3
    except MeasureError as error:
        return spicerun.report("jitter", results, error)
    return spicerun.report("jitter", results)


if __name__ == "__main__":
    sys.exit(main())
