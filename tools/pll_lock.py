#!/usr/bin/env python3
"""Whole macro on transistors from enable with the filter discharged: lock time, error, duty, current,
ready, and the real-number model at the same corner with its parameters from block runs."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cosim  # noqa: E402
import loop_pm  # noqa: E402
import pllmeas  # noqa: E402
import pllmodel  # noqa: E402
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


def ready_figures(waves, vdd, t_start, lock_time_us):
    """First rise of ready through vdd/2 after the start, from the start, and its lead over lock."""
    time = waves["time"]
    rises = pllmeas.crossings(time, pllmeas.column(waves, "v(ready)"), vdd / 2, "rise")
    rises = rises[rises >= t_start]
    if len(rises) == 0:
        raise MeasureError("ready never rises")
    ready = (rises[0] - t_start) * 1e6
    return {"ready_us": ready, "ready_after_lock_us": ready - lock_time_us}


# real-number model

def model_parameters(corner):
    """Model parameters from block runs at the corner, and the tuning table."""
    spicerun.run_bench(corner, "model_start", {"tstop": pllmodel.START_STOP})
    waves = pllmeas.read_raw(os.path.join(corner.folder, "model_start.raw"))
    start, ring_start, floor = pllmodel.start_figures(waves, corner.vdd)

    spicerun.run_bench(corner, "model_tune", pllmodel.tune_params(pllmodel.TUNE_LEVELS))
    waves = pllmeas.read_raw(os.path.join(corner.folder, "model_tune.raw"))
    staircase = pllmodel.tune_table(waves, pllmodel.TUNE_LEVELS, corner.vdd)
    levels, frequencies = pllmodel.tuning_curve(pllmodel.TUNE_LEVELS, staircase, floor)
    vlock = loop_pm.lock_point(levels, frequencies)

    log = spicerun.run_bench(corner, "loop_pm_pump", {"vlock": vlock, "headroom": loop_pm.HEADROOM})
    pump = spicerun.read_values(log, loop_pm.PUMP_VALUES)
    icp_up, icp_dn = pump["icp_up_a"], pump["icp_dn_a"]

    stop = loop_pm.DELAY_START + loop_pm.DELAY_CYCLES / loop_pm.F_REF
    spicerun.run_bench(corner, "loop_pm_delay", {"vlock": vlock, "tstop": stop})
    waves = pllmeas.read_raw(os.path.join(corner.folder, "loop_pm_delay.raw"))
    delay = loop_pm.feedback_delay(waves, corner.vdd, icp_dn, loop_pm.DELAY_START)

    spicerun.run_bench(corner, "loop_pm_ac", {"vlock": vlock})
    ac = pllmeas.read_wrdata(os.path.join(corner.folder, "loop_pm_ac.dat"))
    pole = loop_pm.pole_frequency(ac["frequency"], ac["hr"] + 1j * ac["hi"])
    if pole is None:
        raise MeasureError("vco_ctrl's transfer does not fall by 3 dB in the sweep")
    resistance, c1, c2 = pllmodel.filter_fit(ac["frequency"], ac["zr"] + 1j * ac["zi"])

    spicerun.run_bench(corner, "model_pfd", {"vlock": vlock, "tstop": pllmodel.PFD_STOP})
    waves = pllmeas.read_raw(os.path.join(corner.folder, "model_pfd.raw"))
    reset_up, reset_dn = pllmodel.reset_widths(waves, corner.vdd, icp_up, icp_dn)

    params = {"ICP_UP": icp_up, "ICP_DN": icp_dn, "R": resistance, "C1": c1, "C2": c2}
    params.update(CTRL_POLE=pole, LOOP_DELAY=delay, RESET_UP=reset_up, RESET_DN=reset_dn,
                  START_DELAY=start, RING_START=ring_start)
    return params, vlock, levels, frequencies


def model_figures(corner):
    """Write the corner's parameter file, run the model from enable and measure it as the transistors."""
    params, vlock, levels, frequencies = model_parameters(corner)
    run = os.path.relpath(corner.folder, spicerun.ROOT)
    if run.startswith(".."):
        run = corner.folder
    path = os.path.join(corner.folder, f"pll_params_{corner.name}.svh")
    with open(path, "w") as handle:
        handle.write(pllmodel.params_text(corner.name, run, params, levels, frequencies))

    log = pllmodel.run_model(corner.folder, path, corner.name,
                             overrides={"T_ENABLE": T_ENABLE * 1e9, "RUN": RUN * 1e9})
    t_enable = pllmodel.log_value(log, "model_enable_s")
    t_end = pllmodel.log_value(log, "model_end_s")
    rises = pllmodel.read_times(os.path.join(corner.folder, "model_clk.txt"))
    results = {"model_vlock_v": vlock,
               "model_icp_up_ua": params["ICP_UP"] * 1e6,
               "model_icp_dn_ua": params["ICP_DN"] * 1e6,
               "model_reset_ps": (params["RESET_UP"] + params["RESET_DN"]) / 2 * 1e12,
               "model_start_ns": params["START_DELAY"] * 1e9,
               "model_ring_start_ns": params["RING_START"] * 1e9,
               "model_floor_mhz": frequencies[0] / 1e6,
               "model_lock_time_us": pllmodel.lock_time(rises, t_enable, t_end) * 1e6}
    ready = re.search(r"^ready 1 at ([-+0-9.eE]+)", log, re.MULTILINE)
    if ready:
        results["model_ready_us"] = (float(ready.group(1)) - t_enable) * 1e6
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramp", type=float, default=0.0,
                        help="supply ramp time in seconds with en tied high; 0 runs from enable on a settled supply")
    parser.add_argument("--model-only", action="store_true",
                        help="block runs and the model alone, with no transistor run (for design work; "
                             "the sign-off runs both)")
    args = parser.parse_args(argv)
    if args.ramp < 0:
        return spicerun.report("pll_lock", {}, MeasureError(f"a ramp of {args.ramp} s is negative"))
    if args.ramp > 0 and args.model_only:
        return spicerun.report("pll_lock", {}, MeasureError("the model runs from enable, not from a ramp"))

    results = {}
    try:
        corner = spicerun.Corner()
        if not args.model_only:
            params = {"t_enable": T_ENABLE, "run": RUN, "ramp": args.ramp}
            spicerun.run_bench(corner, "pll_lock", params, timeout_s=3000 + int(args.ramp * 4e8),
                               includes=["spice/pll.spice"] + cosim.lockdet_includes(corner.folder))
            waves = pllmeas.read_raw(os.path.join(corner.folder, "pll_lock.raw"))
            results.update(figures(waves, corner.vdd, args.ramp))

        # the model starts from enable on a settled supply, so it has no ramp run
        if args.ramp == 0:
            results.update(model_figures(corner))
            if not args.model_only:
                results["model_error_pct"] = pllmodel.error_pct(results["model_lock_time_us"],
                                                                results["lock_time_us"])

        if not args.model_only:
            t_start = start_time(waves, corner.vdd, args.ramp)
            results.update(ready_figures(waves, corner.vdd, t_start, results["lock_time_us"]))
    except MeasureError as error:
        return spicerun.report("pll_lock", results, error)
    return spicerun.report("pll_lock", results)


if __name__ == "__main__":
    sys.exit(main())
