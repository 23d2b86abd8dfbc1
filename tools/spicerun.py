"""Running ngspice decks from the project's command benches."""

import glob
import os
import re
import subprocess
import sys

from pllmeas import MeasureError, operating_point_fell_back

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
ERRORS = re.compile(r"^(error|.*\berror:|.*fatal|.*timestep too small|.*singular matrix|.*simulation interrupted|"
                    r".*no such vector|.*could not find|.*unknown subckt|.*measure.*failed|"
                    r".*unable to open input file|.*mismatched xspice/co-simulator)",
                    re.IGNORECASE | re.MULTILINE)


class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise MeasureError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = os.environ["SIGNOFF_DIR"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.options = os.environ.get("PLL_SPICE_OPTIONS", "method=gear reltol=1e-4")


def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = sorted(glob.glob(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi", "*.osdi")))
    if not osdi:
        raise MeasureError(f"no OSDI models under {pdk}/ihp-sg13g2")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(folder, name, text, timeout_s=3600):
    """Write NAME.sp in folder, run it in batch mode and return its log; any error raises."""
    write_spiceinit(folder)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, name + ".log")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{name}: ngspice ran over {timeout_s} s")
    with open(log_path) as handle:
        log_text = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}; see {log_path}")
    found = ERRORS.search(log_text)
    if found:
        raise MeasureError(f"{name}: {found.group(0).strip()} (see {log_path})")
    if operating_point_fell_back(log_text):
        raise MeasureError(f"{name}: the operating point fell back to a transient one (see {log_path})")
    return log_text


def parameter_include(corner, params, includes=()):
    """Text of the include that a bench deck reads: corner, cells, more netlists and .param lines."""
    lines = [f"* {corner.name} corner, cells and parameters",
             f".include {corner.header}", f".include {corner.netlist}", f".options {corner.options}"]
    lines += [f".include {os.path.join(ROOT, path)}" for path in includes]
    for name, value in params.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise MeasureError(f"not a parameter name: {name!r}")
        lines.append(f".param {name}={value:.6g}")
    return "\n".join(lines) + "\n"


def run_bench(corner, bench, params, name=None, timeout_s=3600, includes=()):
    """Run benches/BENCH.sp in the corner's folder with its parameters; return the log.

    The deck reads BENCH.inc from its own folder, so both are written there: the copy
    keeps the deck as it is in benches/, and NAME (default BENCH) names its log.
    """
    source = os.path.join(ROOT, "benches", bench + ".sp")
    if not os.path.isfile(source):
        raise MeasureError(f"{source}: no such file")
    with open(source) as handle:
        text = handle.read()
    if f".include {bench}.inc" not in text:
        raise MeasureError(f"{source} does not include {bench}.inc")
    with open(os.path.join(corner.folder, bench + ".inc"), "w") as handle:
        handle.write(parameter_include(corner, params, includes))
    return run_deck(corner.folder, name or bench, text, timeout_s)


def read_values(log_text, names):
    """Values printed by the deck as 'name = number'."""
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE)
        if not match:
            raise MeasureError(f"the deck printed no {name}")
        values[name] = float(match.group(1))
    return values


def report(name, results, error=None):
    """Print the figures found so far, then the error if there is one; return the exit status."""
    for figure, value in results.items():
        print(f"{figure} = {value:.4f}")
    if error is not None:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
