"""Real-number loop model: parameters from block runs, Icarus runs and the model's own figures."""

import os
import re
import subprocess

import numpy as np

import pllmeas
from pllmeas import MeasureError

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

F_REF = 24e6
F_OUT = 48e6
PPM = 500
WINDOW = 1e-6

# staircase timing of benches/model_tune.sp
# The ring starts quickly at the first level. Levels 0.25 and 0.3 V sit near the
# floor current, where a period can be 70 ns at slow, so they get long slots with
# a longer settling after the step down. A window of one and a half periods holds
# a whole period between rising or between falling edges. Below the knee the
# table takes its floor frequency from model_start.
TUNE_LEVELS = [0.85, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7]
TUNE_SLOTS = [100e-9, 240e-9, 380e-9]
TUNE_STEP = 60e-9
TUNE_SETTLE = 15e-9
TUNE_SETTLE_LONG = 30e-9
# the ring leaves reset at 20 ns
TUNE_START = 60e-9

# benches/model_pfd.sp: hold falls at 20 ns, the reference rises at 25 ns
PFD_STOP = 90e-9
PFD_FROM = 22e-9
PFD_BEFORE = 12e-9
PFD_AFTER = 20e-9

# benches/model_start.sp
START_STOP = 500e-9

# the filter is read where C1 is a short beside R and C2 still matters
FILTER_FIT_HZ = 10e6


# block runs

def tune_params(levels):
    if len(levels) != 7:
        raise MeasureError(f"the staircase has seven levels, not {len(levels)}")
    params = {f"level{index}": level for index, level in enumerate(levels)}
    params.update({f"t{index}": slot for index, slot in enumerate(TUNE_SLOTS)})
    params["step"] = TUNE_STEP
    return params


def tune_end(count):
    return TUNE_SLOTS[-1] + (count - len(TUNE_SLOTS)) * TUNE_STEP


def tune_windows(count):
    """Measurement window of each level: the long slots, then each step, after the settling."""
    ends = list(TUNE_SLOTS) + [TUNE_SLOTS[-1] + index * TUNE_STEP for index in range(1, count - len(TUNE_SLOTS) + 1)]
    settles = [TUNE_SETTLE_LONG if index < len(TUNE_SLOTS) else TUNE_SETTLE for index in range(1, count)]
    starts = [TUNE_START] + [end + settle for end, settle in zip(ends[:-1], settles)]
    return list(zip(starts, ends))[:count]


def tune_table(waves, levels, vdd):
    """vco_ck frequency at each level of the staircase."""
    time = waves["time"]
    clock = pllmeas.column(waves, "v(vco_ck)")
    rises = pllmeas.crossings(time, clock, vdd / 2, "rise")
    falls = pllmeas.crossings(time, clock, vdd / 2, "fall")
    if len(time) == 0 or time[-1] < tune_end(len(levels)) * 0.999:
        raise MeasureError("the staircase run ends early")
    frequencies = []
    for level, (start, stop) in zip(levels, tune_windows(len(levels))):
        frequency = pllmeas.window_frequency(rises, start, stop - start)
        if frequency is None:
            frequency = pllmeas.window_frequency(falls, start, stop - start)
        if frequency is None:
            raise MeasureError(f"the ring does not run at vctrl = {level:.3f} V")
        frequencies.append(frequency)
    return np.array(frequencies)


def filter_fit(frequency, impedance, at=FILTER_FIT_HZ):
    """R, C1 and C2 of the filter from its impedance at vctrl, which takes in the pump's and the
    follower's capacitance too: C1 + C2 at the lowest frequency, then R and C2 at `at`."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = 1 / np.asarray(impedance, dtype=complex)
    omega = 2 * np.pi * frequency
    if len(frequency) < 2 or frequency[0] > at / 100 or frequency[-1] < at:
        raise MeasureError(f"the sweep must run from below {at / 100:g} Hz to {at:g} Hz")
    total = admittance[0].imag / omega[0]
    index = int(np.argmin(np.abs(frequency - at)))
    conductance, susceptance = admittance[index].real, admittance[index].imag / omega[index]
    if total <= 0 or conductance <= 0 or susceptance <= 0:
        raise MeasureError("the filter impedance is not a resistor and capacitors")
    # Y = jwC2 + jwC1 / (1 + jwRC1), solved by fixed point from its high-frequency limits
    resistance, c2 = 1 / conductance, susceptance
    for _ in range(30):
        c1 = total - c2
        ratio = (omega[index] * resistance * c1) ** 2
        resistance = ratio / (1 + ratio) / conductance
        c2 = susceptance - c1 / (1 + ratio)
    if not 0 < c2 < total:
        raise MeasureError(f"C2 of {c2:.3g} F is outside the filter's {total:.3g} F")
    return float(resistance), float(total - c2), float(c2)


def tuning_curve(levels, frequencies, floor):
    """The model's table: the floor frequency at 0 V, then the staircase in rising order."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(levels) != len(frequencies) or np.any(levels <= 0):
        raise MeasureError("every staircase level must be above 0 V and have a frequency")
    order = np.argsort(levels)
    return np.concatenate(([0.0], levels[order])), np.concatenate(([floor], frequencies[order]))


