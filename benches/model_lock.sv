`timescale 1ns/1fs

// model_lock: real-number model from enable with the filter discharged
module model_lock #(
  parameter real T_ENABLE = 100.0,
  parameter real RUN = 8000.0,
  parameter real REF_MHZ = 24.0
);

  logic ref_in = 1'b0;
  logic en = 1'b0;
  logic clk_out, ready;
  integer pfd_file;

  pll_model #(`PLL_PARAMS, .EDGE_FILE("model_clk.txt")) dut (
    .ref_in(ref_in),
    .en(en),
    .clk_out(clk_out),
    .ready(ready)
  );

  // reference as in the transistor bench, first rising at 2.5 ns
  initial begin
    #2.5;
    forever begin
      ref_in = 1'b1;
      #(500.0 / REF_MHZ);
      ref_in = 1'b0;
      #(500.0 / REF_MHZ);
    end
  end

  initial begin
    pfd_file = $fopen("model_pfd.txt", "w");
    #(T_ENABLE);
    en = 1'b1;
    $display("model_enable_s = %.15e", $realtime * 1.0e-9);
    #(RUN);
    $display("model_end_s = %.15e", $realtime * 1.0e-9);
    $fclose(pfd_file);
    $finish;
  end

  // PFD input edges, for the static phase offset
  always @(posedge dut.ref_ck) $fdisplay(pfd_file, "ref %.15e", $realtime * 1.0e-9);
  always @(posedge dut.fb_ck) $fdisplay(pfd_file, "fb %.15e", $realtime * 1.0e-9);

  always @(ready) $display("ready %0d at %.15e", ready, $realtime * 1.0e-9);

endmodule
