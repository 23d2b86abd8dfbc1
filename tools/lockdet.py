#!/usr/bin/env python3
"""Lock detector benches: reset test, self-checking bench and the stock OpenROAD flow."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pllmeas import MeasureError  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
RTL = os.path.join(ROOT, "rtl", "lockdet.sv")
RESET_CASES = [(ref_run, fb_run) for ref_run in (1, 0) for fb_run in (1, 0)]
FLOW_FIGURES = ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                "setup_slack_fast_ns", "hold_slack_fast_ns"]


def kit_cells():
    pdk = os.environ.get("PDK_ROOT", "")
    folder = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    paths = [os.path.join(folder, name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise MeasureError("no cell models: " + ", ".join(missing))
    return paths


def work_folder(name):
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", name)
    os.makedirs(folder, exist_ok=True)
    return folder


def run(command, folder, log_name, timeout_s, env=None):
    """Run a command in folder with its output in log_name; return the log text, raise on any failure."""
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=timeout_s, env=env)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]}: not found")
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{command[0]} ran over {timeout_s} s (see {log_path})")
    with open(log_path) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode} (see {log_path})")
    return text


def synthesise(folder):
    """The synthesised netlist of rtl/lockdet.sv, made afresh in folder."""
    env = dict(os.environ, LOCKDET_OUT=folder)
    run(["yosys", "-q", "-l", os.path.join(folder, "yosys.log"), "-c", os.path.join(ROOT, "flow", "lockdet_synth.tcl")],
        ROOT, os.path.join(folder, "yosys.out"), 600, env)
    netlist = os.path.join(folder, "lockdet_synth.v")
    if not os.path.isfile(netlist) or "module lockdet(" not in open(netlist).read():
        raise MeasureError(f"{netlist}: no lockdet module")
    return netlist


def compile_bench(folder, name, sources, gate_level=False):
    program = os.path.join(folder, name + ".vvp")
    command = ["iverilog", "-g2012", "-o", program]
    if gate_level:
        command.append("-gno-specify")
    run(command + sources, folder, name + ".compile.log", 600)
    return program


def figure(text, name):
    values = re.findall(rf"^{re.escape(name)} = (-?\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasureError(f"expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


# reset test

def reset_case(text):
    """Unknown-output flag and the case line of one reset run."""
    cases = re.findall(r"^case (\S+): .*$", text, re.MULTILINE)
    if len(cases) != 1:
        raise MeasureError(f"expected one case line, found {len(cases)}")
    line = re.search(r"^case .*$", text, re.MULTILINE).group(0)
    return figure(text, "unknown_outputs") + figure(text, "high_in_hold"), line


def reset_main():
    folder = work_folder("reset")
    bench = os.path.join(ROOT, "benches", "lockdet_reset.sv")
    netlists = {
        "rtl": compile_bench(folder, "reset_rtl", [bench, RTL]),
        "gates": compile_bench(folder, "reset_gates", [bench, synthesise(folder)] + kit_cells(), gate_level=True),
    }
    unknown = 0
    for level, program in netlists.items():
        for ref_run, fb_run in RESET_CASES:
            name = f"reset_{level}_{ref_run}{fb_run}"
            text = run(["vvp", "-n", program, f"+ref_run={ref_run}", f"+fb_run={fb_run}"], folder, name + ".log", 600)
            found, line = reset_case(text)
            unknown += found
            print(f"{level}: {line}")
    print(f"unknown_outputs = {unknown}")
    return 0


# self-checking bench

def bench_result(text):
    """failures from the bench's log, checked against its case lines."""
    failures = figure(text, "failures")
    lines = re.findall(r"^case \S+: (ok|MISS)\b.*$", text, re.MULTILINE)
    if not lines:
        raise MeasureError("the bench printed no case line")
    misses = sum(1 for result in lines if result == "MISS")
    if misses != failures:
        raise MeasureError(f"failures = {failures} but {misses} case lines say MISS")
    return failures


CORNERS = ("tt", "slow", "fast")


