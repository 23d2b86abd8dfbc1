import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import lockdet_pulse  # noqa: E402
import spicerun  # noqa: E402

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
VDD = 1.2
PERIOD = 20.8333e-9


def control_block(bench):
    """The measuring part of a bench deck, .control to .endc."""
    with open(os.path.join(BENCHES, bench + ".sp")) as handle:
        text = handle.read()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.MULTILINE | re.DOTALL)
    assert match, f"{bench} has no control block"
    return match.group(0)


def steps(initial, changes):
    """PWL text of a level that ramps to each (time, level, edge) in turn."""
    points = [(0.0, initial)]
    level = initial
    for time, new, edge in sorted(changes):
        assert time >= points[-1][0] - 1e-15
        if time > points[-1][0] + 1e-15:
            points.append((time, level))
        points.append((time + edge, new))
        level = new
    return "pwl(" + " ".join(f"{time:.9e} {value:.6g}" for time, value in points) + ")"


def bump(time, height):
    """A 2 ns triangle on a low level."""
    return [(time, height, 1e-9), (time + 1e-9, 0.0, 1e-9)]


def run_deck(tmp_path, bench, sources, stop):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"{bench} measured on known waveforms\n" + "\n".join(sources)
                    + f"\n.tran 0.1n {stop:.9e}\n" + control_block(bench) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", output, re.MULTILINE)}
    return values, output


# lockdet_disable

DISABLES = [300e-9 + k * 213.54e-9 for k in range(4)]
PULSE = 1200e-9


def disable_sources(early=None, late=None, pulses=(PULSE,), disables=DISABLES, ready_low_before=None,
                    pulse_ready=0.01, pulse_rail=1.08, pulse_hold=0.02, rail_left=0.005):
    """Waveforms as the deck sees them: early and late map a disable's index to a bump on ready
    before and after run falls."""
    early = early or {}
    late = late or {}
    en = [(5e-9, VDD, 1e-9)]
    run = [(6e-9, VDD, 0.2e-9)]
    rail = [(7e-9, VDD, 10e-9)]
    hold = [(100e-9, 0.0, 0.5e-9)]
    ready = [(30e-9, VDD, 0.3e-9)]
    for k, start in enumerate(disables):
        en += [(start, 0.0, 1e-9), (start + 80e-9, VDD, 1e-9)]
        run += [(start + 15e-9, 0.0, 0.2e-9), (start + 81e-9, VDD, 0.2e-9)]
        rail += [(start + 15.2e-9, rail_left, 20e-9), (start + 81.2e-9, VDD, 10e-9)]
        hold += [(start + 15e-9, VDD, 0.5e-9), (start + 180e-9, 0.0, 0.5e-9)]
        ready.append((start + 0.5e-9, 0.0, 0.3e-9))
        if k in early:
            ready += bump(start + 5e-9, early[k])
        if k in late:
            ready += bump(start + 40e-9, late[k])
        if ready_low_before != k + 1:
            ready.append((start + 85e-9, VDD, 0.3e-9))
    for start in pulses:
        en += [(start, 0.0, 1e-9), (start + 15e-9, VDD, 1e-9)]
        rail += [(start + 2e-9, pulse_rail, 5e-9), (start + 20e-9, VDD, 5e-9)]
        hold += bump(start + 30e-9, pulse_hold)
        ready += [(start + 0.5e-9, 0.0, 0.3e-9)] + bump(start + 8e-9, pulse_ready) + [(start + 20e-9, VDD, 0.3e-9)]
    return [f"vddd vddd 0 {VDD}",
            f"vclk clk_out 0 pulse(0 {VDD} 0.5n 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})",
            "ven en 0 " + steps(0.0, en),
            "vrun run 0 " + steps(0.0, run),
            "vrail vddd_sw 0 " + steps(0.0, rail),
            "vhold hold 0 " + steps(VDD, hold),
            "vready ready 0 " + steps(0.0, ready)]


def run_disable(tmp_path, **waves):
    return run_deck(tmp_path, "lockdet_disable", disable_sources(**waves), PULSE + 200e-9)


