#!/usr/bin/env python3
"""Input pin loads of a synthesised netlist's ports, from the cells' Liberty, as SPICE parameters."""

import argparse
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
    args = parser.parse_args(argv)
    try:
        with open(args.liberty) as handle:
            pins = input_capacitances(handle.read())
        with open(args.netlist) as handle:
            loads, found = port_loads(handle.read(), pins, args.ports)
    except (OSError, LoadError) as error:
        print(f"pinloads: {error}", file=sys.stderr)
        return 1
    lines = [f"* input pin loads of {args.netlist}, written by tools/pinloads.py from {args.liberty}"]
    for port in args.ports:
        lines.append(f".param {args.prefix}{port}={loads[port] * 1e15:.3f}f  ; {found[port]} pins")
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
