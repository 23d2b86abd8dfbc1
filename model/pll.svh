// Real-number PLL model with its lock detector, for chip simulation.
//
//   `include "pll.svh"
//   `include "pll_params_tt.svh"
//   pll_model #(`PLL_PARAMS_TT) pll (.ref_in(ref_24m), .en(pll_en), .clk_out(clk_48m), .ready(pll_ready));
//
// In Icarus:      iverilog -g2012 -I model -I rtl chip_tb.sv
// In Verilator 5: verilator --binary --timing -Imodel -Irtl chip_tb.sv --top-module chip_tb
//
// Parameters left out keep the model's defaults; a later named override wins in
// Icarus, for example #(`PLL_PARAMS_TT, .LOCK_W(16)).
`ifndef PLL_SVH
`define PLL_SVH
`include "lockdet.sv"
`include "pll_model.sv"
`endif
