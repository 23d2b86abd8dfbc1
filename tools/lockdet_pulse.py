#!/usr/bin/env python3
"""The lock detector's synthesised netlist in Icarus behind lockdet_pwr and the stop block on
transistors, through a short en pulse while locked."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cosim  # noqa: E402
import spicerun  # noqa: E402
from pllmeas import MeasureError  # noqa: E402

FIGURES = ["ready_rise_us", "pulse_ready_mv", "pulse_hold_mv", "ready_low_us"]


def main():
    try:
        corner = spicerun.Corner()
        log = spicerun.run_bench(corner, "lockdet_pulse", {}, timeout_s=900,
                                 includes=cosim.lockdet_includes(corner.folder))
        results = spicerun.read_values(log, FIGURES)
    except MeasureError as error:
        return spicerun.report("lockdet_pulse", {}, error)
    return spicerun.report("lockdet_pulse", results)


if __name__ == "__main__":
    sys.exit(main())
