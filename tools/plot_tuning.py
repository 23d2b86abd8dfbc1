#!/usr/bin/env python3
"""Plot the tuning tables of the model's parameter files, vco_ck frequency against vctrl."""

import argparse
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TABLE = re.compile(r"\.TUNE_(UV|HZ)\(\{([^}]*)\}\)")
ENTRY = re.compile(r"32'd(\d+)")


def tuning_table(text):
    """vctrl in volts and vco_ck in MHz from one parameter file."""
    tables = {name: [int(value) for value in ENTRY.findall(body)] for name, body in TABLE.findall(text)}
    if set(tables) != {"UV", "HZ"} or len(tables["UV"]) != len(tables["HZ"]) or len(tables["UV"]) < 2:
        raise ValueError("no tuning table of matching lengths")
    return [value / 1e6 for value in tables["UV"]], [value / 1e6 for value in tables["HZ"]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("files", nargs="+", help="CORNER=FILE of a parameter file")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=80)
    try:
        for item in args.files:
            corner, _, path = item.partition("=")
            with open(path) as handle:
                vctrl, frequency = tuning_table(handle.read())
            axes.plot(vctrl, frequency, marker="o", label=corner)
    except (OSError, ValueError) as error:
        print(f"plot_tuning: {path}: {error}", file=sys.stderr)
        return 1
    axes.axhline(96, color="gray", linestyle="--")
    axes.axvspan(0.35, 0.85, color="gray", alpha=0.1)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("vco_ck (MHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    if args.title:
        axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
