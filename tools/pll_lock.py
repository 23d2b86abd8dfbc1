#!/usr/bin/env python3
"""Whole macro on transistors from enable with the filter discharged: lock time, error, duty, current."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmeas  # noqa: E402
import spicerun  # noqa: E402
from pllmeas import MeasureError  # noqa: E402

F_OUT = 48e6
PPM = 500
WINDOW = 1e-6
RUN = 8e-6
T_ENABLE = 100e-9
VDD_MIN = 1.08


def start_time(waves, vdd, ramp):
    """Enable's rising edge, or on a supply ramp the moment the source reaches 1.08 V (or its top)."""
    if ramp > 0:
        return ramp * min(VDD_MIN / vdd, 1.0)
    return pllmeas.first_crossing(waves["time"], pllmeas.column(waves, "v(en)"), vdd / 2, "rise")


def figures(waves, vdd, ramp=0.0):
    time = waves["time"]
    t_end = time[-1]
    clock = pllmeas.column(waves, "v(clk_out)")
    t_start = start_time(waves, vdd, ramp)
    rises = pllmeas.crossings(time, clock, vdd / 2, "rise")
    falls = pllmeas.crossings(time, clock, vdd / 2, "fall")

    locked = pllmeas.lock_time(rises, F_OUT, PPM, WINDOW, t_start, t_end)
    results = {"lock_time_us": (t_end - t_start if locked is None else locked) * 1e6}

    last = t_end - WINDOW
    if len(rises[rises >= last]) < 2:
        results["freq_error_ppm"] = 1e6
    else:
        results["freq_error_ppm"] = pllmeas.frequency_error_ppm(rises, F_OUT, last, WINDOW)
        results["duty_pct"] = pllmeas.duty_cycle_pct(rises, falls, last, t_end)
    results["idd_locked_ua"] = pllmeas.mean_over(time, pllmeas.column(waves, "i(vidd)"), last, t_end) * 1e6
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramp", type=float, default=0.0,
                        help="supply ramp time in seconds with en tied high; 0 runs from enable on a settled supply")
    args = parser.parse_args(argv)
    if args.ramp < 0:
        return spicerun.report("pll_lock", {}, MeasureError(f"a ramp of {args.ramp} s is negative"))

    try:
        corner = spicerun.Corner()
        params = {"t_enable": T_ENABLE, "run": RUN, "ramp": args.ramp}
        spicerun.run_bench(corner, "pll_lock", params, timeout_s=3000 + int(args.ramp * 4e8),
                           includes=["spice/pll.spice"])
        waves = pllmeas.read_raw(os.path.join(corner.folder, "pll_lock.raw"))
        results = figures(waves, corner.vdd, args.ramp)
    except MeasureError as error:
        return spicerun.report("pll_lock", {}, error)
    return spicerun.report("pll_lock", results)


if __name__ == "__main__":
    sys.exit(main())
