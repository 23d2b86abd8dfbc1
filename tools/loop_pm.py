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
STAIR = 300e-9
SETTLE = 100e-9
T_START = 300e-9
COARSE = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8]
HEADROOM = 0.2
AC_GRID = "dec 50 1e3 1e9"


# common stimulus

def bias_on(vdd, pulsed=True):
    # en rises after an operating point with hold high, so the ring starts from its reset state
    enable = "pulse(0 {vdd} 10n 1n 1n 1 2)" if pulsed else "{vdd}"
    return (f"ven en_src 0 {enable}\nren en_src en 1k\n"
            "xbias en ib_cp ib_vco ib_buf hold vdd 0 bias\n"
            "xw_hold hold 0 cparasitic c=15f\n"
            "vsup vdd 0 {vdd}\n")


# VCO tuning

def staircase(levels):
    points = ["0 {:.4f}".format(levels[0])]
    for index, level in enumerate(levels):
        start = T_START + index * STAIR
        if index:
            points.append(f"{start:.4e} {levels[index - 1]:.4f} {start + 1e-9:.4e} {level:.4f}")
    return " ".join(points)


def tuning_deck(corner, levels, name):
    stop = T_START + len(levels) * STAIR
    return corner.preamble(f"{name}: VCO frequency on a vctrl staircase") + bias_on(corner.vdd) + f"""
* vctrl sees gates only, so 1 kOhm settles each step in nanoseconds
vstair stair 0 pwl({staircase(levels)})
rstair stair vctrl 1k
xctrl vctrl ib_vco hold pctl vdd 0 vco_ctrl
xcore pctl hold vco_ck clk_out vdd 0 vco_core
xdiv vco_ck hold fb_ck vdd 0 div4
xw_vco_ck vco_ck 0 cparasitic c=5f
xw_pctl pctl 0 cparasitic c=8f
xload clk_out 0 cparasitic c=100f
xw_fb fb_ck 0 cparasitic c=10f
.save v(vco_ck)
.control
set filetype=binary
tran 50p {stop:.4e}
write {name}.raw v(vco_ck)
.endc
.end
"""


def stair_frequencies(waves, levels, vdd):
    time = waves["time"]
    edges = pllmeas.crossings(time, pllmeas.column(waves, "v(vco_ck)"), vdd / 2, "rise")
    frequencies = []
    for index in range(len(levels)):
        start = T_START + index * STAIR + SETTLE
        frequency = pllmeas.window_frequency(edges, start, STAIR - SETTLE)
        if frequency is None:
            raise MeasureError(f"the ring does not run at vctrl = {levels[index]:.3f} V")
        frequencies.append(frequency)
    return np.array(frequencies)


