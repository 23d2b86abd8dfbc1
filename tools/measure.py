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


def stop(args):
    waves = pllmeas.read_wrdata(in_run_dir(args.data))
    time = waves["time"]
    nominal = supply()
    rail = pllmeas.column(waves, "v(vdd)")
    clk = pllmeas.column(waves, "v(clk_out)")
    en = pllmeas.column(waves, "v(en)")
    hold = pllmeas.column(waves, "v(hold)")
    hold_raw = pllmeas.column(waves, "v(hold_raw)")
    run = pllmeas.column(waves, "v(run)")

    # Levels follow the supply, since clk_out and the logic sag with it in a dip.
    def edges(signal, edge, share=0.5):
        return pllmeas.crossings(time, signal - share * rail, 0.0, edge)

    rises = edges(clk, "rise")
    falls = edges(clk, "fall")
    wakes = edges(en, "rise")
    if args.cases == "dip":
        starts = pllmeas.crossings(time, rail, 0.95 * nominal, "fall")
    else:
        starts = edges(en, "fall")
    if len(starts) == 0:
        raise MeasureError(f"no {args.cases} case in the run")

    before = rises[rises < starts[0]]
    if len(before) < 4:
        raise MeasureError("fewer than four clk_out rises before the first case")
    period = (before[-1] - before[-4]) / 3

    # A pulse that misses a fifth or four fifths of the rail changes the edge counts there.
    runts = 0
    for share in (0.2, 0.8):
        runts += abs(len(edges(clk, "rise", share)) - len(rises))
        runts += abs(len(edges(clk, "fall", share)) - len(falls))

    # shortest pulse ending after the first case
    marks = sorted([(t, "high") for t in rises] + [(t, "low") for t in falls])
    shortest = None
    for (begin, level), (finish, _) in zip(marks[:-1], marks[1:]):
        if finish > starts[0] and (shortest is None or finish - begin < shortest[0]):
            shortest = (finish - begin, level, finish)
    if shortest is None:
        raise MeasureError("no clk_out pulse ends after the first case")
    min_pulse_pct = 0.0 if runts else 100 * shortest[0] / period

    def at(signal, instant):
        return float(np.interp(instant, time, signal))

    def first_after(times, begin, end):
        inside = times[(times > begin) & (times < end)]
        return inside[0] if len(inside) else None

    hold_raw_rises = edges(hold_raw, "rise")
    rail_back = pllmeas.crossings(time, rail, 0.95 * nominal, "rise")
    stopped = waves.get("v(xstop.stopped)")
    late = waves.get("v(xstop.late)")
    path_known = stopped is not None and late is not None
    stopped_rises = edges(stopped, "rise") if path_known else None
    late_rises = edges(late, "rise") if path_known else None
    hold_rises = edges(hold, "rise")

    wrong = missed = pending = high_at_lockout = late_path = 0
    phases, margins, en_to_hold, restarts, lockout_v = [], [], [], [], []
    for index, start in enumerate(starts):
        end = starts[index + 1] if index + 1 < len(starts) else time[-1]
        wake = first_after(wakes, start, end)
        if wake is not None:
            end = wake
        check = end - 2e-9

        # the instant the case acts: the lockout's assertion, or en's fall
        if args.cases == "dip":
            instant = first_after(hold_raw_rises, start, end)
            if instant is None:
                missed += 1
                print(f"case {index + 1} at {start * 1e9:.1f} ns: hold_raw never rose")
                continue
            lockout_v.append(at(rail, instant))
            clk_high = at(clk, instant) > at(rail, instant) / 2
            high_at_lockout += int(clk_high)
            en_low = at(en, instant) < at(rail, instant) / 2
            if en_low:
                dropped = edges(en, "fall")
                dropped = dropped[dropped < instant]
                if len(dropped) and not np.any((falls > dropped[-1]) & (falls < instant)):
                    pending += 1
            else:
                back = first_after(rail_back, instant, end)
                restart = first_after(rises, instant, end)
                if back is not None and restart is not None:
                    restarts.append(restart - back)
            detail = f"lockout at {instant * 1e9:.1f} ns and {lockout_v[-1]:.3f} V, clk_out " \
                     f"{'high' if clk_high else 'low'}, en {'low' if en_low else 'high'}"
        else:
            instant = start
            raised = first_after(hold_rises, start, end)
            if raised is not None:
                en_to_hold.append(raised - start)
            detail = f"en falls at {start * 1e9:.1f} ns, hold rises " + \
                (f"{(raised - start) * 1e9:.1f} ns later" if raised is not None else "never")
            if path_known:
                t_stopped = first_after(stopped_rises, start, end)
                t_late = first_after(late_rises, start, end)
                if t_late is None:
                    raise MeasureError(f"case {index + 1}: late never rose before the next wake")
                if t_stopped is None or t_stopped > t_late:
                    late_path += 1
                margins.append(t_late - (t_stopped if t_stopped is not None else end))
                detail += f", margin to late {margins[-1] * 1e9:.1f} ns"

        # phase against the period just before, since the ring slows in a dip
        earlier = rises[rises < instant]
        if len(earlier) >= 2:
            cycles = (instant - earlier[-1]) / (earlier[-1] - earlier[-2])
            phases.append(100 * (cycles - np.floor(cycles)))

        # state just before the next case or wake
        v_rail = at(rail, check)
        if at(en, check) > v_rail / 2:
            toggling = np.count_nonzero((rises > check - 5 * period) & (rises < check)) >= 2
            good = toggling and at(hold, check) < 0.1 * v_rail
            state = "running" if good else "not running"
        else:
            good = at(clk, check) < 0.1 * v_rail and at(hold, check) > 0.9 * v_rail and at(run, check) < 0.1 * v_rail
            state = "asleep" if good else "not asleep"
        wrong += int(not good)
        print(f"case {index + 1}: {detail}, {state} at {check * 1e9:.1f} ns")

    print(f"shortest pulse {shortest[1]}, {shortest[0] * 1e9:.3f} ns, ends at {shortest[2] * 1e9:.1f} ns; runts {runts}")
    print(f"period_ns = {period * 1e9:.3f}")
    print(f"min_pulse_pct = {min_pulse_pct:.3f}")
    print(f"wrong_state = {wrong}")
    print(f"phase_gap_pct = {phase_gap(phases):.3f}")
    if args.cases == "dip":
        print(f"missed_lockouts = {missed}")
        print(f"pending_stops = {pending}")
        print(f"high_at_lockout = {high_at_lockout}")
        if lockout_v:
            print(f"lockout_v = {max(lockout_v):.4f}")
        if restarts:
            print(f"restart_ns = {max(restarts) * 1e9:.3f}")
    else:
        if en_to_hold:
            print(f"en_to_hold_ns = {max(en_to_hold) * 1e9:.3f}")
        if path_known:
            print(f"late_path = {late_path}")
            print(f"late_margin_ns = {min(margins) * 1e9:.3f}")


def phase_gap(phases):
    """Widest gap between phases in percent of a period, taken round the circle; 100 for fewer than two."""
    if len(phases) < 2:
        return 100.0
    ordered = np.sort(np.asarray(phases, dtype=float))
    gaps = np.diff(np.concatenate((ordered, [ordered[0] + 100])))
    return float(np.max(gaps))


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

    clock_stop = commands.add_parser("stop", help="clk_out pulses and the state after each disable or supply dip")
    clock_stop.add_argument("data")
    clock_stop.add_argument("--cases", required=True, choices=["dip", "en"],
                            help="what starts a case: the supply falling through 95%% of nominal, or en falling")
    clock_stop.set_defaults(handler=stop)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
