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


def run_command(tmp_path, liberty_text, netlist_text, options):
    """Run the command on files written from the texts; return the output's lines."""
    liberty = tmp_path / "cells.lib"
    netlist = tmp_path / "top.v"
    output = tmp_path / "loads.spice"
    liberty.write_text(liberty_text)
    netlist.write_text(netlist_text)
    assert pinloads.main([str(netlist), str(liberty), str(output)] + options) == 0
    return output.read_text().splitlines()


def test_command_writes_parameters(tmp_path):
    lines = run_command(tmp_path, LIBERTY, NETLIST, ["--ports", "clk", "d"])
    assert ".param cin_clk=6.000f  ; 2 pins" in lines
    liberty, output = tmp_path / "cells.lib", tmp_path / "loads.spice"
    assert pinloads.main([str(tmp_path / "none.v"), str(liberty), str(output), "--ports", "clk"]) == 1



# output drive

def drive_liberty(arc_a="0.02, 0.3, 0.577259", arc_b="0.02, 0.4, 0.8"):
    """An and2 whose X rises 20% to 80% in 0.277259 ns more per 0.1 pF on arc A: 2 kOhm."""
    arcs = ""
    for related, fastest in (("A", arc_a), ("B", arc_b)):
        arcs += f"""
      timing () {{
        related_pin : "{related}";
        cell_rise (table) {{
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1, 0.2");
          values ("0.05, 0.3, 0.55", "0.2, 0.45, 0.7");
        }}
        rise_transition (table) {{
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1, 0.2");
          values ( \\
            "{fastest}", \\
            "0.1, 0.5, 1.5" \\
          );
        }}
      }}"""
    return f"""
library (cells) {{
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  cell (and2) {{
    pin (A) {{
      direction : "input";
      capacitance : 0.002;
    }}
    pin (B) {{
      direction : "input";
      capacitance : 0.003;
    }}
    pin (X) {{
      direction : "output";{arcs}
    }}
  }}
}}
"""


DRIVE = drive_liberty()

DRIVEN = """
module top(a, q);
  input a;
  output q;
  wire n1;
  assign q = n1;
  and2 _1_ (
    .A(a),
    .B(a),
    .X(n1)
  );
endmodule
"""


def test_pull_up_of_a_known_slope():
    assert pinloads.pull_up_resistance(DRIVE, "and2", "X") == pytest.approx(2000, rel=1e-4)


def test_pull_up_takes_the_strongest_arc_in_either_order():
    swapped = drive_liberty(arc_a="0.02, 0.4, 0.8", arc_b="0.02, 0.3, 0.577259")
    assert pinloads.pull_up_resistance(swapped, "and2", "X") == pytest.approx(2000, rel=1e-4)


def test_pull_up_follows_thresholds_derate_and_units():
    wide = DRIVE.replace("rise : 20", "rise : 10").replace("rise : 80", "rise : 90")
    assert pinloads.pull_up_resistance(wide, "and2", "X") == pytest.approx(2000 * 1.386294 / 2.197225, rel=1e-4)
    derated = DRIVE.replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;")
    assert pinloads.pull_up_resistance(derated, "and2", "X") == pytest.approx(1000, rel=1e-4)
    picoseconds = DRIVE.replace('"1ns"', '"1ps"')
    assert pinloads.pull_up_resistance(picoseconds, "and2", "X") == pytest.approx(2, rel=1e-4)


@pytest.mark.parametrize("old, new", [
    ("rise_transition (table)", "fall_transition (table)"),
    ('"0.02, 0.3, 0.577259"', '"0.02, 0.3, x"'),
    ('"0.02, 0.3, 0.577259"', '"0.02, 0.3"'),
    ('"0.02, 0.3, 0.577259"', '"0.02, 0.3, 0.2"'),
    ("slew_lower_threshold_pct_rise : 20;", ""),
    ('time_unit : "1ns";', ""),
    ("cell (and2) {", "cell (and2) {{"),
])
def test_pull_up_missing_or_garbled_fails(old, new):
    garbled = DRIVE.replace(old, new)
    assert garbled != DRIVE
    with pytest.raises(pinloads.LoadError):
        pinloads.pull_up_resistance(garbled, "and2", "X")


def test_pull_up_of_an_unknown_cell_fails():
    with pytest.raises(pinloads.LoadError):
        pinloads.pull_up_resistance(DRIVE, "nokit_and2", "X")


def test_driver_found_through_an_alias():
    assert pinloads.port_driver(DRIVEN, pinloads.output_pins(DRIVE), "q") == ("and2", "X")


@pytest.mark.parametrize("netlist", [
    DRIVEN.replace(".X(n1)", ".X(n2)"),
    DRIVEN.replace("endmodule", "  and2 _2_ (\n    .A(a),\n    .X(q)\n  );\nendmodule"),
])
def test_port_without_one_driver_fails(netlist):
    with pytest.raises(pinloads.LoadError):
        pinloads.port_driver(netlist, pinloads.output_pins(DRIVE), "q")


def test_command_writes_the_drive(tmp_path):
    lines = run_command(tmp_path, DRIVE, DRIVEN, ["--ports", "a", "--drivers", "q"])
    assert ".param cin_a=5.000f  ; 2 pins" in lines
    assert ".param rout_q=2000.0  ; pull-up of and2 X" in lines
    files = [str(tmp_path / name) for name in ("top.v", "cells.lib", "loads.spice")]
    assert pinloads.main(files + ["--ports", "a", "--drivers", "n9"]) == 1
