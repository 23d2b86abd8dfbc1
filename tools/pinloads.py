#!/usr/bin/env python3
"""Input pin loads of a synthesised netlist's ports, and the drive of the cell behind an output port,
from the cells' Liberty, as SPICE parameters."""

import argparse
import math
import re
import sys

CELL = re.compile(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)")
PIN = re.compile(r"^\s*pin\s*\(\s*\"?([\w$\[\]]+)\"?\s*\)")
DIRECTION = re.compile(r"^\s*direction\s*:\s*\"?(\w+)\"?\s*;")
CAPACITANCE = re.compile(r"^\s*capacitance\s*:\s*([-+0-9.eE]+)\s*;")
UNIT = re.compile(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*(\w+)\s*\)")
UNITS = {"ff": 1e-15, "pf": 1e-12}

INSTANCE = re.compile(r"^\s*(\w+)\s+([\w\\$.\[\]]+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*;", re.MULTILINE)
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}

GROUP = re.compile(r"\b(\w+)\s*\(\s*\"?([^\")]*?)\"?\s*\)\s*\{")
BRACE = re.compile(r"[{}]")
TIME_UNIT = re.compile(r"time_unit\s*:\s*\"?\s*([0-9.eE+-]+)\s*(\w+)\"?\s*;")
TIMES = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}


class LoadError(Exception):
    pass


def input_capacitances(liberty_text):
    """Capacitance in farads of every input pin, by cell and pin."""
    unit = UNIT.search(liberty_text)
    if not unit or unit.group(2).lower() not in UNITS:
        raise LoadError("the Liberty states no capacitive_load_unit in fF or pF")
    scale = float(unit.group(1)) * UNITS[unit.group(2).lower()]

    pins = {}
    cell = pin = direction = None
    for line in liberty_text.splitlines():
        if match := CELL.match(line):
            cell, pin, direction = match.group(1), None, None
        elif (match := PIN.match(line)) and cell:
            pin, direction = match.group(1), None
        elif (match := DIRECTION.match(line)) and pin:
            direction = match.group(1)
        elif (match := CAPACITANCE.match(line)) and pin and direction == "input":
            pins.setdefault(cell, {})[pin] = float(match.group(1)) * scale
    if not pins:
        raise LoadError("no input pin capacitance found in the Liberty")
    return pins


def output_pins(liberty_text):
    """Output pin names of every cell."""
    pins = {}
    cell = pin = None
    for line in liberty_text.splitlines():
        if match := CELL.match(line):
            cell, pin = match.group(1), None
        elif (match := PIN.match(line)) and cell:
            pin = match.group(1)
        elif (match := DIRECTION.match(line)) and pin and match.group(1) == "output":
            pins.setdefault(cell, set()).add(pin)
    return pins


def groups(text, kind):
    """(name, body) of each group of the given kind in text, outside groups of the same kind."""
    found = []
    position = 0
    while match := GROUP.search(text, position):
        depth, end = 1, None
        for brace in BRACE.finditer(text, match.end()):
            depth += 1 if brace.group() == "{" else -1
            if depth == 0:
                end = brace.end()
                break
        if end is None:
            raise LoadError(f"unclosed group {match.group(1)} ({match.group(2)}) in the Liberty")
        if match.group(1) == kind:
            found.append((match.group(2), text[match.end():end - 1]))
            position = end
        else:
            position = match.end()
    return found


def numbers(body, key):
    """The numbers of a table attribute such as index_1 or values, rows joined."""
    match = re.search(rf"\b{key}\s*\((.*?)\)\s*;", body, re.DOTALL)
    if not match:
        raise LoadError(f"a table has no {key}")
    rows = re.findall(r"\"([^\"]*)\"", match.group(1))
    try:
        return [[float(value) for value in row.split(",")] for row in rows]
    except ValueError:
        raise LoadError(f"a table's {key} is not a list of numbers")


def library_attribute(liberty_text, name, default=None):
    match = re.search(rf"\b{name}\s*:\s*([-+0-9.eE]+)\s*;", liberty_text)
    if not match:
        if default is None:
            raise LoadError(f"the Liberty states no {name}")
        return default
    return float(match.group(1))


