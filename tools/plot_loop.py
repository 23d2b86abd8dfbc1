#!/usr/bin/env python3
"""Plot the loop's open-loop gain and phase from loop_pm's run folders, one curve a corner."""

import argparse
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_pm  # noqa: E402
import pllmeas  # noqa: E402
from pllmeas import MeasureError  # noqa: E402

# the loop is sampled at 24 MHz, so the continuous model stops meaning much there
SHOWN = 24e6

NEEDED = ["icp_up_ua", "icp_dn_ua", "kvco_mhz_v", "loop_delay_ns", "pm_deg", "fc_mhz"]


def printed_values(text):
    values = {}
    for name in NEEDED:
        match = re.search(rf"^{name} = ([-+0-9.eE]+)$", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"loop_pm printed no {name}")
        values[name] = float(match.group(1))
    return values


def corner_gain(folder):
    """Open-loop gain over loop_pm's sweep, rebuilt from the figures it printed in that run."""
    with open(os.path.join(folder, "command.log")) as handle:
        values = printed_values(handle.read())
    ac = pllmeas.read_wrdata(os.path.join(folder, "loop_pm_ac.dat"))
    icp = (values["icp_up_ua"] + values["icp_dn_ua"]) / 2 * 1e-6
    gain = loop_pm.open_loop(ac["frequency"], ac["zr"] + 1j * ac["zi"], ac["hr"] + 1j * ac["hi"],
                             icp, values["kvco_mhz_v"] * 1e6, values["loop_delay_ns"] * 1e-9)
    return ac["frequency"], gain, values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("folders", nargs="+", help="CORNER=FOLDER of a loop_pm run")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=80)
    try:
        for item in args.folders:
            corner, _, folder = item.partition("=")
            frequency, gain, values = corner_gain(folder)
            shown = frequency <= SHOWN
            frequency, gain = frequency[shown], gain[shown]
            label = f"{corner}: PM {values['pm_deg']:.1f} deg at {values['fc_mhz']:.2f} MHz"
            upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
            lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    except (OSError, MeasureError) as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        return 1
    upper.axhline(0, color="gray", linestyle="--")
    upper.set_ylabel("gain (dB)")
    upper.set_ylim(-60, 80)
    upper.legend(fontsize=8)
    upper.grid(True, alpha=0.3)
    if args.title:
        upper.set_title(args.title, fontsize=9)
    lower.axhline(-180, color="gray", linestyle="--")
    lower.set_ylim(-270, -90)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
