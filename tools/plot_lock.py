#!/usr/bin/env python3
"""Plot a pll_lock run: supply, en and ready, vctrl, and the 1 us windowed output frequency."""

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmeas  # noqa: E402
from pll_lock import F_OUT, WINDOW  # noqa: E402
from pllmeas import MeasureError  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        waves = pllmeas.read_raw(args.raw)
        time = waves["time"]
        supply = pllmeas.column(waves, "v(vdd)")
        vdd = float(np.max(supply))
        rises = pllmeas.crossings(time, pllmeas.column(waves, "v(clk_out)"), vdd / 2)
        vctrl = pllmeas.column(waves, "v(xpll.vctrl)")
        enable = pllmeas.column(waves, "v(en)")
        ready = pllmeas.column(waves, "v(ready)")
    except (OSError, MeasureError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    starts = rises[rises + WINDOW <= time[-1]]
    error_ppm = [(pllmeas.window_frequency(rises, start, WINDOW) / F_OUT - 1) * 1e6 for start in starts]

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6, 5.5), dpi=80)
    top.plot(time * 1e6, supply, label="vdd", color="tab:gray")
    top.plot(time * 1e6, enable, label="en", color="tab:green", linestyle="--")
    top.plot(time * 1e6, ready, label="ready", color="tab:purple")
    top.set_ylabel("V")
    top.legend(fontsize=8, loc="lower right")
    top.grid(True, alpha=0.3)
    if args.title:
        top.set_title(args.title, fontsize=9)
    middle.plot(time * 1e6, vctrl, color="tab:blue")
    middle.set_ylabel("vctrl (V)")
    middle.grid(True, alpha=0.3)
    bottom.plot(starts * 1e6, error_ppm, color="tab:red")
    bottom.axhline(500, color="gray", linestyle="--")
    bottom.axhline(-500, color="gray", linestyle="--")
    bottom.set_ylim(-5000, 5000)
    bottom.set_ylabel("1 us window (ppm)")
    bottom.set_xlabel("time (us); the error is plotted at each window's start")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