def pulse_charges(time, current, edges, before=PFD_BEFORE, after=PFD_AFTER):
    """Charge of the current pulse around each edge, less the current just before it."""
    charges = []
    for edge in edges:
        if edge - before < time[0] or edge + after > time[-1]:
            continue
        quiet = pllmeas.mean_over(time, current, edge - before, edge - before / 2)
        pulse = pllmeas.mean_over(time, current, edge - before / 2, edge + after)
        charges.append((pulse - quiet) * (before / 2 + after))
    if len(charges) < 2:
        raise MeasureError(f"{len(charges)} pump pulses in the run, at least two are needed")
    return np.array(charges)


def reset_widths(waves, vdd, icp_up, icp_dn, start=PFD_FROM):
    """Time each pump current is on for aligned PFD inputs: charge over the current at the lock point."""
    if icp_up <= 0 or icp_dn <= 0:
        raise MeasureError(f"pump currents {icp_up:.3g} and {icp_dn:.3g} A are not positive")
    time = waves["time"]
    edges = pllmeas.crossings(time, pllmeas.column(waves, "v(ref_ck)"), vdd / 2, "rise")
    edges = edges[edges >= start]
    # up current leaves the pump through vmeas_u, down current enters it through vmeas_d
    up = pulse_charges(time, -pllmeas.column(waves, "i(vmeas_u)"), edges)
    down = pulse_charges(time, pllmeas.column(waves, "i(vmeas_d)"), edges)
    widths = float(np.mean(up)) / icp_up, float(np.mean(down)) / icp_dn
    for name, width in zip(("up", "down"), widths):
        if not 0 < width < 5e-9:
            raise MeasureError(f"{name} pulse of {width * 1e9:.3g} ns with aligned inputs")
    return widths


def start_figures(waves, vdd):
    """en rising to hold falling, hold falling to the first vco_ck rise, and the floor frequency after it."""
    time = waves["time"]
    enable = pllmeas.first_crossing(time, pllmeas.column(waves, "v(en)"), vdd / 2, "rise")
    falls = pllmeas.crossings(time, pllmeas.column(waves, "v(hold)"), vdd / 2, "fall")
    falls = falls[falls > enable]
    if len(falls) == 0:
        raise MeasureError("hold never falls after enable")
    clock = pllmeas.column(waves, "v(vco_ck)")
    rises = pllmeas.crossings(time, clock, vdd / 2, "rise")
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise MeasureError("the ring never starts after hold falls")
    # the first period can be longer than the rest as the bias settles
    span = time[-1] - rises[0]
    floor = pllmeas.window_frequency(rises[1:], rises[0], span)
    if floor is None:
        clock_falls = pllmeas.crossings(time, clock, vdd / 2, "fall")
        floor = pllmeas.window_frequency(clock_falls[clock_falls > rises[0]], rises[0], span)
    if floor is None:
        raise MeasureError("the run ends before a whole period on the floor current")
    return float(falls[0] - enable), float(rises[0] - falls[0]), floor


# parameter file

def macro_name(corner):
    if not re.fullmatch(r"[A-Za-z0-9_]+", corner or ""):
        raise MeasureError(f"not a corner name: {corner!r}")
    return "PLL_PARAMS_" + corner.upper()


