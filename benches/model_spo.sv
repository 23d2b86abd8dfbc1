`timescale 1ns/1fs

// model_spo: model_lock with one mismatch sample's pump currents
module model_spo #(
  parameter real ICP_UP = 0.0,
  parameter real ICP_DN = 0.0,
  parameter real RUN = 8000.0
);

  model_lock #(.RUN(RUN)) bench ();

  defparam bench.dut.ICP_UP = ICP_UP;
  defparam bench.dut.ICP_DN = ICP_DN;

  initial
    if (ICP_UP <= 0.0 || ICP_DN <= 0.0) $fatal(1, "model_spo: pump currents %g and %g", ICP_UP, ICP_DN);

endmodule
