#!/usr/bin/env python3
"""Write the datasheet's results table from a signoff run's spec/table.md, with a source for each row."""

import argparse
import os
import re
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
BEGIN = "<!-- results: written by tools/datasheet.py, do not edit by hand -->"
END = "<!-- end of results -->"
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# rows judged on something other than a transistor netlist
SOURCES = {
    "lockdet_bench": "RTL around the model",
    "lockdet_reset": "RTL and gate level",
    "lockdet_flow": "routed layout, stock flow",
    "lockdet_pulse": "schematic, detector as gate netlist",
}


class SheetError(Exception):
    pass


def spec_rows(config_path):
    """Spec rows in signoff's order: the included files' rows first, then the configuration's own."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    includes = config.get("include", [])
    for path in [includes] if isinstance(includes, str) else includes:
        rows += spec_rows(os.path.join(ROOT, path))
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    rows += [dict(row, _benches=benches) for row in config.get("spec", [])]
    return rows


def parse_table(text):
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise SheetError("the table has no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != COLUMNS:
        raise SheetError(f"unexpected table columns {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise SheetError(f"unparsed table line: {line}")
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


def holds_core(bench):
    """Whether a bench's netlist holds the VCO core, which signoff simulates from its extracted layout."""
    if "command" in bench:
        return "vco_core" in bench.get("cell", [])
    path = os.path.join(ROOT, bench["deck"])
    with open(path) as handle:
        text = handle.read()
    return bool(re.search(r"^\.include\s+spice/(vco_core|pll)\.spice", text, re.MULTILINE))


def source(row, benches):
    bench_name = row["figure"].split(".")[0]
    if bench_name in SOURCES:
        return SOURCES[bench_name]
    about = row.get("about", "")
    if "model estimate" in about:
        return "model estimate from .noise"
    if "(loop model)" in about:
        return "loop model, transistor block runs"
    if "against transistors" in about:
        return "real-number model against schematic, extracted core"
    if "(model)" in about or "real-number model" in about:
        return "real-number model"
    bench = benches.get(bench_name)
    if bench is None:
        raise SheetError(f"row {row['name']}: no bench {bench_name}")
    return "schematic, extracted core" if holds_core(bench) else "schematic"


def results_table(config_path, table_text, run):
    specs = spec_rows(config_path)
    table = parse_table(table_text)
    if len(specs) != len(table):
        raise SheetError(f"{len(specs)} spec rows but {len(table)} table rows")
    benches = {}
    for spec in specs:
        benches.update(spec.get("_benches", {}))

    lines = [BEGIN, "", f"From {run}.", "",
             "| Row | Parameter | Limit | Worst | Unit | Where | Range | Source | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for spec, cells in zip(specs, table):
        if cells["Row"] != spec.get("about", "").strip():
            raise SheetError(f"table row {cells['Row']!r} is not spec row {spec['name']}")
        span = f"{cells['Least']} to {cells['Greatest']}" if cells["Least"] else ""
        status = cells["Status"].replace(" on the schematic", "")
        lines.append(f"| {spec['name']} | {cells['Row']} | {cells['Limit']} | {cells['Worst']} | {cells['Unit']} | "
                     f"{cells['Where']} | {span} | {source(spec, benches)} | {status} |")
    lines += ["", END]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="spec/table.md of a signoff run of the configuration")
    parser.add_argument("datasheet")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "pll.toml"))
    parser.add_argument("--run", required=True, help="the run that made the table, named in the datasheet")
    args = parser.parse_args(argv)
    try:
        with open(args.table) as handle:
            block = results_table(args.config, handle.read(), args.run)
        with open(args.datasheet) as handle:
            text = handle.read()
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            raise SheetError(f"{args.datasheet} needs exactly one results block")
        start = text.index(BEGIN)
        stop = text.index(END) + len(END)
        with open(args.datasheet, "w") as handle:
            handle.write(text[:start] + block + text[stop:])
    except (OSError, SheetError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
