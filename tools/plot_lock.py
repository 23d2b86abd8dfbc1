#!/usr/bin/env python3
"""Plot vctrl and the 1 us windowed output frequency of a pll_lock run."""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmeas  # noqa: E402
from pll_lock import F_OUT, WINDOW  # noqa: E402


def main(raw, png):
    waves = pllmeas.read_raw(raw)
    time = waves["time"]
    vdd = float(np.max(pllmeas.column(waves, "v(en)")))
    t_enable = pllmeas.first_crossing(time, pllmeas.column(waves, "v(en)"), vdd / 2)
    rises = pllmeas.crossings(time, pllmeas.column(waves, "v(clk_out)"), vdd / 2)
    starts = rises[rises + WINDOW <= time[-1]]
    frequency = [pllmeas.window_frequency(rises, start, WINDOW) for start in starts]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=80)
    upper.plot((time - t_enable) * 1e6, pllmeas.column(waves, "v(xpll.vctrl)"), color="tab:blue")
    upper.set_ylabel("vctrl (V)")
    upper.grid(True, alpha=0.3)
    lower.plot((starts - t_enable) * 1e6, (np.array(frequency) / F_OUT - 1) * 1e6, color="tab:red")
    lower.axhline(500, color="gray", linestyle="--")
    lower.axhline(-500, color="gray", linestyle="--")
    lower.set_ylim(-5000, 5000)
    lower.set_ylabel("1 us window error (ppm)")
    lower.set_xlabel("time from enable (us), window start")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RAW PNG")
    main(sys.argv[1], sys.argv[2])