def corner_figures(text, name):
    """Every 'NAME CORNER = X' line of the bench by corner; each corner must have one or more, all numbers."""
    values = {corner: [] for corner in CORNERS}
    for line in re.findall(rf"^{re.escape(name)}\b.*$", text, re.MULTILINE):
        match = re.fullmatch(rf"{re.escape(name)} (\w+) = (-?\d+(?:\.\d+)?)", line.strip())
        if not match or match.group(1) not in values:
            raise MeasureError(f"garbled line: {line.strip()}")
        values[match.group(1)].append(float(match.group(2)))
    missing = [corner for corner, found in values.items() if not found]
    if missing:
        raise MeasureError(f"no {name} figure at {', '.join(missing)}")
    return values


def worst_ref_loss(text):
    """ready's latest fall after the last reference edge over every corner's cases (ns)."""
    return max(max(found) for found in corner_figures(text, "ref_loss_fall_ns").values())


def worst_pulse_margin(text):
    """The least of ready's rise less the re-lock after a short en pulse over the corners (us)."""
    return min(min(found) for found in corner_figures(text, "pulse_ready_margin_us").values())


def bench_main():
    folder = work_folder("bench")
    bench = os.path.join(ROOT, "benches", "lockdet_bench.sv")
    includes = ["-I", os.path.join(ROOT, "model"), "-I", os.path.join(ROOT, "rtl")]
    program = compile_bench(folder, "lockdet_bench", includes + [bench])
    text = run(["vvp", "-n", program], folder, "lockdet_bench.log", 1800)
    failures = bench_result(text)
    ref_loss = worst_ref_loss(text)
    margin = worst_pulse_margin(text)
    for line in sorted(re.findall(r"^case .*$", text, re.MULTILINE)):
        print(line)
    print(f"failures = {failures}")
    print(f"ref_loss_fall_ns = {ref_loss:.3f}")
    print(f"pulse_ready_margin_us = {margin:.4f}")
    return 0


def flow_figures(work):
    """Route violations and the four slacks from the flow's reports in work."""
    reports = os.path.join(work, "reports", "ihp-sg13g2", "lockdet", "base")
    logs = os.path.join(work, "logs", "ihp-sg13g2", "lockdet", "base")
    slack_report = os.path.join(reports, "6_corner_slack.rpt")
    if not os.path.isfile(slack_report):
        raise MeasureError(f"{slack_report}: no such file")
    text = open(slack_report).read()
    results = {"route_violations": metric(os.path.join(logs, "5_2_route.json"), "detailedroute__route__drc_errors")}
    for name in FLOW_FIGURES[1:]:
        values = re.findall(rf"^{name} = (-?\d+\.\d+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise MeasureError(f"{slack_report}: expected one {name} line, found {len(values)}")
        results[name] = float(values[0])

    # the corner report must agree with the flow's own worst slack
    final = os.path.join(logs, "6_report.json")
    for check in ("setup", "hold"):
        worst = metric(final, f"finish__timing__{check}__ws")
        ours = min(results[f"{check}_slack_slow_ns"], results[f"{check}_slack_fast_ns"])
        if abs(worst - ours) > 0.001:
            raise MeasureError(f"worst {check} slack {ours} by corner but {worst} in {final}")
    return results


def metric(path, key):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        value = json.load(open(path))[key]
    except (ValueError, KeyError):
        raise MeasureError(f"{path}: no {key}")
    if not isinstance(value, (int, float)):
        raise MeasureError(f"{path}: {key} is {value!r}")
    return value


def flow_main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise MeasureError("FLOW_HOME does not hold the flow")
    work = os.path.join(work_folder("flow"), "work")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    env = dict(os.environ, LOCKDET_ROOT=ROOT)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}", f"WORK_HOME={work}"],
        work, "flow.log", 3600, env)
    results = flow_figures(work)
    print(f"route_violations = {results['route_violations']}")
    for name in FLOW_FIGURES[1:]:
        print(f"{name} = {results[name]:.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["reset", "bench", "flow"])
    args = parser.parse_args(argv)
    action = {"reset": reset_main, "bench": bench_main, "flow": flow_main}[args.bench]
    try:
        return action()
    except MeasureError as error:
        print(f"lockdet {args.bench}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
