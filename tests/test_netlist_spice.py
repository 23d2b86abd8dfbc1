import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
TOOL = os.path.join(ROOT, "tools", "netlist_spice.py")
CASES = os.path.join(ROOT, "tests", "cases", "netlist")


def convert(verilog, output, *extra):
    command = [sys.executable, TOOL, verilog, str(output), "--top", "top",
               "--cells-spice", os.path.join(CASES, "cells.spice"),
               "--cells-verilog", os.path.join(CASES, "cells.v"),
               "--power", "vdd_sw", "--ground", "vss"] + list(extra)
    return subprocess.run(command, capture_output=True, text=True)


def write_case(tmp_path, text):
    path = tmp_path / "case.v"
    path.write_text(text)
    return str(path)


def body_lines(path):
    lines = [line for line in open(path).read().splitlines()]
    start = lines.index(next(line for line in lines if line.startswith(".subckt top")))
    return lines[start:]


def test_two_cells_in_spice_port_order(tmp_path):
    output = tmp_path / "top.spice"
    result = convert(os.path.join(CASES, "two_cells.v"), output, "--rename", "q=q_raw")
    assert result.returncode == 0, result.stderr
    assert "3 cells, 8 transistors" in result.stdout
    assert body_lines(output) == [
        ".subckt top ck d rst_n q_raw vdd_sw vss",
        "xn1 n0 d state_1 vdd_sw vss cell_nand2",
        "xn2 state_1 ck n0 rst_n vdd_sw vss cell_dff",
        "xn3 q_raw ck state_1 rst_n vdd_sw vss cell_dff",
        ".ends top",
    ]
    text = output.read_text()
    assert ".subckt cell_nand2 Y A B VDD VSS" in text
    assert "+ VDD VSS" in text
    assert "cell_unused" not in text


def test_garbled_netlist_fails(tmp_path):
    result = convert(os.path.join(CASES, "garbled.v"), tmp_path / "top.spice")
    assert result.returncode == 1
    assert "unparsed" in result.stderr
    assert not (tmp_path / "top.spice").exists()


def test_missing_file_fails(tmp_path):
    result = convert(str(tmp_path / "absent.v"), tmp_path / "top.spice")
    assert result.returncode == 1
    assert "no such file" in result.stderr


BROKEN = {
    "open input": ("cell_nand2 u1 (.A(a), .Y(y));", "not connected"),
    "constant": ("cell_nand2 u1 (.A(a), .B(1'b0), .Y(y));", "tie cells"),
    "assign": ("assign y = a;", "assign"),
    "unknown cell": ("cell_nor2 u1 (.A(a), .B(a), .Y(y));", "not in the SPICE library"),
    "unknown pin": ("cell_nand2 u1 (.A(a), .B(a), .C(a), .Y(y));", "no pin C"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_instance_fails(tmp_path, case):
    statement, message = BROKEN[case]
    text = f"module top(a, y);\n  input a;\n  output y;\n  {statement}\nendmodule\n"
    result = convert(write_case(tmp_path, text), tmp_path / "top.spice")
    assert result.returncode == 1
    assert message in result.stderr


def test_rename_of_a_missing_port_fails(tmp_path):
    result = convert(os.path.join(CASES, "two_cells.v"), tmp_path / "top.spice", "--rename", "ready=ready_raw")
    assert result.returncode == 1
    assert "not a port" in result.stderr


def test_open_output_gets_its_own_net(tmp_path):
    text = "module top(a, y);\n  input a;\n  output y;\n  cell_nand2 u1 (.A(a), .B(a), .Y());\n  cell_nand2 u2 (.A(a), .B(a), .Y(y));\nendmodule\n"
    output = tmp_path / "top.spice"
    result = convert(write_case(tmp_path, text), output)
    assert result.returncode == 0, result.stderr
    assert "xu1 open_1 a a vdd_sw vss cell_nand2" in body_lines(output)
