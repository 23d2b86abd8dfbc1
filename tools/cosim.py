"""The lock detector's synthesised netlist as logic in an ngspice run (d_cosim in Icarus)."""

import os
import subprocess

import pinloads
from pllmeas import MeasureError

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
NETLIST = os.path.join(ROOT, "build", "lockdet", "lockdet_synth.v")
PORTS = ["ref_ck", "fb_ck", "hold", "en"]
OUTPUT = "ready"


def cell_library():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    base = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
    return {"verilog": [os.path.join(base, "verilog", "sg13g2_stdcell.v"),
                        os.path.join(base, "verilog", "sg13g2_udp.v")],
            "liberty": os.path.join(base, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")}


def lockdet_includes(folder, netlist=NETLIST):
    """Compile the detector into folder for spice/lockdet_digital.spice; return the includes to add."""
    library = cell_library()
    for path in [netlist, library["liberty"]] + library["verilog"]:
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file (run make first)")

    # the cells' own timescale comes first and carries to the netlist
    vvp = os.path.join(folder, "lockdet_synth.vvp")
    command = ["iverilog", "-g2012", "-gno-specify", "-o", vvp] + library["verilog"] + [netlist]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"iverilog did not run: {error}")
    if result.returncode != 0 or not os.path.isfile(vvp):
        raise MeasureError("iverilog failed on the detector netlist: " + result.stderr.strip()[-400:])

    loads = os.path.join(folder, "lockdet_loads.spice")
    try:
        with open(library["liberty"]) as handle:
            liberty = handle.read()
        with open(netlist) as handle:
            text = handle.read()
        capacitance, found = pinloads.port_loads(text, pinloads.input_capacitances(liberty), PORTS)
        cell, pin = pinloads.port_driver(text, pinloads.output_pins(liberty), OUTPUT)
        resistance = pinloads.pull_up_resistance(liberty, cell, pin)
    except pinloads.LoadError as error:
        raise MeasureError(f"detector pin loads: {error}")
    with open(loads, "w") as handle:
        handle.write("* detector pin loads and output drive from the typ Liberty, written by tools/cosim.py\n")
        for port in PORTS:
            handle.write(f".param cin_{port}={capacitance[port] * 1e15:.3f}f\n")
        handle.write(f".param rout_{OUTPUT}={resistance:.1f}  ; pull-up of {cell} {pin}\n")
    return [loads, "spice/lockdet_digital.spice"]
