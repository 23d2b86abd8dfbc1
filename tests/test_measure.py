import os
import subprocess
import sys

import numpy as np
import pytest

from test_pllmeas import write_bias_step

ROOT = os.path.join(os.path.dirname(__file__), "..")
TOOL = os.path.join(ROOT, "tools", "measure.py")


def run(args, run_dir, vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_VDD=vdd)
    result = subprocess.run([sys.executable, TOOL] + args, env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " not in line:
            continue
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_t90_of_a_known_step(tmp_path):
    write_bias_step(tmp_path / "bias.dat")
    code, figures, _ = run(["t90", "bias.dat", "--event", "v(en)", "--level", "half", "--nominal", "10e-6"], tmp_path)
    assert code == 0
    # en crosses 0.6 V at 195 ns on the 10 ns grid; the current settles as 1 - exp(-t/50 ns) from 200 ns
    assert figures["t90_ns"] == pytest.approx(5 + 50 * 2.302585, abs=3)
    assert figures["final_ratio"] == pytest.approx(1.0)
    assert figures["bias_ok_end"] == 1
    assert figures["vdd_release_v"] == pytest.approx(1.2)


def test_t90_of_a_bias_that_never_started(tmp_path):
    # the same step scaled to a fifth: a core stuck at a fraction of its current
    lines = open(write_bias_step(tmp_path / "step.dat")).read().splitlines()
    scaled = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[4] = "%.8e" % (float(fields[4]) / 5)
        scaled.append(" " + " ".join(fields))
    (tmp_path / "bias.dat").write_text("\n".join(scaled) + "\n")
    code, figures, _ = run(["t90", "bias.dat", "--event", "v(en)", "--level", "half", "--nominal", "10e-6"], tmp_path)
    assert code == 0
    assert figures["final_ratio"] == pytest.approx(0.2)
    assert figures["t90_ns"] == pytest.approx(1500 - 195, abs=1)


def test_t90_with_hold_stuck_high(tmp_path):
    lines = open(write_bias_step(tmp_path / "step.dat")).read().splitlines()
    held = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[3] = "1.2"
        held.append(" " + " ".join(fields))
    (tmp_path / "bias.dat").write_text("\n".join(held) + "\n")
    code, figures, _ = run(["t90", "bias.dat", "--event", "v(en)", "--level", "half", "--nominal", "10e-6"], tmp_path)
    assert figures["bias_ok_end"] == 0
    assert figures["t90_ns"] == pytest.approx(1500 - 195, abs=1)


def test_t90_missing_file_fails(tmp_path):
    code, figures, error = run(["t90", "bias.dat", "--event", "v(en)", "--level", "half", "--nominal", "10e-6"], tmp_path)
    assert code != 0 and "t90_ns" not in figures and "no such file" in error


def test_t90_unknown_vector_fails(tmp_path):
    write_bias_step(tmp_path / "bias.dat")
    code, figures, error = run(["t90", "bias.dat", "--event", "v(enable)", "--level", "half", "--nominal", "10e-6"], tmp_path)
    assert code != 0 and "t90_ns" not in figures


def test_offstate_counts_nodes_off_the_rails(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 85.0\n")
    (tmp_path / "nodes.txt").write_text("vdd = 1.32\nxbias.ng = 1.31\nxcp.pg = 0.7\nxvco.n1 = 0.05\n"
                                        "xlpf.nz = 0.15\nvsup#branch = -1e-9\nn.xbias.xr.nr1#flow(b_re1) = 0.5\n"
                                        "n.xcp.xm1.nsg13_lv_nmos#gp = 0.6\n")
    code, figures, error = run(["offstate"], tmp_path, vdd="1.32")
    assert code == 0
    assert figures["floating_nodes"] == 2
    assert "xcp.pg" in error and "xlpf.nz" in error


def test_offstate_fails_on_transient_fallback(tmp_path):
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    (tmp_path / "nodes.txt").write_text("vdd = 1.32\n")
    code, figures, _ = run(["offstate"], tmp_path, vdd="1.32")
    assert code != 0 and "floating_nodes" not in figures


def test_offstate_garbled_nodes_fail(tmp_path):
    (tmp_path / "run.log").write_text("\n")
    (tmp_path / "nodes.txt").write_text("vdd = 1.32\nerror: no such vector\n")
    code, figures, _ = run(["offstate"], tmp_path, vdd="1.32")
    assert code != 0 and "floating_nodes" not in figures


def write_step(path, scale=1.0, overshoot=0.0, before=0.0):
    """bias.dat with en rising at 200 ns and ib settling to 10 uA x scale.

    With overshoot > 0 the rise is a second-order step whose peak exceeds the final value by that share.
    """
    time = np.linspace(0, 1.5e-6, 1501)
    en = np.where(time < 0.2e-6, 0.0, 1.2)
    after = np.clip(time - 0.2e-6, 0, None)
    tau = 30e-9
    if overshoot > 0:
        omega = np.pi / np.log(1 / overshoot) / tau
        shape = 1 - np.exp(-after / tau) * (np.cos(omega * after) + np.sin(omega * after) / (omega * tau))
    else:
        shape = 1 - np.exp(-after / tau)
    ib = np.where(time < 0.2e-6, before, 10e-6 * scale * shape)
    ib[-1] = 10e-6 * scale
    hold = np.where(time < 0.35e-6, 1.2, 0.0)
    with open(path, "w") as handle:
        handle.write(" time v(en) v(vdd) v(hold) ib\n")
        for row in zip(time, en, np.full_like(time, 1.2), hold, ib):
            handle.write(" " + " ".join("%.8e" % value for value in row) + "\n")


T90 = ["t90", "bias.dat", "--event", "v(en)", "--level", "half", "--nominal", "10e-6"]
# en crosses 0.6 V at 199.5 ns on the 1 ns grid
VOID_NS = 1500 - 199.5
SETTLED_NS = 0.5 + 30 * np.log(10)


def test_settle_of_a_known_exponential(tmp_path):
    # 1 - exp(-t/30 ns) enters the 2% band at 30 ns x ln 50 after the step, 0.5 ns after en's crossing
    write_step(tmp_path / "bias.dat")
    code, figures, _ = run(T90 + ["--settle", "2"], tmp_path)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(0.5 + 30 * np.log(50), abs=1)


def test_settle_of_a_ringing_step(tmp_path):
    # a 10% overshoot: the band edge of the second-order step is found by brute force here
    write_step(tmp_path / "bias.dat", overshoot=0.1)
    time = np.linspace(0, 1e-6, 1000001)
    omega = np.pi / np.log(10) / 30e-9
    shape = 1 - np.exp(-time / 30e-9) * (np.cos(omega * time) + np.sin(omega * time) / (omega * 30e-9))
    expected = time[np.nonzero(np.abs(shape - 1) > 0.02)[0][-1]] * 1e9 + 0.5
    code, figures, _ = run(T90 + ["--settle", "2"], tmp_path)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(expected, abs=1.5)


def test_settle_doubles_with_the_band_halved_in_log(tmp_path):
    # 30 ns x ln 50 against 30 ns x ln 2500: twice the time in the 0.04% band
    write_step(tmp_path / "bias.dat")
    _, wide, _ = run(T90 + ["--settle", "2"], tmp_path)
    _, narrow, _ = run(T90 + ["--settle", "0.04"], tmp_path)
    assert narrow["settle_ns"] - 0.5 == pytest.approx(2 * (wide["settle_ns"] - 0.5), rel=0.03)


def test_settle_ignores_a_spike_before_the_event(tmp_path):
    write_step(tmp_path / "bias.dat", before=15e-6)
    code, figures, _ = run(T90 + ["--settle", "2"], tmp_path)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(0.5 + 30 * np.log(50), abs=1)


def test_settle_only_when_asked(tmp_path):
    write_step(tmp_path / "bias.dat")
    _, figures, _ = run(T90, tmp_path)
    assert "settle_ns" not in figures


def test_settle_garbled_fails(tmp_path):
    write_step(tmp_path / "bias.dat")
    code, figures, _ = run(T90 + ["--settle", "two"], tmp_path)
    assert code != 0 and "t90_ns" not in figures


def test_band_default_voids_a_low_current(tmp_path):
    # 0.8 of nominal is outside the default 0.85 to 1.2, inside 0.75 to 1.25
    write_step(tmp_path / "bias.dat", scale=0.8)
    _, figures, error = run(T90, tmp_path)
    assert figures["t90_ns"] == pytest.approx(VOID_NS, abs=0.1)
    assert "0.85 to 1.2" in error
    _, figures, _ = run(T90 + ["--band", "0.75,1.25"], tmp_path)
    assert figures["t90_ns"] == pytest.approx(SETTLED_NS, abs=1)


def test_band_high_edge(tmp_path):
    write_step(tmp_path / "bias.dat", scale=1.22)
    _, figures, _ = run(T90, tmp_path)
    assert figures["t90_ns"] == pytest.approx(VOID_NS, abs=0.1)
    _, figures, _ = run(T90 + ["--band", "0.85,1.3"], tmp_path)
    assert figures["t90_ns"] == pytest.approx(SETTLED_NS, abs=1)


@pytest.mark.parametrize("text", ["1.2,0.85", "0.85", "low,high", "0.9,0.95", "0,1.2"])
def test_band_garbled_fails(tmp_path, text):
    write_step(tmp_path / "bias.dat")
    code, figures, _ = run(T90 + ["--band", text], tmp_path)
    assert code != 0 and "t90_ns" not in figures


def write_stop(path, time, clk, en, hold, hold_raw, run, vdd, stopped=None, late=None):
    """A stop.dat as the stop benches write it, with the flip-flop's nodes when given."""
    columns = [("v(clk_out)", clk), ("v(en)", en), ("v(hold)", hold), ("v(hold_raw)", hold_raw),
               ("v(run)", run), ("v(vdd)", vdd)]
    if stopped is not None:
        columns += [("v(xstop.stopped)", stopped), ("v(xstop.late)", late)]
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(name for name, _ in columns) + "\n")
        for row in zip(time, *(values for _, values in columns)):
            handle.write(" " + " ".join("%.8e" % value for value in row) + "\n")


def clock(time, period, start=0.0):
    """0/1 square wave rising at start + k x period with 0.1 ns edges."""
    phase = np.clip(time - start, 0, None) % period
    rising = np.clip(phase / 0.1e-9, 0, 1)
    falling = np.clip((phase - period / 2) / 0.1e-9, 0, 1)
    return np.where(time < start, 0.0, rising - falling)


def step(time, at, before=0.0, after=1.0):
    return np.where(time < at, before, after)


def dip_case(tmp_path, lockout, en_drop=None):
    """A 20 ns clock, a dip from 300 to 600 ns that trips the lockout at lockout, a restart at 720 ns.

    clk_out is cleared half a ns after the lockout.
    """
    time = np.arange(0, 1000e-9, 0.05e-9)
    vdd = np.interp(time, [0, 300e-9, 400e-9, 500e-9, 600e-9, 1e-6], [1.2, 1.2, 0.6, 0.6, 1.2, 1.2])
    hold_raw = step(time, lockout) - step(time, 700e-9)
    if en_drop is None:
        en = np.ones_like(time)
        run = np.ones_like(time)
        hold = hold_raw
        clk = clock(time, 20e-9) * (time < lockout + 0.5e-9) + clock(time, 20e-9, 720e-9)
    else:
        en = 1 - step(time, en_drop)
        run = 1 - step(time, lockout + 10e-9)
        hold = step(time, lockout)
        clk = clock(time, 20e-9) * (time < lockout + 0.5e-9)
    write_stop(tmp_path / "stop.dat", time, clk * vdd, en * vdd, hold * vdd, hold_raw * vdd, run * vdd, vdd)


def test_stop_dip_of_a_known_cut(tmp_path):
    # the lockout at 347 ns clears clk_out 7.5 ns into a high phase that began at 340 ns
    dip_case(tmp_path, 347e-9)
    code, figures, _ = run(["stop", "stop.dat", "--cases", "dip"], tmp_path)
    assert code == 0
    assert figures["period_ns"] == pytest.approx(20, abs=0.01)
    assert figures["min_pulse_pct"] == pytest.approx(37.5, abs=0.5)
    assert figures["high_at_lockout"] == 1
    assert figures["pending_stops"] == 0
    assert figures["missed_lockouts"] == 0
    assert figures["wrong_state"] == 0
    # back above 1.14 V at 590 ns, clk_out rises again at 720 ns; 1.2 V less 47% of 0.6 V at the lockout
    assert figures["restart_ns"] == pytest.approx(130, abs=0.5)
    assert figures["lockout_v"] == pytest.approx(0.918, abs=0.002)


def test_stop_dip_in_a_low_phase_cuts_nothing(tmp_path):
    dip_case(tmp_path, 357e-9)
    code, figures, _ = run(["stop", "stop.dat", "--cases", "dip"], tmp_path)
    assert code == 0
    assert figures["min_pulse_pct"] == pytest.approx(50, abs=0.5)
    assert figures["high_at_lockout"] == 0


def test_stop_dip_pending_only_without_a_fall_between(tmp_path):
    # en falls 5 ns into the high phase, the lockout follows before the fall at 350 ns
    dip_case(tmp_path, 347e-9, en_drop=345e-9)
    code, figures, _ = run(["stop", "stop.dat", "--cases", "dip"], tmp_path)
    assert code == 0
    assert figures["pending_stops"] == 1
    assert figures["wrong_state"] == 0
    # a fall at 350 ns comes between en's fall and a lockout at 353 ns
    dip_case(tmp_path, 353e-9, en_drop=345e-9)
    code, figures, _ = run(["stop", "stop.dat", "--cases", "dip"], tmp_path)
    assert code == 0
    assert figures["pending_stops"] == 0


def test_stop_dip_that_never_restarts(tmp_path):
    time = np.arange(0, 1000e-9, 0.05e-9)
    vdd = np.interp(time, [0, 300e-9, 400e-9, 500e-9, 600e-9, 1e-6], [1.2, 1.2, 0.6, 0.6, 1.2, 1.2])
    hold = step(time, 347e-9)
    clk = clock(time, 20e-9) * (time < 347e-9)
    write_stop(tmp_path / "stop.dat", time, clk * vdd, vdd, hold * vdd, hold * vdd, vdd, vdd)
    code, figures, _ = run(["stop", "stop.dat", "--cases", "dip"], tmp_path)
    assert code == 0
    assert figures["wrong_state"] == 1
    assert "restart_ns" not in figures


def floor_case(tmp_path, stopped_at):
    """A 100 ns clock, en falling at 330 ns and waking at 700 ns, late at 550 ns."""
    time = np.arange(0, 800e-9, 0.05e-9)
    vdd = np.full_like(time, 1.2)
    en = 1 - step(time, 330e-9) + step(time, 700e-9)
    stop_at = stopped_at if stopped_at is not None else 551e-9
    stopped = step(time, stop_at) - step(time, 700e-9)
    late = step(time, 550e-9) - step(time, 700e-9)
    hold = step(time, stop_at + 0.5e-9)
    run_ = 1 - hold
    clk = clock(time, 100e-9) * (time < stop_at)
    write_stop(tmp_path / "stop.dat", time, clk * vdd, en * vdd, hold * vdd, hold * vdd, run_ * vdd, vdd,
               stopped * vdd, late * vdd)


def test_stop_en_of_a_known_flip_flop_stop(tmp_path):
    # clk_out falls at 350 ns, stopped rises with it and hold half a ns later; late at 550 ns
    floor_case(tmp_path, 350e-9)
    code, figures, _ = run(["stop", "stop.dat", "--cases", "en"], tmp_path)
    assert code == 0
    assert figures["period_ns"] == pytest.approx(100, abs=0.01)
    assert figures["min_pulse_pct"] == pytest.approx(50, abs=0.5)
    assert figures["en_to_hold_ns"] == pytest.approx(20.5, abs=0.1)
    assert figures["late_margin_ns"] == pytest.approx(200, abs=0.1)
    assert figures["late_path"] == 0
    assert figures["wrong_state"] == 0


def test_stop_en_by_the_late_path(tmp_path):
    # stopped rises only after late, and the high phase from 500 ns is cut at 551 ns
    floor_case(tmp_path, None)
    code, figures, _ = run(["stop", "stop.dat", "--cases", "en"], tmp_path)
    assert code == 0
    assert figures["late_path"] == 1
    assert figures["late_margin_ns"] == pytest.approx(-1, abs=0.1)
    assert figures["min_pulse_pct"] == pytest.approx(50, abs=0.5)


def test_stop_en_rising_only_is_no_case(tmp_path):
    # the same run with en's edges swapped: en rises at 330 ns and never falls
    time = np.arange(0, 800e-9, 0.05e-9)
    vdd = np.full_like(time, 1.2)
    clk = clock(time, 100e-9)
    zeros = np.zeros_like(time)
    write_stop(tmp_path / "stop.dat", time, clk * vdd, step(time, 330e-9) * vdd, zeros, zeros, vdd, vdd)
    code, figures, error = run(["stop", "stop.dat", "--cases", "en"], tmp_path)
    assert code != 0 and "min_pulse_pct" not in figures and "no en case" in error


def test_stop_missing_input_fails(tmp_path):
    code, figures, error = run(["stop", "stop.dat", "--cases", "dip"], tmp_path)
    assert code != 0 and not figures and "no such file" in error
    dip_case(tmp_path, 347e-9)
    text = (tmp_path / "stop.dat").read_text().replace("v(hold_raw)", "v(other)")
    (tmp_path / "stop.dat").write_text(text)
    code, figures, error = run(["stop", "stop.dat", "--cases", "dip"], tmp_path)
    assert code != 0 and "min_pulse_pct" not in figures and "v(hold_raw)" in error
