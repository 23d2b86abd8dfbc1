import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pinloads  # noqa: E402

LIBERTY = """
library (cells) {
  capacitive_load_unit (1,pf);
  cell (inv) {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      max_capacitance : 0.3;
    }
  }
  cell (dff) {
    pin (CLK) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (Q) {
      direction : "output";
    }
  }
}
"""

NETLIST = """
module top(clk, d, q);
  input clk;
  input d;
  output q;
  wire n1;
  wire clk_alias;
  assign clk_alias = clk;
  inv _1_ (
    .A(d),
    .Y(n1)
  );
  dff _2_ (
    .CLK(clk),
    .D(n1),
    .Q(q)
  );
  dff _3_ (
    .CLK(clk_alias),
    .D(d),
    .Q()
  );
endmodule
"""


def test_pin_capacitances_in_farads():
    pins = pinloads.input_capacitances(LIBERTY)
    assert pins["inv"]["A"] == pytest.approx(2e-15)
    assert pins["dff"]["D"] == pytest.approx(1.5e-15)
    assert "Q" not in pins["dff"] and "Y" not in pins["inv"]


def test_femtofarad_unit_scales_down():
    pins = pinloads.input_capacitances(LIBERTY.replace("(1,pf)", "(1,ff)"))
    assert pins["dff"]["CLK"] == pytest.approx(3e-18)


def test_port_loads_follow_aliases_and_sum_pins():
    pins = pinloads.input_capacitances(LIBERTY)
    loads, found = pinloads.port_loads(NETLIST, pins, ["clk", "d"])
    assert loads["clk"] == pytest.approx(6e-15) and found["clk"] == 2
    assert loads["d"] == pytest.approx(3.5e-15) and found["d"] == 2


def test_unknown_cell_fails():
    pins = pinloads.input_capacitances(LIBERTY)
    with pytest.raises(pinloads.LoadError):
        pinloads.port_loads(NETLIST.replace("inv _1_", "nand _1_"), pins, ["d"])


def test_unloaded_port_fails():
    pins = pinloads.input_capacitances(LIBERTY)
    with pytest.raises(pinloads.LoadError):
        pinloads.port_loads(NETLIST, pins, ["clk", "reset"])


def test_liberty_without_unit_fails():
    with pytest.raises(pinloads.LoadError):
        pinloads.input_capacitances(LIBERTY.replace("capacitive_load_unit (1,pf);", ""))


def test_command_writes_parameters(tmp_path):
    liberty = tmp_path / "cells.lib"
    netlist = tmp_path / "top.v"
    output = tmp_path / "loads.spice"
    liberty.write_text(LIBERTY)
    netlist.write_text(NETLIST)
    assert pinloads.main([str(netlist), str(liberty), str(output), "--ports", "clk", "d"]) == 0
    lines = output.read_text().splitlines()
    assert ".param cin_clk=6.000f  ; 2 pins" in lines
    assert pinloads.main([str(tmp_path / "none.v"), str(liberty), str(output), "--ports", "clk"]) == 1