def lock_point(levels, frequencies, target=F_LOCK):
    """vctrl at which the tuning curve crosses target, linear between the bracketing steps."""
    for index in range(len(levels) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if low <= target <= high:
            return levels[index] + (target - low) / (high - low) * (levels[index + 1] - levels[index])
    raise MeasureError(f"{target / 1e6:.1f} MHz is outside the tuning curve "
                       f"{frequencies[0] / 1e6:.1f} to {frequencies[-1] / 1e6:.1f} MHz")


# pump current

def pump_deck(corner, vlock):
    return corner.preamble("loop_pm_pump: pump current at the lock point") + f"""
vsup vdd 0 {{vdd}}
vhi hi 0 {{vdd}}
ven en 0 {{vdd}}

* up on in one pump, down on in the other, each with its own bias
xbias_u en ib_cp_u ib_vco_u ib_buf_u hold_u vdd 0 bias
xbias_d en ib_cp_d ib_vco_d ib_buf_d hold_d vdd 0 bias
rup_u hi up_u 1k
rupb_u 0 upb_u 1k
rdn_u 0 dn_u 1k
rdnb_u hi dnb_u 1k
rup_d 0 up_d 1k
rupb_d hi upb_d 1k
rdn_d hi dn_d 1k
rdnb_d 0 dnb_d 1k
xcp_u up_u upb_u dn_u dnb_u ib_cp_u ib_buf_u en vctrl_u vdd 0 cp
xcp_d up_d upb_d dn_d dnb_d ib_cp_d ib_buf_d en vctrl_d vdd 0 cp
vforce force 0 {vlock:.4f}
vmeas_u force vctrl_u 0
vmeas_d force vctrl_d 0
.control
op
let icp_up_a = -i(vmeas_u)
let icp_dn_a = i(vmeas_d)
print icp_up_a icp_dn_a
alter vforce dc = {vlock + HEADROOM:.4f}
op
let icp_up_high_a = -i(vmeas_u)
print icp_up_high_a
.endc
.end
"""


# delay from a VCO edge through div4, PFD and pump to half the down current

def delay_deck(corner, vlock, cycles=20):
    # the VCO stand-in runs 5% fast, so fb_ck walks through every phase of ref_ck
    period = 1 / (F_LOCK * 1.05)
    return corner.preamble("loop_pm_delay: feedback edge to pump current") + bias_on(corner.vdd) + f"""
vref ref_src 0 pulse(0 {{vdd}} 2n 1n 1n {1 / F_REF / 2 - 1e-9:.4e} {1 / F_REF:.4e})
rref ref_src ref_in 50
xrefbuf ref_in en ref_ck vdd 0 refbuf
vvco vco_src 0 pulse(0 {{vdd}} 0 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})
rvco vco_src vco_ck 50
xdiv vco_ck hold fb_ck vdd 0 div4
xpfd ref_ck fb_ck hold up upb dn dnb vdd 0 pfd
xcp up upb dn dnb ib_cp ib_buf en vctrl vdd 0 cp
vforce vctrl_f 0 {vlock:.4f}
vmeas vctrl_f vctrl 0
.save v(vco_ck) v(fb_ck) i(vmeas)
.control
set filetype=binary
tran 20p {T_START + cycles / F_REF:.4e}
write loop_pm_delay.raw v(vco_ck) v(fb_ck) i(vmeas)
.endc
.end
"""


def feedback_delay(waves, vdd, icp):
    """Mean time from the VCO edge that clocks fb_ck to the down current reaching half of icp."""
    time = waves["time"]
    vco = pllmeas.crossings(time, pllmeas.column(waves, "v(vco_ck)"), vdd / 2, "rise")
    feedback = pllmeas.crossings(time, pllmeas.column(waves, "v(fb_ck)"), vdd / 2, "rise")
    # a down pulse draws current from the forcing source through vmeas into the pump
    down = pllmeas.crossings(time, pllmeas.column(waves, "i(vmeas)"), icp / 2, "rise")
    delays = []
    for edge in feedback[1:]:
        clocking = vco[vco < edge]
        pulse = down[down > edge]
        if len(clocking) and len(pulse) and pulse[0] - edge < 5e-9:
            delays.append(pulse[0] - clocking[-1])
    if len(delays) < 2:
        raise MeasureError("no down pulse follows the feedback edges")
    return float(np.mean(delays[1:]))


# filter impedance and follower transfer

def filter_deck(corner, vlock):
    return corner.preamble("loop_pm_ac: filter impedance and vco_ctrl transfer") + bias_on(corner.vdd, False) + f"""
vhi hi 0 {{vdd}}
rup 0 up 1k
rupb hi upb 1k
rdn 0 dn 1k
rdnb hi dnb 1k
xcp up upb dn dnb ib_cp ib_buf en vctrl vdd 0 cp
xlpf vctrl en vdd 0 lpf
* The ring is held in reset as a load: a running ring has no DC operating point,
* and in reset its control devices are in triode, which loads pctl a little more.
xctrl vctrl ib_vco hold_low pctl vdd 0 vco_ctrl
xcore pctl vdd vco_ck clk_out vdd 0 vco_core
vhold hold_low 0 0
xw_vctrl vctrl 0 cparasitic c=10f
xw_pctl pctl 0 cparasitic c=8f
* DC level only: 1 GOhm is far above the filter impedance at 1 kHz
vlock lock 0 {vlock:.4f}
rlock lock vctrl 1e9
iac 0 vctrl dc 0 ac 1

* the follower alone, driven by a voltage
vdrive drive 0 dc {vlock:.4f} ac 1
xctrl2 drive ib_vco2 hold_low pctl2 vdd 0 vco_ctrl
xcore2 pctl2 vdd vco_ck2 clk_out2 vdd 0 vco_core
xbias2 en ib_cp2 ib_vco2 ib_buf2 hold2 vdd 0 bias
xw_pctl2 pctl2 0 cparasitic c=8f
.control
ac {AC_GRID}
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
let hr = real(v(pctl2))
let hi = imag(v(pctl2))
set wr_singlescale
set wr_vecnames
wrdata loop_pm_ac.dat zr zi hr hi
.endc
.end
"""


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
        folder = corner.folder

        spicerun.run_deck(folder, "loop_pm_coarse", tuning_deck(corner, COARSE, "loop_pm_coarse"))
        coarse = stair_frequencies(pllmeas.read_raw(os.path.join(folder, "loop_pm_coarse.raw")), COARSE, corner.vdd)
        vlock = lock_point(COARSE, coarse)
        fine_levels = [vlock - 0.05, vlock, vlock + 0.05]
        spicerun.run_deck(folder, "loop_pm_fine", tuning_deck(corner, fine_levels, "loop_pm_fine"))
        fine = stair_frequencies(pllmeas.read_raw(os.path.join(folder, "loop_pm_fine.raw")), fine_levels, corner.vdd)
        kvco = (fine[2] - fine[0]) / (fine_levels[2] - fine_levels[0])
        results["vlock_v"] = vlock
        results["kvco_mhz_v"] = kvco / 1e6

        log = spicerun.run_deck(folder, "loop_pm_pump", pump_deck(corner, vlock))
        pump = spicerun.read_values(log, ["icp_up_a", "icp_dn_a", "icp_up_high_a"])
        icp = (pump["icp_up_a"] + pump["icp_dn_a"]) / 2
        results["icp_up_ua"] = pump["icp_up_a"] * 1e6
        results["icp_dn_ua"] = pump["icp_dn_a"] * 1e6
        results["up_headroom_pct"] = 100 * pump["icp_up_high_a"] / pump["icp_up_a"]

        spicerun.run_deck(folder, "loop_pm_delay", delay_deck(corner, vlock))
        delay = feedback_delay(pllmeas.read_raw(os.path.join(folder, "loop_pm_delay.raw")), corner.vdd,
                               pump["icp_dn_a"])
        results["loop_delay_ns"] = delay * 1e9

        spicerun.run_deck(folder, "loop_pm_ac", filter_deck(corner, vlock))
        ac = pllmeas.read_wrdata(os.path.join(folder, "loop_pm_ac.dat"))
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
