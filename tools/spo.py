#!/usr/bin/env python3
"""Static phase offset of the real-number model with one mismatch sample's pump currents."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmodel  # noqa: E402
import spicerun  # noqa: E402
from pllmeas import MeasureError  # noqa: E402

RUN = 8e-6
# the model has settled to well under a picosecond by then at every corner
SETTLED = 5e-6


def pump_currents(log_text):
    values = spicerun.read_values(log_text, ["icp_up_ua", "icp_dn_ua"])
    for name, value in values.items():
        if not 1 < value < 100:
            raise MeasureError(f"{name} = {value:g} is not a pump current in uA")
    return values["icp_up_ua"] * 1e-6, values["icp_dn_ua"] * 1e-6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", default="run.log", help="the deck's log in $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        corner = os.environ.get("SIGNOFF_CORNER")
        if not folder or not corner:
            raise MeasureError("not run by signoff: SIGNOFF_DIR or SIGNOFF_CORNER unset")
        log_path = os.path.join(folder, args.log)
        if not os.path.isfile(log_path):
            raise MeasureError(f"{log_path}: no such file")
        with open(log_path) as handle:
            icp_up, icp_dn = pump_currents(handle.read())

        params = os.path.join(pllmodel.ROOT, "model", f"pll_params_{corner}.svh")
        log = pllmodel.run_model(folder, params, corner, top="model_spo",
                                 overrides={"ICP_UP": icp_up, "ICP_DN": icp_dn, "RUN": RUN * 1e9})
        t_end = pllmodel.log_value(log, "model_end_s")
        ref, fb = pllmodel.read_pfd_edges(os.path.join(folder, "model_pfd.txt"))
        offset = pllmodel.phase_offset(ref, fb, t_end - (RUN - SETTLED), t_end)
    except MeasureError as error:
        print(f"spo: {error}", file=sys.stderr)
        return 1
    print(f"spo_ps = {offset * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
