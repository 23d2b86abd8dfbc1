#!/usr/bin/env python3
"""Long record of the real-number model at each corner's committed parameters, written as a document."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmodel  # noqa: E402
from pllmeas import MeasureError  # noqa: E402

COMMAND = "make model-long"


def microseconds(value):
    return "" if value is None else f"{value * 1e6:.3f}"


def describe(row):
    if row["event"] == "en":
        return "en rises" if row["value"] else "en falls"
    return f"reference delayed by {row['value']:.0f} degrees"


def corner_table(corner, rows):
    lines = [f"### {corner}", "",
             "| Event | At (us) | Lock from the event (us) | ready rises (us) | ready falls (us) | Last clk_out rise (us) |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lock = microseconds(row["lock"])
        if row["lock"] is None and not (row["event"] == "en" and row["value"] == 0):
            lock = "not locked"
        lines.append(f"| {describe(row)} | {row['time'] * 1e6:.3f} | {lock} | {microseconds(row['ready_up'])} | "
                     f"{microseconds(row['ready_down'])} | {microseconds(row['last_edge'])} |")
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="work folder for the runs")
    parser.add_argument("document", help="Markdown record to write")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"])
    args = parser.parse_args(argv)

    sections = []
    try:
        for corner in args.corners:
            folder = os.path.join(args.folder, corner)
            os.makedirs(folder, exist_ok=True)
            params = os.path.join(pllmodel.ROOT, "model", f"pll_params_{corner}.svh")
            log = pllmodel.run_model(folder, params, corner, top="model_long")
            events, changes = pllmodel.parse_record(log)
            rises = pllmodel.read_times(os.path.join(folder, "model_clk.txt"))
            sections += corner_table(corner, pllmodel.record_rows(events, changes, rises))
    except MeasureError as error:
        print(f"model_long: {error}", file=sys.stderr)
        return 1

    text = ["# Long record of the real-number model", "",
            "The real-number model (model/pll_model.sv) runs for 200 us at each corner's committed parameter "
            "file, with the lock detector's RTL for ready. The reference is delayed by a quarter, three "
            "quarters and half a period at three points, and en is dropped twice, once for 0.4 us and once "
            "for 10 us. Every figure below comes from the model, none from transistors.", "",
            "Lock is measured as in pll_lock (every later 1 us window of clk_out within 500 ppm of 48 MHz), "
            "from the event and within the span up to the next event. The ready columns give the first "
            "change of ready after the event, and the last column how long clk_out kept running after en "
            "fell.", "",
            f"Written by `{COMMAND}` (tools/model_long.py, bench benches/model_long.sv).", ""]
    with open(args.document, "w") as handle:
        handle.write("\n".join(text + sections))
    return 0


if __name__ == "__main__":
    sys.exit(main())
