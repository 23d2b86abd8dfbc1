#!/usr/bin/env python3
"""Phase margin of a loop gain swept over operating points, and a follower's tracking span."""

import argparse
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmeas  # noqa: E402
from pllmeas import MeasureError  # noqa: E402


def run_dir():
    return os.environ.get("SIGNOFF_DIR", ".")


def point_of(path, prefix):
    """Operating point in a file name such as PREFIX_0.55.dat."""
    match = re.fullmatch(re.escape(prefix) + r"_([0-9.]+)\.dat", os.path.basename(path))
    if not match:
        raise MeasureError(f"{path}: no operating point in the name")
    return float(match.group(1))


# A closed-loop ratio stands for T = L / (1 + L) only while the loop is a
# follower: at DC it must lie between these, or the input reaches the output
# by another path (an input stage saturating, a second input device sharing
# the first one's current) and T / (1 - T) is no loop gain.
FOLLOWER_DC = (0.9, 1.02)


def loop_gain(table, closed=False):
    """Complex loop gain from columns lr, li; from a closed-loop ratio T = L / (1 + L) when closed."""
    for name in ("frequency", "lr", "li"):
        if name not in table:
            raise MeasureError(f"no column {name}")
    gain = table["lr"] + 1j * table["li"]
    if closed:
        ratio = abs(gain[0])
        if not FOLLOWER_DC[0] <= ratio <= FOLLOWER_DC[1]:
            raise MeasureError(f"closed-loop ratio {ratio:.4f} at {table['frequency'][0]:g} Hz: not a follower")
        gain = gain / (1 - gain)
    return table["frequency"], gain


def margins(paths, prefix, closed=False):
    """Phase margin and unity-gain frequency at each operating point, sorted by point.

    A point whose gain can't give a margin keeps None in place of it, so that only
    the points that a figure covers need to be sound.
    """
    if not paths:
        raise MeasureError(f"no {prefix}_*.dat files")
    result = []
    for path in paths:
        point = point_of(path, prefix)
        table = pllmeas.read_table(path)
        try:
            frequency, gain = loop_gain(table, closed)
            margin, crossover = pllmeas.phase_margin(frequency, gain)
        except MeasureError as error:
            result.append((point, None, str(error)))
            continue
        result.append((point, margin, crossover))
    return sorted(result, key=lambda item: item[0])


def worst_margin(points, low, high):
    """The point with the least margin inside [low, high]; every point there must have one."""
    inside = [point for point in points if low - 1e-9 <= point[0] <= high + 1e-9]
    if not inside:
        raise MeasureError(f"no operating point between {low} and {high}")
    for point, margin, detail in inside:
        if margin is None:
            raise MeasureError(f"at {point:g}: {detail}")
    return min(inside, key=lambda point: point[1])


def tracking_span(level, errors, tolerance):
    """Longest contiguous span of level over which every error is within tolerance."""
    level = np.asarray(level, dtype=float)
    if np.any(np.diff(level) <= 0):
        raise MeasureError("the sweep does not rise")
    good = np.all([np.abs(np.asarray(error, dtype=float)) <= tolerance for error in errors], axis=0)
    best = None
    start = None
    for index, inside in enumerate(list(good) + [False]):
        if inside and start is None:
            start = index
        elif not inside and start is not None:
            if best is None or level[index - 1] - level[start] > level[best[1]] - level[best[0]]:
                best = (start, index - 1)
            start = None
    if best is None:
        raise MeasureError(f"the follower misses by more than {tolerance * 1e3:g} mV everywhere")
    return float(level[best[0]]), float(level[best[1]])


def worst_error(level, errors, low, high):
    """Largest error magnitude over level from low to high; the sweep must cover both ends."""
    level = np.asarray(level, dtype=float)
    if level[0] > low or level[-1] < high:
        raise MeasureError(f"the sweep {level[0]:g} to {level[-1]:g} V does not cover {low:g} to {high:g} V")
    inside = (level >= low) & (level <= high)
    return float(max(np.max(np.abs(np.asarray(error, dtype=float)[inside])) for error in errors))


def do_margin(args):
    folder = run_dir()
    paths = sorted(glob.glob(os.path.join(folder, args.prefix + "_*.dat")))
    points = margins(paths, args.prefix, args.closed)
    for point, margin, detail in points:
        if margin is None:
            print(f"{args.prefix}: {point:.3f} V: {detail}", file=sys.stderr)
        else:
            print(f"{args.prefix}: {point:.3f} V: {margin:.2f} deg at {detail / 1e6:.2f} MHz", file=sys.stderr)
    point, margin, crossover = worst_margin(points, *args.band)
    print(f"{args.name}_deg = {margin:.4f}")
    print(f"{args.name}_at_v = {point:.4f}")
    print(f"{args.name}_ugf_mhz = {crossover / 1e6:.4f}")
    if args.span:
        point, margin, _ = worst_margin(points, *args.span)
        print(f"{args.name}_span_deg = {margin:.4f}")
        print(f"{args.name}_span_at_v = {point:.4f}")


def do_track(args):
    table = pllmeas.read_table(os.path.join(run_dir(), args.file))
    for name in [args.level] + args.errors:
        if name not in table:
            raise MeasureError(f"{args.file}: no column {name}")
    errors = [table[name] for name in args.errors]
    low, high = tracking_span(table[args.level], errors, args.tolerance)
    print(f"track_low_v = {low:.4f}")
    print(f"track_high_v = {high:.4f}")
    print(f"track_error_mv = {worst_error(table[args.level], errors, *args.band) * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    margin = commands.add_parser("margin", help="phase margin over the files PREFIX_<point>.dat")
    margin.add_argument("prefix")
    margin.add_argument("--band", nargs=2, type=float, required=True, metavar=("LOW", "HIGH"),
                        help="points that the main figure covers")
    margin.add_argument("--span", nargs=2, type=float, metavar=("LOW", "HIGH"), help="a wider span, printed apart")
    margin.add_argument("--name", default="pm")
    margin.add_argument("--closed", action="store_true", help="the files hold T = L / (1 + L)")
    margin.set_defaults(run=do_margin)
    track = commands.add_parser("track", help="span over which a follower tracks its input")
    track.add_argument("file")
    track.add_argument("--level", default="vctrl")
    track.add_argument("--errors", nargs="+", required=True)
    track.add_argument("--tolerance", type=float, default=0.01, help="V, for the span")
    track.add_argument("--band", nargs=2, type=float, required=True, metavar=("LOW", "HIGH"),
                       help="levels over which the worst error is printed")
    track.set_defaults(run=do_track)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
