#!/usr/bin/env python3
"""Loop phase margin from block runs at the corner: Kvco, pump current, delay, filter and follower."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmeas  # noqa: E402
import spicerun  # noqa: E402
from pllmeas import MeasureError  # noqa: E402

F_REF = 24e6
N = 4
F_LOCK = F_REF * N

# staircase timing of benches/loop_pm_tune.sp
T_FIRST = 120e-9
STEP = 80e-9
SETTLE = 20e-9
# the ring starts at a level where it runs at every corner, then visits the others
COARSE = [0.55, 0.35, 0.45, 0.75]
FINE = 0.05

HEADROOM = 0.2

# benches/loop_pm_delay.sp: the first feedback edges after hold falls are left out
DELAY_START = 60e-9
DELAY_CYCLES = 4


# VCO tuning

def tuning_params(levels):
    if len(levels) != 4:
        raise MeasureError(f"the staircase has four levels, not {len(levels)}")
    params = {f"level{index}": level for index, level in enumerate(levels)}
    params.update(t0=T_FIRST, step=STEP)
    return params


def stair_windows(count):
    """Measurement window of each level: the end of the first, then each later step after SETTLE."""
    windows = [(T_FIRST - (STEP - SETTLE), T_FIRST)]
    for index in range(1, count):
        windows.append((T_FIRST + (index - 1) * STEP + SETTLE, T_FIRST + index * STEP))
    return windows


def stair_frequencies(waves, levels, vdd):
    time = waves["time"]
    edges = pllmeas.crossings(time, pllmeas.column(waves, "v(vco_ck)"), vdd / 2, "rise")
    if len(time) == 0 or time[-1] < T_FIRST + (len(levels) - 1) * STEP * 0.999:
        raise MeasureError("the staircase run ends early")
    frequencies = []
    for level, (start, stop) in zip(levels, stair_windows(len(levels))):
        frequency = pllmeas.window_frequency(edges, start, stop - start)
        if frequency is None:
            raise MeasureError(f"the ring does not run at vctrl = {level:.3f} V")
        frequencies.append(frequency)
    return np.array(frequencies)


def lock_point(levels, frequencies, target=F_LOCK):
    """vctrl at which the tuning curve crosses target, linear between the bracketing levels."""
    order = np.argsort(levels)
    levels = np.asarray(levels, dtype=float)[order]
    frequencies = np.asarray(frequencies, dtype=float)[order]
    for index in range(len(levels) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if low <= target <= high:
            return float(levels[index] + (target - low) / (high - low) * (levels[index + 1] - levels[index]))
    raise MeasureError(f"{target / 1e6:.1f} MHz is outside the tuning curve "
                       f"{frequencies[0] / 1e6:.1f} to {frequencies[-1] / 1e6:.1f} MHz")


def tune(corner, levels, name):
    spicerun.run_bench(corner, "loop_pm_tune", tuning_params(levels), name)
    waves = pllmeas.read_raw(os.path.join(corner.folder, "loop_pm_tune.raw"))
    return stair_frequencies(waves, levels, corner.vdd)


# pump current

def headroom(values):
    """Worst current at the lock point plus and minus HEADROOM, in % of that at the lock point."""
    result = {}
    for name, key in (("up", "icp_up"), ("down", "icp_dn")):
        nominal = values[key + "_a"]
        if nominal <= 0:
            raise MeasureError(f"{name} current at the lock point is {nominal:.3g} A")
        worst = min(values[key + "_low_a"], values[key + "_high_a"])
        result[f"{name}_headroom_pct"] = 100 * worst / nominal
    return result


PUMP_VALUES = ["icp_up_low_a", "icp_up_a", "icp_up_high_a", "icp_dn_low_a", "icp_dn_a", "icp_dn_high_a"]


# delay from a VCO edge through div4, PFD and pump to half the down current

def feedback_delay(waves, vdd, icp, start=0.0):
    """Mean time from the VCO edge that clocks fb_ck to the down current reaching half of icp."""
    time = waves["time"]
    vco = pllmeas.crossings(time, pllmeas.column(waves, "v(vco_ck)"), vdd / 2, "rise")
    feedback = pllmeas.crossings(time, pllmeas.column(waves, "v(fb_ck)"), vdd / 2, "rise")
    # a down pulse draws current from the forcing source through vmeas into the pump
    down = pllmeas.crossings(time, pllmeas.column(waves, "i(vmeas)"), icp / 2, "rise")
    delays = []
    for edge in feedback[feedback >= start]:
        clocking = vco[vco < edge]
        pulse = down[down > edge]
        if len(clocking) and len(pulse) and pulse[0] - edge < 5e-9:
            delays.append(pulse[0] - clocking[-1])
    if len(delays) < 2:
        raise MeasureError("no down pulse follows the feedback edges")
    return float(np.mean(delays))


# filter impedance and follower transfer

def open_loop(frequency, impedance, follower, icp, kvco, delay):
    """Open-loop gain: pump into the filter, VCO as an integrator, divide by N, PFD and loop delays."""
    s = 2j * np.pi * frequency
    shape = follower / follower[0]
    pfd_delay = np.exp(-s * (0.5 / F_REF + delay))
    # Icp/(2 pi) A/rad into Z, 2 pi Kvco/s rad/V, so the 2 pi cancel
    return icp * impedance * kvco * shape / (s * N) * pfd_delay


def pole_frequency(frequency, follower):
    magnitude = np.abs(follower / follower[0])
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if len(below) == 0:
        return None
    return float(frequency[below[0]])


def main():
    results = {}
    try:
        corner = spicerun.Corner()

        # coarse staircase, then a fine one around its lock point
        coarse = tune(corner, COARSE, "loop_pm_coarse")
        estimate = lock_point(COARSE, coarse)
        fine_levels = [estimate, estimate - FINE, estimate, estimate + FINE]
        fine = tune(corner, fine_levels, "loop_pm_fine")
        vlock = lock_point(fine_levels[1:], fine[1:])
        kvco = (fine[3] - fine[1]) / (2 * FINE)
        results["vlock_v"] = vlock
        results["kvco_mhz_v"] = kvco / 1e6

        log = spicerun.run_bench(corner, "loop_pm_pump", {"vlock": vlock, "headroom": HEADROOM})
        pump = spicerun.read_values(log, PUMP_VALUES)
        icp = (pump["icp_up_a"] + pump["icp_dn_a"]) / 2
        results["icp_up_ua"] = pump["icp_up_a"] * 1e6
        results["icp_dn_ua"] = pump["icp_dn_a"] * 1e6
        results.update(headroom(pump))

        stop = DELAY_START + DELAY_CYCLES / F_REF
        spicerun.run_bench(corner, "loop_pm_delay", {"vlock": vlock, "tstop": stop})
        waves = pllmeas.read_raw(os.path.join(corner.folder, "loop_pm_delay.raw"))
        delay = feedback_delay(waves, corner.vdd, pump["icp_dn_a"], DELAY_START)
        results["loop_delay_ns"] = delay * 1e9

        spicerun.run_bench(corner, "loop_pm_ac", {"vlock": vlock})
        ac = pllmeas.read_wrdata(os.path.join(corner.folder, "loop_pm_ac.dat"))
        frequency = ac["frequency"]
        impedance = ac["zr"] + 1j * ac["zi"]
        follower = ac["hr"] + 1j * ac["hi"]
        pole = pole_frequency(frequency, follower)
        if pole is not None:
            results["ctrl_pole_mhz"] = pole / 1e6

        gain = open_loop(frequency, impedance, follower, icp, kvco, delay)
        margin, crossover = pllmeas.phase_margin(frequency, gain)
        results["fc_mhz"] = crossover / 1e6
        results["pm_deg"] = margin
    except MeasureError as error:
        return spicerun.report("loop_pm", results, error)
    return spicerun.report("loop_pm", results)


if __name__ == "__main__":
    sys.exit(main())
