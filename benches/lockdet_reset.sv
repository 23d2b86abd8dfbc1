`timescale 1ns/1ps

// Lock detector reset test: every register starts unknown, hold is asserted
// from time zero, and ready must be a known low during hold and known after it.
module lockdet_reset;

  localparam realtime REF_HALF = 20.833;
  localparam realtime FB_HALF  = 20.0;
  localparam realtime HOLD_END = 500.0;
  localparam realtime RUN_END  = 4000.0;

  logic ref_ck = 1'b0;
  logic fb_ck  = 1'b0;
  logic hold;
  wire  ready;

  bit ref_run, fb_run;
  string name;
  int unknown_in_hold, unknown_after, high_in_hold;

  lockdet dut (.ref_ck(ref_ck), .fb_ck(fb_ck), .hold(hold), .en(1'b1), .ready(ready));

  initial begin
    if (!$value$plusargs("ref_run=%d", ref_run) || !$value$plusargs("fb_run=%d", fb_run)) begin
      $display("error: ref_run and fb_run plusargs are required");
      $finish(1);
    end
    name = $sformatf("ref_%s_fb_%s", ref_run ? "running" : "stopped", fb_run ? "running" : "stopped");
  end

  always #(REF_HALF) if (ref_run) ref_ck = !ref_ck;
  always begin
    #(7.0);
    forever #(FB_HALF) if (fb_run) fb_ck = !fb_ck;
  end

  // hold rises from unknown at time zero, as it does from a powering-up driver
  initial begin
    hold = 1'b1;
    #(HOLD_END) hold = 1'b0;
  end

  // ready is sampled every nanosecond once hold has had 1 ns to act
  initial begin
    #1.0;
    while ($realtime < RUN_END) begin
      if ($isunknown(ready)) begin
        if (hold) unknown_in_hold++;
        else      unknown_after++;
      end else if (hold && ready) begin
        high_in_hold++;
      end
      #1.0;
    end
    $display("case %s: unknown samples in hold %0d, after release %0d, high in hold %0d",
             name, unknown_in_hold, unknown_after, high_in_hold);
    $display("unknown_outputs = %0d", (unknown_in_hold + unknown_after) > 0);
    $display("high_in_hold = %0d", high_in_hold > 0);
    $finish;
  end

endmodule
