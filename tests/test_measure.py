import os
import subprocess
import sys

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
