`timescale 1ns/1ps
`include "pll.svh"
`include "pll_params_slow.svh"

module chip_tb;
  logic ref_24m = 1'b0;
  logic pll_en = 1'b0;
  logic clk_48m, pll_ready;

  always #20.8333 ref_24m = ~ref_24m;

  pll_model #(`PLL_PARAMS_SLOW) pll (.ref_in(ref_24m), .en(pll_en), .clk_out(clk_48m), .ready(pll_ready));

  initial begin
    #100 pll_en = 1'b1;
    wait (pll_ready);
    $display("ready %.3f us after enable, vctrl %.3f V", ($realtime - 100) / 1000, pll.vctrl);
    #2000 pll_en = 1'b0;
    #500 $display("after disable: clk_out %b, ready %b", clk_48m, pll_ready);
    $finish;
  end
endmodule
