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
