`timescale 1ns/1fs

// model_long: 200 us of the real-number model with reference phase steps and
// enable toggled, for the long record
module model_long;

  localparam real HALF = 500.0 / 24.0;

  logic ref_in = 1'b0;
  logic en = 1'b0;
  logic clk_out, ready;
  real  shift = 0.0;
  real  low;

  pll_model #(`PLL_PARAMS, .EDGE_FILE("model_clk.txt")) dut (
    .ref_in(ref_in),
    .en(en),
    .clk_out(clk_out),
    .ready(ready)
  );

  // reference; a phase step stretches the next low phase once
  initial begin
    #2.5;
    forever begin
      ref_in = 1'b1;
      #(HALF);
      ref_in = 1'b0;
      low = HALF + shift;
      shift = 0.0;
      #(low);
    end
  end

  task automatic phase_step(input real degrees);
    shift = 2.0 * HALF * degrees / 360.0;
    $display("event step %.1f at %.15e", degrees, $realtime * 1.0e-9);
  endtask

  task automatic enable(input logic level);
    en = level;
    $display("event en %0d at %.15e", level, $realtime * 1.0e-9);
  endtask

  initial begin
    #100.0   enable(1'b1);
    #39900.0 phase_step(90.0);
    #30000.0 phase_step(270.0);
    #30000.0 enable(1'b0);
    #400.0   enable(1'b1);
    #39600.0 enable(1'b0);
    #10000.0 enable(1'b1);
    #30000.0 phase_step(180.0);
    #20000.0 $display("event end at %.15e", $realtime * 1.0e-9);
    $finish;
  end

  always @(ready) $display("ready %0d at %.15e", ready, $realtime * 1.0e-9);

endmodule
