// Lock detector self-checking bench. Each case runs its own detector, alone or
// inside the real-number model, prints one line, and counts as one failure if
// any of its checks missed. The reference-loss and en-pulse cases also print a
// figure line each for tools/lockdet.py.

`include "pll.svh"
`include "pll_params_tt.svh"
`include "pll_params_slow.svh"
`include "pll_params_fast.svh"

`timescale 1ns/1ps

package lockdet_bench_pkg;
  localparam int W = 8;
  localparam int K = 5;
  localparam realtime REF_PERIOD = 1000.0 / 24.0;

  // from hold's release: reset synchronisers, ref_ok's three edges, a partial
  // first window and K good ones, with a cycle to spare at each step
  localparam int RISE_CYCLES = 4 + 6 + 2 + W + K * W;

  // the promise on the model: ready rises no earlier than the 500 ppm lock and
  // at most 2 us after it
  localparam real PPM = 500.0;
  localparam realtime LOCK_WINDOW = 1000.0;
  localparam realtime READY_LATE = 2000.0;

  typedef enum int {OFFSET, DRIFT, STEP, FB_STALL, FB_DEAD, REF_STOP} kind_t;
  typedef enum int {TT, SLOW, FAST} corner_t;
  typedef enum int {LOCK, POWER_UP, EN_TOGGLE, REF_LOSS, EN_PULSE} model_kind_t;

  // ready's promise when the reference is lost while locked
  localparam realtime REF_LOSS_LIMIT = 300.0;

  // en's short pulse: from a clk_out fall, en low for less than a clk_out period
  localparam realtime PULSE_DELAY = 2.0;
  localparam realtime PULSE_WIDTH = 15.0;
endpackage

// Detector driven by clocks straight from the bench
module direct_case import lockdet_bench_pkg::*; #(
  parameter      NAME  = "case",
  parameter int  KIND  = OFFSET,
  parameter real ARG   = 0.0,
  parameter real LEVEL = 0.0
) (
  output bit done,
  output bit missed
);

  localparam realtime HOLD_END = 300.0;
  localparam realtime EVENT    = 5000.0;

  logic    ref_ck = 1'b0, fb_ck = 1'b0;
  logic    hold;
  wire     ready;
  realtime ref_half = REF_PERIOD / 2.0;
  realtime fb_half  = REF_PERIOD / 2.0;
  bit      ref_on = 1'b1, fb_on = 1'b1;

  lockdet #(.W(W), .K(K)) dut (.ref_ck(ref_ck), .fb_ck(fb_ck), .hold(hold), .en(1'b1), .ready(ready));

  // clocks; a stopped clock stays at the level it was stopped at
  initial begin
    #(100.0);
    forever #(ref_half) if (ref_on) ref_ck = !ref_ck;
  end

  initial begin
    #(100.0 + REF_PERIOD + ((KIND == OFFSET) ? ARG : (KIND == DRIFT) ? 20000.0 * ARG : 0.0));
    forever #(fb_half) if (fb_on) fb_ck = !fb_ck;
  end

  // ready's history
  int      rises, falls, unknown;
  realtime first_rise = -1.0, last_rise = -1.0, last_fall = -1.0;

  always @(posedge ready) if (!hold) begin rises++; last_rise = $realtime; if (first_rise < 0) first_rise = $realtime; end
  always @(negedge ready) if (!hold) begin falls++; last_fall = $realtime; end
  always #1.0 if (hold === 1'b0 && $isunknown(ready)) unknown++;

  string detail;

  task automatic miss(input string what);
    missed = 1'b1;
    detail = {detail, " ", what};
  endtask

  function automatic real cycles(input realtime t);
    return t / REF_PERIOD;
  endfunction

  initial begin
    hold = 1'b1;
    #(HOLD_END) hold = 1'b0;

    case (KIND)

      // fb at the reference's frequency with a fixed offset: ready rises in
      // time and never falls
      OFFSET: begin
        #(20000.0);
        if (first_rise < 0 || cycles(first_rise - HOLD_END) > RISE_CYCLES)
          miss($sformatf("ready rose after %.1f cycles (limit %0d)", cycles(first_rise - HOLD_END), RISE_CYCLES));
        if (falls != 0) miss($sformatf("ready fell %0d times", falls));
        detail = {detail, $sformatf(" rise after %.1f cycles", cycles(first_rise - HOLD_END))};
      end

      // fb off by ARG (a fraction, under 500 ppm), so the offset moves through
      // zero during the run: ready stays high
      DRIFT: begin
        fb_half = REF_PERIOD / 2.0 / (1.0 + ARG);
        #(40000.0);
        if (first_rise < 0 || cycles(first_rise - HOLD_END) > RISE_CYCLES)
          miss($sformatf("ready rose after %.1f cycles (limit %0d)", cycles(first_rise - HOLD_END), RISE_CYCLES));
        if (falls != 0) miss($sformatf("ready fell %0d times", falls));
        detail = {detail, $sformatf(" offset from %.1f to %.1f ns", 20000.0 * ARG, -20000.0 * ARG)};
      end

      // fb stepped by ARG once ready is up: ready falls before the phase has
      // slipped a whole cycle
      STEP: begin
        int      limit;
        realtime t_step;
        #(EVENT - HOLD_END);
        if (ready !== 1'b1) miss("ready not high before the step");
        t_step  = $realtime;
        fb_half = REF_PERIOD / 2.0 / (1.0 + ARG);
        limit   = int'(1.0 / (ARG < 0 ? -ARG : ARG)) + 4;
        #(limit * REF_PERIOD + 1.0);
        if (last_fall < t_step)
          miss($sformatf("ready still high %0d cycles after the step", limit));
        else
          detail = {detail, $sformatf(" fell %.1f cycles after the step (limit %0d)", cycles(last_fall - t_step), limit)};
        #(20000.0);
        detail = {detail, $sformatf(", rose again %0d times in the next 20 us", rises - 1)};
      end

      // fb stops at LEVEL once ready is up: ready falls within four cycles
      FB_STALL: begin
        realtime t_stop;
        #(EVENT - HOLD_END);
        if (ready !== 1'b1) miss("ready not high before the stall");
        @(fb_ck === (LEVEL > 0.5));
        fb_on  = 1'b0;
        t_stop = $realtime;
        #(10000.0);
        if (ready !== 1'b0 || last_fall < t_stop)
          miss("ready still high after the stall");
        else if (cycles(last_fall - t_stop) > 4.0)
          miss($sformatf("ready fell %.1f cycles after the stall (limit 4)", cycles(last_fall - t_stop)));
        else
          detail = {detail, $sformatf(" fell %.1f cycles after the stall", cycles(last_fall - t_stop))};
      end

      // fb never starts: ready never rises
      FB_DEAD: begin
        fb_on = 1'b0;
        #(20000.0);
        if (rises != 0) miss("ready rose with no feedback clock");
      end

      // the reference stops at LEVEL once ready is up and fb falls to ARG MHz:
      // ready falls within three fb cycles; with the reference back, ready
      // waits for K new windows
      REF_STOP: begin
        realtime t_stop, t_back, fb_period;
        #(EVENT - HOLD_END);
        if (ready !== 1'b1) miss("ready not high before the stop");
        @(ref_ck === (LEVEL > 0.5));
        ref_on    = 1'b0;
        t_stop    = $realtime;
        fb_period = 1000.0 / ARG;
        fb_half   = fb_period / 2.0;
        #(20.0 * fb_period);
        if (ready !== 1'b0 || last_fall < t_stop)
          miss("ready still high after the stop");
        else if ((last_fall - t_stop) > 3.0 * fb_period)
          miss($sformatf("ready fell %.1f fb cycles after the stop (limit 3)", (last_fall - t_stop) / fb_period));
        else
          detail = {detail, $sformatf(" fell %.1f fb cycles after the stop", (last_fall - t_stop) / fb_period)};

        // reference back, fb at its frequency again
        @(posedge fb_ck);
        fb_half = REF_PERIOD / 2.0;
        #(1.0);
        ref_on = 1'b1;
        t_back = $realtime;
        #(RISE_CYCLES * REF_PERIOD + 1.0);
        if (last_rise < t_back)
          miss("ready did not rise again");
        else if (cycles(last_rise - t_back) < K * W)
          miss($sformatf("ready rose again %.1f cycles after the reference came back", cycles(last_rise - t_back)));
        else
          detail = {detail, $sformatf(", rose %.1f cycles after the reference came back", cycles(last_rise - t_back))};
      end

      default: miss("unknown case");
    endcase

    if (unknown != 0) miss($sformatf("ready unknown for %0d ns", unknown));
    $display("case %0s: %0s%0s", NAME, missed ? "MISS" : "ok", detail);
    done = 1'b1;
  end

endmodule


// Detector inside the model: en rises at START (0 for power-up with en high),
// and the lock time is measured here from clk_out's rising edges. REF_LOSS and
// EN_PULSE act once the loop has locked: the reference stops at LEVEL, or en
// drops for less than a clk_out period.
module model_case import lockdet_bench_pkg::*; #(
  parameter          NAME   = "case",
  parameter int      CORNER = TT,
  parameter int      KIND   = LOCK,
  parameter realtime START  = 100.0,
  parameter real     LEVEL  = 0.0
) (
  output bit done,
  output bit missed
);

  localparam realtime RUN       = 8000.0;
  localparam realtime EN_OFF    = 1500.0;
  localparam realtime EN_BACK   = 2000.0;
  localparam realtime LOCKED    = 7000.0;
  localparam int      MAX_EDGES = 4096;

  logic ref_in = 1'b0;
  logic en;
  wire  clk_out, ready;

  generate
    if (CORNER == SLOW) begin : macro
      pll_model #(`PLL_PARAMS_SLOW, .LOCK_W(W), .LOCK_K(K)) pll (.ref_in(ref_in), .en(en), .clk_out(clk_out), .ready(ready));
    end else if (CORNER == FAST) begin : macro
      pll_model #(`PLL_PARAMS_FAST, .LOCK_W(W), .LOCK_K(K)) pll (.ref_in(ref_in), .en(en), .clk_out(clk_out), .ready(ready));
    end else begin : macro
      pll_model #(`PLL_PARAMS_TT, .LOCK_W(W), .LOCK_K(K)) pll (.ref_in(ref_in), .en(en), .clk_out(clk_out), .ready(ready));
    end
  endgenerate

  // reference through the bench's source, first rise at 2.5 ns; a stopped
  // reference stays at the level it was stopped at
  bit      ref_on = 1'b1;
  realtime last_ref_rise = -1.0;

  initial begin
    #2.5;
    forever begin
      if (ref_on) begin
        ref_in = 1'b1;
        last_ref_rise = $realtime;
      end
      #(REF_PERIOD / 2.0);
      if (ref_on) ref_in = 1'b0;
      #(REF_PERIOD / 2.0);
    end
  end

  // clk_out's rising edges and ready's history
  realtime edges [MAX_EDGES];
  int      count, rises, falls, unknown;
  realtime first_rise = -1.0, last_rise = -1.0, last_fall = -1.0, t_enable;

  always @(posedge clk_out) begin
    if (count < MAX_EDGES) edges[count] = $realtime;
    count++;
  end

  always @(posedge ready) if (en === 1'b1) begin
    rises++;
    last_rise = $realtime;
    if (first_rise < 0) first_rise = $realtime;
  end
  always @(negedge ready) if (en === 1'b1 && rises > 0) begin falls++; last_fall = $realtime; end
  always #1.0 if ($isunknown(ready)) unknown++;

  // the ring must run on through a short pulse, never stopped and restarted
  int ring_stops, ring_restarts;
  always @(posedge macro.pll.hold) ring_stops++;
  always @(posedge macro.pll.waiting) ring_restarts++;

  // Start of the first 1 us window, opened on a rising edge after from, after
  // which every window is within PPM of 48 MHz; -1 if there is none.
  function automatic realtime lock_time(input realtime from, input realtime stop);
    int      first, last, start;
    bit      good, last_good;
    realtime frequency;
    lock_time = -1.0;
    last = 0;
    last_good = 1'b0;
    for (start = 0; start < count && start < MAX_EDGES; start++) begin
      if (edges[start] < from || edges[start] + LOCK_WINDOW > stop) continue;
      while (last + 1 < count && last + 1 < MAX_EDGES && edges[last + 1] <= edges[start] + LOCK_WINDOW) last++;
      good = 1'b0;
      if (last > start) begin
        frequency = (last - start) / (edges[last] - edges[start]);
        good = (frequency / 0.048 - 1.0) * 1.0e6 <= PPM && (1.0 - frequency / 0.048) * 1.0e6 <= PPM;
      end
      if (good && !last_good) lock_time = edges[start];
      if (!good) lock_time = -1.0;
      last_good = good;
    end
  endfunction

  // clk_out's last period before time t, or -1
  function automatic realtime period_before(input realtime t);
    period_before = -1.0;
    for (int index = 1; index < count && index < MAX_EDGES; index++)
      if (edges[index] <= t) period_before = edges[index] - edges[index - 1];
  endfunction

  string   detail;
  realtime t_lock;
  string   corner_name;

  initial corner_name = (CORNER == SLOW) ? "slow" : (CORNER == FAST) ? "fast" : "tt";

  task automatic miss(input string what);
    missed = 1'b1;
    detail = {detail, " ", what};
  endtask

  // lock from enable up to stop, and ready's first rise against it
  task automatic check_lock(input realtime stop);
    if (count >= MAX_EDGES) miss("edge store full");
    t_lock = lock_time(t_enable, stop);
    if (t_lock < 0)
      miss("model never within 500 ppm");
    else if (first_rise < 0)
      miss($sformatf("ready never rose, lock at %.2f us", (t_lock - t_enable) / 1000.0));
    else begin
      if (first_rise < t_lock)
        miss($sformatf("ready rose %.3f us before the lock", (t_lock - first_rise) / 1000.0));
      if (first_rise > t_lock + READY_LATE)
        miss($sformatf("ready rose %.3f us after the lock", (first_rise - t_lock) / 1000.0));
      if (falls != 0) miss($sformatf("ready fell %0d times", falls));
      detail = {detail, $sformatf(" lock %.3f us, ready %.3f us from enable, ready - lock %.3f us",
                                  (t_lock - t_enable) / 1000.0, (first_rise - t_enable) / 1000.0,
                                  (first_rise - t_lock) / 1000.0)};
    end
  endtask

  // reference stopped at LEVEL: ready's fall from the last rising reference
  // edge, within REF_LOSS_LIMIT, and ready low from then on
  task automatic reference_loss();
    realtime t_stop, fall, period;
    if (ready !== 1'b1) miss("ready not high before the stop");
    if (LEVEL > 0.5) @(posedge ref_in);
    else             @(negedge ref_in);
    ref_on = 1'b0;
    t_stop = last_ref_rise;
    #(3000.0);
    if (last_fall < t_stop) begin
      miss("ready still high 3 us after the stop");
      $display("ref_loss_fall_ns %0s = none", corner_name);
    end else begin
      fall = last_fall - t_stop;
      period = period_before(last_fall);
      if (fall > REF_LOSS_LIMIT)
        miss($sformatf("ready fell %.1f ns after the last reference edge (limit %.0f)", fall, REF_LOSS_LIMIT));
      if (ready !== 1'b0 || last_rise > t_stop) miss("ready rose again with the reference stopped");
      detail = {detail, $sformatf(", ready fell %.1f ns after the last reference edge, clk_out period %.1f ns then",
                                  fall, period)};
      $display("ref_loss_fall_ns %0s = %.3f", corner_name, fall);
    end
  endtask

  // en low for PULSE_WIDTH from PULSE_DELAY after a clk_out fall: the ring runs
  // on, ready falls at once and stays low until the output is within 500 ppm
  // again by the lock rule
  task automatic enable_pulse();
    realtime t_back, relock, back_up;
    int      stops, restarts;
    if (ready !== 1'b1) miss("ready not high before the pulse");
    stops = ring_stops;
    restarts = ring_restarts;
    @(negedge clk_out);
    #(PULSE_DELAY) en = 1'b0;
    #(1.0);
    if (ready !== 1'b0) miss("ready not low with en low");
    #(PULSE_WIDTH - 1.0) en = 1'b1;
    t_back = $realtime;
    #(1.0);
    if (ready !== 1'b0) miss("ready high as en came back");
    #(RUN);
    if (ring_stops != stops || ring_restarts != restarts)
      miss($sformatf("the ring stopped %0d and restarted %0d times", ring_stops - stops, ring_restarts - restarts));
    if (count >= MAX_EDGES) miss("edge store full");
    relock = lock_time(t_back, $realtime);
    back_up = first_rise_after(t_back);
    if (relock < 0) miss("model not back within 500 ppm");
    if (back_up < 0) miss("ready did not rise again");
    if (relock < 0 || back_up < 0) begin
      $display("pulse_ready_margin_us %0s = none", corner_name);
    end else begin
      if (back_up < relock) miss($sformatf("ready rose %.3f us before the re-lock", (relock - back_up) / 1000.0));
      detail = {detail, $sformatf(", after the pulse: re-lock %.3f us, ready %.3f us, ready - re-lock %.3f us",
                                  (relock - t_back) / 1000.0, (back_up - t_back) / 1000.0, (back_up - relock) / 1000.0)};
      $display("pulse_ready_margin_us %0s = %.4f", corner_name, (back_up - relock) / 1000.0);
    end
  endtask

  // ready's rises after en came back, kept apart from the lock's
  realtime rise_times [$];
  always @(posedge ready) if (en === 1'b1) rise_times.push_back($realtime);

  function automatic realtime first_rise_after(input realtime t);
    foreach (rise_times[index])
      if (rise_times[index] > t) return rise_times[index];
    return -1.0;
  endfunction

  initial begin
    if (KIND == POWER_UP) begin
      en = 1'b1;
    end else begin
      en = 1'b0;
      #(START) en = 1'b1;
    end
    t_enable = $realtime;

    case (KIND)
      EN_TOGGLE: begin
        #(EN_OFF) en = 1'b0;
        if (rises != 0) miss("ready rose before en fell");
        #(EN_BACK - EN_OFF);
        if (ready !== 1'b0) miss("ready not low with en low");
        en = 1'b1;
        t_enable = $realtime;
        rises = 0;
        falls = 0;
        first_rise = -1.0;
        #(RUN);
        check_lock($realtime);
      end
      REF_LOSS: begin
        #(LOCKED);
        check_lock($realtime);
        reference_loss();
      end
      EN_PULSE: begin
        #(LOCKED);
        check_lock($realtime);
        enable_pulse();
      end
      default: begin
        #(RUN);
        check_lock($realtime);
      end
    endcase

    if (unknown != 0) miss($sformatf("ready unknown for %0d ns", unknown));
    $display("case %0s: %0s%0s", NAME, missed ? "MISS" : "ok", detail);
    done = 1'b1;
  end

endmodule

module lockdet_bench import lockdet_bench_pkg::*;;

  localparam int N = 45;
  bit done [N];
  bit missed [N];

  direct_case #("offset_-15ns", OFFSET, -15.0) c0  (done[0],  missed[0]);
  direct_case #("offset_-5ns",  OFFSET,  -5.0) c1  (done[1],  missed[1]);
  direct_case #("offset_-1ns",  OFFSET,  -1.0) c2  (done[2],  missed[2]);
  direct_case #("offset_0ns",   OFFSET,   0.0) c3  (done[3],  missed[3]);
  direct_case #("offset_1ns",   OFFSET,   1.0) c4  (done[4],  missed[4]);
  direct_case #("offset_5ns",   OFFSET,   5.0) c5  (done[5],  missed[5]);
  direct_case #("offset_15ns",  OFFSET,  15.0) c6  (done[6],  missed[6]);
  direct_case #("drift_+200ppm", DRIFT,  200e-6) c7  (done[7],  missed[7]);
  direct_case #("drift_-200ppm", DRIFT, -200e-6) c8  (done[8],  missed[8]);
  direct_case #("fb_step_+1pct", STEP,  0.01) c9  (done[9],  missed[9]);
  direct_case #("fb_step_-1pct", STEP, -0.01) c10 (done[10], missed[10]);
  direct_case #("vco_stall_low",  FB_STALL, 0.0, 0.0) c11 (done[11], missed[11]);
  direct_case #("vco_stall_high", FB_STALL, 0.0, 1.0) c12 (done[12], missed[12]);
  direct_case #("vco_dead",       FB_DEAD) c13 (done[13], missed[13]);
  direct_case #("ref_stop_low_fb_24MHz",  REF_STOP, 24.0, 0.0) c14 (done[14], missed[14]);
  direct_case #("ref_stop_high_fb_24MHz", REF_STOP, 24.0, 1.0) c15 (done[15], missed[15]);
  direct_case #("ref_stop_low_fb_4MHz",   REF_STOP,  4.0, 0.0) c16 (done[16], missed[16]);
  direct_case #("ref_stop_high_fb_4MHz",  REF_STOP,  4.0, 1.0) c17 (done[17], missed[17]);

  model_case #("lock_tt_en_100.0ns", TT, LOCK, 100.0000) m18 (done[18], missed[18]);
  model_case #("lock_tt_en_188.5ns", TT, LOCK, 188.5417) m19 (done[19], missed[19]);
  model_case #("lock_tt_en_277.1ns", TT, LOCK, 277.0833) m20 (done[20], missed[20]);
  model_case #("lock_tt_en_365.6ns", TT, LOCK, 365.6250) m21 (done[21], missed[21]);
  model_case #("lock_slow_en_100.0ns", SLOW, LOCK, 100.0000) m22 (done[22], missed[22]);
  model_case #("lock_slow_en_188.5ns", SLOW, LOCK, 188.5417) m23 (done[23], missed[23]);
  model_case #("lock_slow_en_277.1ns", SLOW, LOCK, 277.0833) m24 (done[24], missed[24]);
  model_case #("lock_slow_en_365.6ns", SLOW, LOCK, 365.6250) m25 (done[25], missed[25]);
  model_case #("lock_fast_en_100.0ns", FAST, LOCK, 100.0000) m26 (done[26], missed[26]);
  model_case #("lock_fast_en_188.5ns", FAST, LOCK, 188.5417) m27 (done[27], missed[27]);
  model_case #("lock_fast_en_277.1ns", FAST, LOCK, 277.0833) m28 (done[28], missed[28]);
  model_case #("lock_fast_en_365.6ns", FAST, LOCK, 365.6250) m29 (done[29], missed[29]);
  model_case #("power_up_en_high_tt", TT, POWER_UP) m30 (done[30], missed[30]);
  model_case #("power_up_en_high_slow", SLOW, POWER_UP) m31 (done[31], missed[31]);
  model_case #("power_up_en_high_fast", FAST, POWER_UP) m32 (done[32], missed[32]);
  model_case #("en_toggled_tt", TT, EN_TOGGLE) m33 (done[33], missed[33]);
  model_case #("en_toggled_slow", SLOW, EN_TOGGLE) m34 (done[34], missed[34]);
  model_case #("en_toggled_fast", FAST, EN_TOGGLE) m35 (done[35], missed[35]);
  model_case #("ref_lost_low_tt",    TT,   REF_LOSS, 100.0, 0.0) m36 (done[36], missed[36]);
  model_case #("ref_lost_high_tt",   TT,   REF_LOSS, 100.0, 1.0) m37 (done[37], missed[37]);
  model_case #("ref_lost_low_slow",  SLOW, REF_LOSS, 100.0, 0.0) m38 (done[38], missed[38]);
  model_case #("ref_lost_high_slow", SLOW, REF_LOSS, 100.0, 1.0) m39 (done[39], missed[39]);
  model_case #("ref_lost_low_fast",  FAST, REF_LOSS, 100.0, 0.0) m40 (done[40], missed[40]);
  model_case #("ref_lost_high_fast", FAST, REF_LOSS, 100.0, 1.0) m41 (done[41], missed[41]);
  model_case #("en_pulse_15ns_tt",   TT,   EN_PULSE) m42 (done[42], missed[42]);
  model_case #("en_pulse_15ns_slow", SLOW, EN_PULSE) m43 (done[43], missed[43]);
  model_case #("en_pulse_15ns_fast", FAST, EN_PULSE) m44 (done[44], missed[44]);

  initial begin
    int failures, finished;
    do begin
      #(1000.0);
      finished = 0;
      foreach (done[i]) finished += done[i];
    end while (finished < N);
    foreach (missed[i]) failures += missed[i];
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