@pytest.mark.parametrize("early, late, worst, collapse", [
    ({1: 0.05}, {2: 0.03, 3: 0.02}, 0.05, 0.03),
    ({2: 0.02}, {1: 0.02, 3: 0.06}, 0.06, 0.06),
    ({3: 0.05}, {0: 0.03, 1: 0.02}, 0.05, 0.03),
])
def test_disable_worst_levels(tmp_path, early, late, worst, collapse):
    values, output = run_disable(tmp_path, early=early, late=late)
    assert values["ready_off_v"] == pytest.approx(worst, abs=1e-4), output
    assert values["ready_collapse_v"] == pytest.approx(collapse, abs=1e-4)
    assert values["disable_rail_mv"] == pytest.approx(5, abs=0.01)
    assert values["pulse_ready_v"] == pytest.approx(0.01, abs=1e-4)
    assert values["pulse_rail_min_pct"] == pytest.approx(90, abs=0.01)
    assert values["pulse_hold_v"] == pytest.approx(0.02, abs=1e-4)
    assert output.count("\ndisable ") == 4


def test_disable_phases_follow_clk_out(tmp_path):
    values, output = run_disable(tmp_path)
    phases = [float(value) for value in re.findall(r"en falls at ([-+0-9.eE]+) %", output)]
    assert len(phases) == 4
    # en's source falls 0.5 ns before it crosses half supply; clk_out rises through half 0.525 ns into each period
    for start, phase in zip(DISABLES, phases):
        expected = ((start + 0.5e-9 - 0.525e-9) % PERIOD) / PERIOD * 100
        assert phase == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("waves", [
    {"ready_low_before": 2},
    {"pulses": ()},
    {"disables": DISABLES[:3]},
])
def test_disable_bench_that_went_wrong_reads_worst(tmp_path, waves):
    values, _output = run_disable(tmp_path, **waves)
    assert values["ready_off_v"] == pytest.approx(VDD)
    assert values["pulse_ready_v"] == pytest.approx(VDD)
    assert values["pulse_rail_min_pct"] == 0


def test_disable_missing_vector_gives_no_figure(tmp_path):
    sources = [line for line in disable_sources() if not line.startswith("vhold")]
    deck_values, output = run_deck(tmp_path, "lockdet_disable", sources, PULSE + 200e-9)
    assert "pulse_hold_v" not in deck_values or deck_values["pulse_hold_v"] == pytest.approx(VDD)
    assert re.search(r"error", output, re.IGNORECASE)


# lockdet_pulse

PULSE_AT = 2400e-9


def pulse_sources(rise=2000e-9, again=4400e-9, pulse_ready=0.01, hold=0.03):
    en = [(5e-9, VDD, 1e-9), (PULSE_AT, 0.0, 1e-9), (PULSE_AT + 15e-9, VDD, 1e-9)]
    ready = [(rise, VDD, 0.3e-9), (PULSE_AT + 0.5e-9, 0.0, 0.3e-9)] + bump(PULSE_AT + 8e-9, pulse_ready)
    if again:
        ready.append((again, VDD, 0.3e-9))
    return [f"vddd vddd 0 {VDD}",
            "ven en 0 " + steps(0.0, en),
            "vhold hold 0 " + steps(VDD, [(100e-9, 0.0, 0.5e-9)] + bump(PULSE_AT + 30e-9, hold)),
            "vready ready 0 " + steps(0.0, ready)]


def run_pulse(tmp_path, **waves):
    return run_deck(tmp_path, "lockdet_pulse", pulse_sources(**waves), PULSE_AT + 2.6e-6)


@pytest.mark.parametrize("again, low_us", [(4400e-9, 1.98465), (3400e-9, 0.98465)])
def test_pulse_known_low_time(tmp_path, again, low_us):
    values, output = run_pulse(tmp_path, again=again)
    assert values["ready_rise_us"] == pytest.approx(2.00015, abs=1e-4), output
    assert values["ready_low_us"] == pytest.approx(low_us, abs=1e-4)
    assert values["pulse_ready_mv"] == pytest.approx(10, abs=0.1)
    assert values["pulse_hold_mv"] == pytest.approx(30, abs=0.1)
    assert not spicerun.ERRORS.search(output)


@pytest.mark.parametrize("waves", [{"rise": 2500e-9}, {"again": None}])
def test_pulse_without_ready_before_or_after_fails(tmp_path, waves):
    _values, output = run_pulse(tmp_path, **waves)
    assert spicerun.ERRORS.search(output)


def test_pulse_runner_reads_every_figure_the_deck_prints(tmp_path):
    _values, output = run_pulse(tmp_path)
    figures = spicerun.read_values(output, lockdet_pulse.FIGURES)
    assert figures["ready_low_us"] == pytest.approx(1.98465, abs=1e-4)


def test_pulse_runner_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert lockdet_pulse.main() == 1
