#!/usr/bin/env python3
"""Whole macro on transistors from enable with the filter discharged: lock time, error, duty, current."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmeas  # noqa: E402
import spicerun  # noqa: E402
from pllmeas import MeasureError  # noqa: E402

F_OUT = 48e6
F_REF = 24e6
PPM = 500
WINDOW = 1e-6
T_ENABLE = 100e-9
RUN = 8e-6


def deck(corner):
    period = 1 / F_REF
    return corner.preamble("pll_lock: whole macro from enable") + f"""
* supply, measured on vdd only
vsup vsup 0 {{vdd}}
vidd vsup vdd 0
rsup vdd_pin vdd 0.5
vddd vddd 0 {{vdd}}

* 24 MHz bench reference through 50 ohm, 1 ns edges
vref ref_src 0 pulse(0 {{vdd}} 2n 1n 1n {period / 2 - 1e-9:.6e} {period:.6e})
rref ref_src ref_in 50

* enable through 1 kOhm
ven en_src 0 pulse(0 {{vdd}} {T_ENABLE:.3e} 1n 1n 1 2)
ren en_src en 1k

xpll ref_in en clk_out vdd_pin vddd 0 pll
xload clk_out 0 cparasitic c=100f

.save v(clk_out) v(en) v(xpll.vctrl) i(vidd)
.control
set filetype=binary
tran 50p {T_ENABLE + RUN:.4e}
write pll_lock.raw v(clk_out) v(en) v(xpll.vctrl) i(vidd)
.endc
.end
"""


def figures(waves, vdd):
    time = waves["time"]
    t_end = time[-1]
    clock = pllmeas.column(waves, "v(clk_out)")
    t_enable = pllmeas.first_crossing(time, pllmeas.column(waves, "v(en)"), vdd / 2, "rise")
    rises = pllmeas.crossings(time, clock, vdd / 2, "rise")
    falls = pllmeas.crossings(time, clock, vdd / 2, "fall")

    locked = pllmeas.lock_time(rises, F_OUT, PPM, WINDOW, t_enable, t_end)
    results = {"lock_time_us": (t_end - t_enable if locked is None else locked) * 1e6}

    last = t_end - WINDOW
    if len(rises[rises >= last]) < 2:
        results["freq_error_ppm"] = 1e6
    else:
        results["freq_error_ppm"] = pllmeas.frequency_error_ppm(rises, F_OUT, last, WINDOW)
        results["duty_pct"] = pllmeas.duty_cycle_pct(rises, falls, last, t_end)
    results["idd_locked_ua"] = pllmeas.mean_over(time, pllmeas.column(waves, "i(vidd)"), last, t_end) * 1e6
    return results


def main():
    try:
        corner = spicerun.Corner()
        spicerun.run_deck(corner.folder, "pll_lock", deck(corner), timeout_s=3000)
        waves = pllmeas.read_raw(os.path.join(corner.folder, "pll_lock.raw"))
        results = figures(waves, corner.vdd)
    except MeasureError as error:
        return spicerun.report("pll_lock", {}, error)
    return spicerun.report("pll_lock", results)


if __name__ == "__main__":
    sys.exit(main())