def pull_up_resistance(liberty_text, cell, pin):
    """Pull-up resistance in ohms of a cell's output, the smallest of its arcs.

    Past the cell's own delay the output edge is that of a resistor charging the load, so the
    rise transition grows with the load by R ln((1 - lower) / (1 - upper)) between the slew
    thresholds. We take the slope between the two largest loads at the fastest input edge, and
    the strongest arc, since a stronger pull-up is the harder one for a clamp to hold down.
    """
    unit = UNIT.search(liberty_text)
    time = TIME_UNIT.search(liberty_text)
    if not unit or unit.group(2).lower() not in UNITS:
        raise LoadError("the Liberty states no capacitive_load_unit in fF or pF")
    if not time or time.group(2).lower() not in TIMES:
        raise LoadError("the Liberty states no time_unit in ps, ns or us")
    scale = float(time.group(1)) * TIMES[time.group(2).lower()] / (float(unit.group(1)) * UNITS[unit.group(2).lower()])
    lower = library_attribute(liberty_text, "slew_lower_threshold_pct_rise") / 100
    upper = library_attribute(liberty_text, "slew_upper_threshold_pct_rise") / 100
    derate = library_attribute(liberty_text, "slew_derate_from_library", 1.0)
    if not 0 <= lower < upper < 1:
        raise LoadError(f"slew thresholds {lower:g} and {upper:g} are not a rising pair")

    cells = [body for name, body in groups(liberty_text, "cell") if name == cell]
    if len(cells) != 1:
        raise LoadError(f"cell {cell} is in the Liberty {len(cells)} times")
    outputs = [body for name, body in groups(cells[0], "pin") if name == pin]
    if len(outputs) != 1:
        raise LoadError(f"cell {cell} has no single pin {pin}")

    resistances = []
    for _related, timing in groups(outputs[0], "timing"):
        for _template, table in groups(timing, "rise_transition"):
            loads = numbers(table, "index_2")[0]
            values = numbers(table, "values")
            if len(loads) < 2 or any(len(row) != len(loads) for row in values):
                raise LoadError(f"{cell}/{pin}: a rise_transition table does not match its loads")
            slope = (values[0][-1] - values[0][-2]) / (loads[-1] - loads[-2])
            resistances.append(slope * derate * scale / math.log((1 - lower) / (1 - upper)))
    if not resistances:
        raise LoadError(f"{cell}/{pin} has no rise_transition table")
    if min(resistances) <= 0:
        raise LoadError(f"{cell}/{pin}: the rise transition does not grow with the load")
    return min(resistances)


def aliases_of(netlist_text, port):
    """The port and every net that assign statements join to it, either way."""
    links = {}
    for target, source in ASSIGN.findall(netlist_text):
        links.setdefault(source, set()).add(target)
        links.setdefault(target, set()).add(source)
    nets = {port}
    pending = [port]
    while pending:
        for net in links.get(pending.pop(), ()):
            if net not in nets:
                nets.add(net)
                pending.append(net)
    return nets


def port_driver(netlist_text, outputs, port):
    """Cell and output pin of the one instance that drives the port."""
    nets = aliases_of(netlist_text, port)
    drivers = []
    for cell, _name, body in INSTANCE.findall(netlist_text):
        if cell in KEYWORDS:
            continue
        for pin, net in CONNECTION.findall(body):
            if net in nets and pin in outputs.get(cell, ()):
                drivers.append((cell, pin))
    if len(drivers) != 1:
        raise LoadError(f"port {port} has {len(drivers)} drivers, not one")
    return drivers[0]


def port_loads(netlist_text, pins, ports):
    """Sum of the input pin capacitances that each port drives, through assign aliases."""
    aliases = {}
    for target, source in ASSIGN.findall(netlist_text):
        aliases.setdefault(source, []).append(target)

    loads = {port: 0.0 for port in ports}
    found = {port: 0 for port in ports}
    for port in ports:
        nets = {port}
        pending = [port]
        while pending:
            for target in aliases.get(pending.pop(), []):
                if target not in nets:
                    nets.add(target)
                    pending.append(target)
        for cell, _name, body in INSTANCE.findall(netlist_text):
            if cell in KEYWORDS:
                continue
            for pin, net in CONNECTION.findall(body):
                if net not in nets:
                    continue
                if cell not in pins:
                    raise LoadError(f"cell {cell} is not in the Liberty")
                if pin in pins[cell]:
                    loads[port] += pins[cell][pin]
                    found[port] += 1
    missing = [port for port in ports if found[port] == 0]
    if missing:
        raise LoadError("no cell input on port " + ", ".join(missing))
    return loads, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("liberty")
    parser.add_argument("output")
    parser.add_argument("--ports", nargs="+", required=True)
    parser.add_argument("--prefix", default="cin_")
    parser.add_argument("--drivers", nargs="*", default=[], help="output ports whose cell's pull-up to give")
    args = parser.parse_args(argv)
    try:
        with open(args.liberty) as handle:
            liberty = handle.read()
        with open(args.netlist) as handle:
            netlist = handle.read()
        loads, found = port_loads(netlist, input_capacitances(liberty), args.ports)
        drives = {}
        for port in args.drivers:
            cell, pin = port_driver(netlist, output_pins(liberty), port)
            drives[port] = (cell, pin, pull_up_resistance(liberty, cell, pin))
    except (OSError, LoadError) as error:
        print(f"pinloads: {error}", file=sys.stderr)
        return 1
    lines = [f"* input pin loads of {args.netlist}, written by tools/pinloads.py from {args.liberty}"]
    for port in args.ports:
        lines.append(f".param {args.prefix}{port}={loads[port] * 1e15:.3f}f  ; {found[port]} pins")
    for port, (cell, pin, resistance) in drives.items():
        lines.append(f".param rout_{port}={resistance:.1f}  ; pull-up of {cell} {pin}")
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