def params_text(corner, run, params, levels, frequencies):
    """The corner's parameter file: one macro with the model's parameter list."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(levels) < 2 or len(levels) != len(frequencies):
        raise MeasureError("the tuning table needs two or more levels, each with a frequency")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("tuning levels must rise")
    if np.any(frequencies <= 0) or np.any(levels < 0):
        raise MeasureError("tuning table has a negative level or a frequency that is not positive")
    macro = macro_name(corner)
    volts = ", ".join(f"32'd{round(level * 1e6)}" for level in levels)
    hertz = ", ".join(f"32'd{round(frequency)}" for frequency in frequencies)
    entries = [f".{name}({value:.6e})" for name, value in params.items()]
    entries += [f".TUNE_POINTS({len(levels)})", f".TUNE_UV({{{volts}}})", f".TUNE_HZ({{{hertz}}})"]
    lines = [f"// Generated by tools/pll_lock.py at corner {corner} from run {run}.",
             f"`ifndef {macro}",
             f"`define {macro} \\"]
    lines += [f"  {entry}, \\" for entry in entries[:-1]]
    lines += [f"  {entries[-1]}", "`endif"]
    return "\n".join(lines) + "\n"


# Icarus

def run_model(folder, params_path, corner, top="model_lock", overrides=None, timeout_s=600):
    """Compile the model with the corner's parameter file and a bench, run it in folder; return its log."""
    if not os.path.isfile(params_path):
        raise MeasureError(f"{params_path}: no such file")
    folder = os.path.abspath(folder)
    sources = [os.path.abspath(params_path), os.path.join(ROOT, "model", "pll.svh"), os.path.join(ROOT, "benches", "model_lock.sv")]
    if top != "model_lock":
        sources.append(os.path.join(ROOT, "benches", top + ".sv"))
    compiled = os.path.join(folder, top + ".vvp")
    command = ["iverilog", "-g2012", "-o", compiled, "-s", top,
               "-I", os.path.join(ROOT, "model"), "-I", os.path.join(ROOT, "rtl"),
               f"-DPLL_PARAMS=`{macro_name(corner)}"]
    for name, value in (overrides or {}).items():
        command.append(f"-P{top}.{name}={value:.9g}")
    log_path = os.path.join(folder, top + ".log")
    with open(log_path, "w") as log:
        try:
            built = subprocess.run(command + sources, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   timeout=timeout_s)
            if built.returncode != 0:
                raise MeasureError(f"iverilog exited with {built.returncode}; see {log_path}")
            ran = subprocess.run(["vvp", "-n", compiled], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                 timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{top}: the model ran over {timeout_s} s")
        except FileNotFoundError as error:
            raise MeasureError(f"{error.filename} is not installed")
    with open(log_path) as handle:
        text = handle.read()
    if ran.returncode != 0 or re.search(r"\berror\b|\bfatal\b", text, re.IGNORECASE):
        raise MeasureError(f"{top}: the model run failed; see {log_path}")
    if "$finish called" not in text:
        raise MeasureError(f"{top}: the model run did not reach its end; see {log_path}")
    return text


def log_value(text, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise MeasureError(f"the model printed no {name}")
    return float(match.group(1))


def read_times(path):
    """Edge times, one a line, rising."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        try:
            times = np.array([float(line) for line in handle if line.strip()])
        except ValueError:
            raise MeasureError(f"{path}: not a number on some line")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{path}: edge times do not rise")
    return times


def read_pfd_edges(path):
    """Rising edges of ref_ck and fb_ck at the PFD, from lines 'ref T' and 'fb T'."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    edges = {"ref": [], "fb": []}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or fields[0] not in edges:
                raise MeasureError(f"{path}:{number}: garbled line: {line.strip()}")
            try:
                edges[fields[0]].append(float(fields[1]))
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {fields[1]}")
    return np.array(edges["ref"]), np.array(edges["fb"])


# model figures

def lock_time(rises, t_enable, t_end):
    """Lock time from enable as the transistor bench measures it, or the whole run if never locked."""
    locked = pllmeas.lock_time(rises, F_OUT, PPM, WINDOW, t_enable, t_end)
    return t_end - t_enable if locked is None else locked


def error_pct(model, reference):
    if reference <= 0:
        raise MeasureError(f"reference lock time {reference:g} is not positive")
    return 100 * abs(model - reference) / reference


def phase_offset(ref, fb, start, stop):
    """Mean of fb_ck's rising edge less ref_ck's nearest one, over ref edges in [start, stop].

    Positive when fb_ck lags ref_ck. Every reference edge must have a feedback edge within a
    quarter period, so a loop that is not locked fails rather than giving a number.
    """
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    inside = ref[(ref >= start) & (ref <= stop)]
    if len(inside) < 10:
        raise MeasureError(f"{len(inside)} reference edges in the span, at least 10 are needed")
    if len(fb) == 0:
        raise MeasureError("no feedback edges")
    offsets = []
    for edge in inside:
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) > 0.25 / F_REF:
            raise MeasureError(f"no feedback edge near the reference edge at {edge:g} s")
        offsets.append(nearest - edge)
    return float(np.mean(offsets))


# long record

EVENT = re.compile(r"^event (en|step|end)(?: ([-+0-9.eE]+))? at ([-+0-9.eE]+)\s*$", re.MULTILINE)
READY = re.compile(r"^ready ([01]) at ([-+0-9.eE]+)\s*$", re.MULTILINE)


def parse_record(text):
    """Events ('en', level, t), ('step', degrees, t), ('end', None, t) and ready's changes (level, t)."""
    events = [(kind, float(value) if value else None, float(time))
              for kind, value, time in EVENT.findall(text)]
    if not events or events[-1][0] != "end":
        raise MeasureError("the record has no end event")
    if any(later[2] < earlier[2] for earlier, later in zip(events[:-1], events[1:])):
        raise MeasureError("the record's events are out of order")
    changes = [(int(level), float(time)) for level, time in READY.findall(text)]
    return events, changes


def record_rows(events, changes, rises):
    """One row an event: lock or relock time from it within its segment, and ready's first rise and fall."""
    rows = []
    for index, (kind, value, start) in enumerate(events[:-1]):
        stop = events[index + 1][2]
        row = {"event": kind, "value": value, "time": start, "lock": None, "ready_up": None, "ready_down": None,
               "last_edge": None}
        inside = rises[(rises >= start) & (rises <= stop)]
        if kind == "en" and value == 0:
            if len(inside):
                row["last_edge"] = float(inside[-1] - start)
        elif len(inside) > 1:
            locked = pllmeas.lock_time(inside, F_OUT, PPM, WINDOW, start, stop)
            row["lock"] = locked
        for level, time in changes:
            if start <= time < stop:
                key = "ready_up" if level else "ready_down"
                if row[key] is None:
                    row[key] = time - start
        rows.append(row)
    return rows
