#!/usr/bin/env python3
"""Gate-level Verilog from Yosys to a SPICE subcircuit over the kit's standard cells."""

import argparse
import os
import re
import sys


class NetlistError(Exception):
    pass


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\s*\[\d+\])?)"


def strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)


def read_cell_ports(spice_text):
    """Port order of every .subckt in the kit's cell library, continuation lines joined."""
    ports = {}
    lines = spice_text.splitlines()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        follow = index + 1
        while follow < len(lines) and lines[follow].startswith("+"):
            words += lines[follow][1:].split()
            follow += 1
        ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def read_cell_bodies(spice_text):
    """Text of every .subckt ... .ends block, by cell name."""
    bodies = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", spice_text, flags=re.S | re.M | re.I):
        bodies[match.group(1)] = match.group(0)
    return bodies


def read_cell_outputs(verilog_text):
    """Output pins of every module in the kit's Verilog cell models."""
    outputs = {}
    for match in re.finditer(r"\bmodule\s+(\w+)\b(.*?)\bendmodule\b", strip_comments(verilog_text), flags=re.S):
        names = set()
        for declaration in re.finditer(r"\boutput\s+([^;]+);", match.group(2)):
            names.update(name.strip() for name in declaration.group(1).split(","))
        outputs[match.group(1)] = names
    return outputs


def net_name(identifier):
    """A SPICE-safe net name: escaped Verilog names and bit selects become plain words."""
    name = identifier.strip()
    if name.startswith("\\"):
        name = name[1:]
    name = re.sub(r"\s+", "", name)
    name = re.sub(r"[\[\]\.\\/:]", "_", name).strip("_")
    if not re.fullmatch(r"[A-Za-z0-9_$]+", name):
        raise NetlistError(f"net {identifier!r} has no SPICE name")
    # Yosys's _000_ would become node 000, which a simulator may read as ground
    if name[0].isdigit() or name.lower() == "gnd":
        name = "n" + name
    return name


def parse_module(verilog_text, top):
    """Ports and cell instances of one flat gate-level module."""
    text = strip_comments(verilog_text)
    module = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if not module:
        raise NetlistError(f"no module {top}")
    ports = [word.strip() for word in module.group(1).split(",") if word.strip()]
    body = module.group(2)

    instances = []
    statements = [part.strip() for part in body.split(";") if part.strip()]
    for statement in statements:
        keyword = statement.split()[0]
        if keyword in ("input", "output", "wire"):
            continue
        if keyword == "assign":
            raise NetlistError(f"assign is not supported, use buffers: {statement}")
        match = re.fullmatch(rf"(\w+)\s+({IDENTIFIER})\s*\((.*)\)", statement, flags=re.S)
        if not match:
            raise NetlistError(f"unparsed statement: {statement[:80]}")
        cell, name, pin_text = match.groups()
        pins = {}
        for pin in re.finditer(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)\s*(?:,|$)", pin_text.strip()):
            pins[pin.group(1)] = pin.group(2)
        stripped = re.sub(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", "", pin_text).replace(",", "").strip()
        if stripped:
            raise NetlistError(f"instance {name}: unparsed pins {stripped[:60]!r}")
        instances.append((cell, net_name(name), pins))
    if not instances:
        raise NetlistError(f"module {top} has no cell instances")
    return ports, instances


def convert(verilog_text, cell_spice, cell_verilog, top, renames, power, ground):
    cell_ports = read_cell_ports(cell_spice)
    cell_bodies = read_cell_bodies(cell_spice)
    cell_outputs = read_cell_outputs(cell_verilog)
    ports, instances = parse_module(verilog_text, top)

    for old in renames:
        if old not in ports:
            raise NetlistError(f"port {old} to rename is not a port of {top}")
    port_nets = {net_name(port): renames.get(port, net_name(port)) for port in ports}
    supplies = {"VDD": power, "VSS": ground}

    lines = []
    used = []
    dangling = 0
    devices = 0
    spice_names = {}
    for cell, name, pins in instances:
        if cell not in cell_ports or cell not in cell_bodies:
            raise NetlistError(f"instance {name}: cell {cell} is not in the SPICE library")
        if cell not in cell_outputs:
            raise NetlistError(f"instance {name}: cell {cell} is not in the Verilog library")
        unknown = set(pins) - set(cell_ports[cell])
        if unknown:
            raise NetlistError(f"instance {name}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in cell_ports[cell]:
            if pin in supplies:
                nodes.append(supplies[pin])
                continue
            net = pins.get(pin, "")
            if re.fullmatch(r"\d*'[bB][01xXzZ]+|\d+", net):
                raise NetlistError(f"instance {name}: constant {net} on {pin}, use tie cells")
            if not net:
                if pin not in cell_outputs[cell]:
                    raise NetlistError(f"instance {name}: input {pin} of {cell} is not connected")
                dangling += 1
                nodes.append(f"open_{dangling}")
                continue
            plain = net_name(net)
            if spice_names.setdefault(plain, net) != net:
                raise NetlistError(f"nets {spice_names[plain]!r} and {net!r} both become {plain}")
            nodes.append(port_nets.get(plain, plain))
        lines.append(f"x{name} {' '.join(nodes)} {cell}")
        devices += sum(1 for line in cell_bodies[cell].splitlines()[1:] if line[:1].lower() in ("x", "m"))
        if cell not in used:
            used.append(cell)

    header = [f"* {top}: gate-level netlist over the kit's standard cells", ""]
    for cell in sorted(used):
        header += [cell_bodies[cell], ""]
    subckt_ports = [port_nets[net_name(port)] for port in ports] + [power, ground]
    text = "\n".join(header + [f".subckt {top} {' '.join(subckt_ports)}"] + lines + [f".ends {top}", ""])
    return text, len(instances), devices


def rename(text):
    if "=" not in text:
        raise argparse.ArgumentTypeError(f"rename {text!r} is not OLD=NEW")
    old, new = (part.strip() for part in text.split("=", 1))
    return old, new


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells-spice", required=True)
    parser.add_argument("--cells-verilog", required=True)
    parser.add_argument("--rename", type=rename, action="append", default=[], metavar="OLD=NEW")
    parser.add_argument("--power", default="vdd")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args(argv)

    try:
        texts = []
        for path in (args.verilog, args.cells_spice, args.cells_verilog):
            if not os.path.isfile(path):
                raise NetlistError(f"{path}: no such file")
            with open(path) as handle:
                texts.append(handle.read())
        text, count, devices = convert(*texts, args.top, dict(args.rename), args.power, args.ground)
    except NetlistError as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"{args.output}: {count} cells, {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
