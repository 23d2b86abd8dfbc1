#!/usr/bin/env python3
"""Figures from bench waveforms, run by signoff after a deck (post)."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmeas  # noqa: E402
from pllmeas import np  # noqa: E402
from pllmeas import MeasureError  # noqa: E402

ICP_BAND = (0.85, 1.2)


def run_dir():
    return os.environ.get("SIGNOFF_DIR", ".")


def in_run_dir(path):
    return path if os.path.isabs(path) else os.path.join(run_dir(), path)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def t90(args):
    waves = pllmeas.read_wrdata(in_run_dir(args.data))
    time = waves["time"]
    vdd = supply()
    event = pllmeas.column(waves, args.event)
    level = vdd / 2 if args.level == "half" else float(args.level)
    t_event = pllmeas.first_crossing(time, event, level, "rise")

    current = pllmeas.column(waves, "ib")
    hold = pllmeas.column(waves, "v(hold)")
    rail = pllmeas.column(waves, "v(vdd)")
    final_ratio = current[-1] / args.nominal
    released = hold[-1] < rail[-1] / 2

    # hold's last fall, and the supply at that moment
    falls = pllmeas.crossings(time, hold - rail / 2, 0.0, "fall")
    if released and len(falls):
        release = falls[-1]
        print(f"hold_release_ns = {(release - t_event) * 1e9:.3f}")
        print(f"vdd_release_v = {float(pllmeas.np.interp(release, time, rail)):.4f}")

    # a bias that never started or sits outside its planned range has no settling time
    low, high = args.band
    valid = released and low <= final_ratio <= high
    settle = pllmeas.settle_time(time, current, t_event) if valid else time[-1] - t_event
    print(f"final_ua = {current[-1] * 1e6:.4f}")
    print(f"final_ratio = {final_ratio:.4f}")
    print(f"bias_ok_end = {int(released)}")
    print(f"t90_ns = {settle * 1e9:.3f}")
    if args.settle is not None:
        print(f"settle_ns = {settle_in_band(time, current, t_event, args.settle / 100) * 1e9:.3f}")
    if not valid:
        print("bias did not start: hold high at the end or final current outside "
              f"{low} to {high} of {args.nominal * 1e6:g} uA", file=sys.stderr)


def settle_in_band(time, current, t_event, tolerance):
    """Time from the event until the current last enters tolerance x final around its final value; 0 if it never left."""
    final = current[-1]
    if final <= 0:
        raise MeasureError("final current is not positive")
    outside = np.nonzero((np.abs(current - final) > tolerance * final) & (time >= t_event))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(current) - 1:
        raise MeasureError("current ends outside its own band")
    level = final + np.sign(current[last] - final) * tolerance * final
    t_cross = time[last] + (level - current[last]) / (current[last + 1] - current[last]) * (time[last + 1] - time[last])
    return max(0.0, t_cross - t_event)


def band(text):
    """A current band 'LOW,HIGH' as shares of nominal."""
    try:
        low, high = (float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"band {text!r} is not LOW,HIGH")
    if not 0 < low < 1 < high:
        raise argparse.ArgumentTypeError(f"band {text!r} does not hold 1 strictly inside")
    return low, high


def offstate(args):
    log_path = in_run_dir(args.log)
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: no such file")
    with open(log_path) as handle:
        log_text = handle.read()
    if pllmeas.operating_point_fell_back(log_text):
        raise MeasureError("the operating point fell back to a transient one")

    vdd = supply()
    nodes = read_node_voltages(in_run_dir(args.nodes))
    rails = {"vdd", "vss", "0", "vddd"}
    floating = sorted(name for name, value in nodes.items()
                      if name not in rails and min(abs(value), abs(vdd - value)) > args.margin)
    for name in floating:
        print(f"floating node {name} at {nodes[name]:.3f} V", file=sys.stderr)
    print(f"floating_nodes = {len(floating)}")


def read_node_voltages(path):
    """Node voltages from an ngspice 'print all' after op: lines 'node = value'.

    Names with '#' are branch currents and the internal nodes of compiled device models, not nets.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    nodes = {}
    pattern = re.compile(r"^\s*(?:v\()?([^\s()=]+)\)?\s*=\s*([-+0-9.eE]+)\s*$")
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name = line.split("=")[0].strip()
            if "#" in name:
                continue
            match = pattern.match(line)
            if not match:
                raise MeasureError(f"{path}: unparsed line: {line.strip()}")
            name = match.group(1).lower()
            nodes[name] = float(match.group(2))
    if not nodes:
        raise MeasureError(f"{path}: no node voltages")
    return nodes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    settle = commands.add_parser("t90", help="bias settling after an event")
    settle.add_argument("data")
    settle.add_argument("--event", required=True, help="vector whose rising crossing starts the clock")
    settle.add_argument("--level", required=True, help="crossing level in volts, or 'half' for vdd/2")
    settle.add_argument("--nominal", required=True, type=float, help="design value of ib in amperes")
    settle.add_argument("--band", type=band, default=ICP_BAND,
                        help="final current as shares of nominal that count as started, LOW,HIGH (default 0.85,1.2)")
    settle.add_argument("--settle", type=float, metavar="PCT",
                        help="also print settle_ns, the time until ib stays within PCT percent of its final value")
    settle.set_defaults(handler=t90)

    off = commands.add_parser("offstate", help="nodes away from the rails with en low")
    off.add_argument("--nodes", default="nodes.txt")
    off.add_argument("--log", default="run.log")
    off.add_argument("--margin", type=float, default=0.1)
    off.set_defaults(handler=offstate)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
