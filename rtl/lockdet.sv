`timescale 1ns/1ps

// Lock detector. fb_ck drives a Gray counter that the ref_ck domain samples on
// every falling edge of ref_ck, half a period away from the fb_ck edges that the
// PFD aligns with ref_ck's rising edges at lock. A window of W reference cycles
// is good when fb_ck advanced exactly once in every one of them, and ready rises
// after K good windows in a row and falls at the first bad cycle. The ref_ck
// domain drops ready when fb_ck stops, and the fb_ck domain drops it after a
// single fb_ck cycle with no reference edge.
module lockdet #(parameter int W = 8, parameter int K = 5) (
  input  logic ref_ck,
  input  logic fb_ck,
  input  logic hold,
  input  logic en,
  output logic ready
);

  // The Gray count is compared cycle by cycle, so it could only alias with 17 fb
  // edges a reference cycle (a 1.6 GHz VCO). Every other counter saturates.
  localparam int GW = 4;
  localparam int WW = (W > 1) ? $clog2(W) : 1;
  localparam int KW = $clog2(K + 1);

  function automatic logic [GW-1:0] gray_to_bin(input logic [GW-1:0] g);
    logic [GW-1:0] b;
    b[GW-1] = g[GW-1];
    for (int i = GW - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  function automatic logic [GW-1:0] gray_next(input logic [GW-1:0] g);
    logic [GW-1:0] b;
    b = gray_to_bin(g) + 1'b1;
    return b ^ (b >> 1);
  endfunction

  logic ref_toggle;

  // en falling resets the detector at once, also when a short pulse leaves hold low
  logic reset;
  assign reset = hold || !en;

  // fb_ck domain

  logic [1:0] fb_rst_sync;
  logic       fb_rst_n;

  always_ff @(posedge fb_ck or posedge reset)
    if (reset) fb_rst_sync <= '0;
    else      fb_rst_sync <= {fb_rst_sync[0], 1'b1};

  assign fb_rst_n = fb_rst_sync[1];

  logic [GW-1:0] fb_gray;

  always_ff @(posedge fb_ck or negedge fb_rst_n)
    if (!fb_rst_n) fb_gray <= '0;
    else          fb_gray <= gray_next(fb_gray);

  // Reference watchdog. ref_toggle is sampled on fb_ck's rise, which at lock is
  // half a period from its change, and is used on fb_ck's fall, so the first
  // stage has half an fb_ck period to resolve. A single fb_ck cycle without a
  // reference edge drops ref_ok and ready with it.
  logic       ref_sample, ref_last, ref_edge;
  logic [1:0] ref_edges, ref_edges_next;
  logic       ref_ok;

  always_ff @(posedge fb_ck or negedge fb_rst_n)
    if (!fb_rst_n) ref_sample <= 1'b0;
    else          ref_sample <= ref_toggle;

  assign ref_edge = ref_sample ^ ref_last;

  // After a stop the ref domain still holds its old view of ref_ok for two of
  // its own cycles, so ref_ok comes back only on the third reference edge in a
  // row. Away from lock an fb_ck cycle can hold no reference edge, or two, which
  // the toggle cannot tell from none, so the reference reads as lost. That only
  // restarts windows that are bad anyway.
  always_comb
    if (!ref_edge)            ref_edges_next = '0;
    else if (ref_edges != '1) ref_edges_next = ref_edges + 1'b1;
    else                      ref_edges_next = ref_edges;

  always_ff @(negedge fb_ck or negedge fb_rst_n)
    if (!fb_rst_n) begin
      ref_last  <= 1'b0;
      ref_edges <= '0;
      ref_ok    <= 1'b0;
    end else begin
      ref_last  <= ref_sample;
      ref_edges <= ref_edges_next;
      ref_ok    <= ref_edges_next == '1;
    end

  // ref_ck domain, every register on the falling edge

  logic [1:0] ref_rst_sync;
  logic       ref_rst_n;

  always_ff @(negedge ref_ck or posedge reset)
    if (reset) ref_rst_sync <= '0;
    else      ref_rst_sync <= {ref_rst_sync[0], 1'b1};

  assign ref_rst_n = ref_rst_sync[1];

  logic [GW-1:0] fb_capture, fb_sample, fb_last;
  logic [1:0]    ref_ok_sync;
  logic [WW-1:0] cycle;
  logic          window_bad;
  logic [KW-1:0] good;
  logic          ready_ref;

  logic          one_edge, window_end, window_good;
  logic [KW-1:0] good_next;

  assign one_edge    = fb_sample == gray_next(fb_last);
  assign window_end  = cycle == WW'(W - 1);
  assign window_good = window_end && one_edge && !window_bad;

  always_comb begin
    good_next = good;
    if (!one_edge)
      good_next = '0;
    else if (window_good && good != KW'(K))
      good_next = good + 1'b1;
  end

  always_ff @(negedge ref_ck or negedge ref_rst_n)
    if (!ref_rst_n) begin
      fb_capture  <= '0;
      fb_sample   <= '0;
      fb_last     <= '0;
      ref_ok_sync <= '0;
      ref_toggle  <= 1'b0;
      cycle       <= '0;
      window_bad  <= 1'b0;
      good        <= '0;
      ready_ref   <= 1'b0;
    end else begin
      fb_capture  <= fb_gray;
      fb_sample   <= fb_capture;
      fb_last     <= fb_sample;
      ref_ok_sync <= {ref_ok_sync[0], ref_ok};
      ref_toggle  <= !ref_toggle;

      // windows restart once the reference is back after a stop
      if (!ref_ok_sync[1]) begin
        cycle      <= '0;
        window_bad <= 1'b0;
        good       <= '0;
        ready_ref  <= 1'b0;
      end else begin
        cycle      <= window_end ? '0 : cycle + 1'b1;
        window_bad <= !window_end && (window_bad || !one_edge);
        good       <= good_next;
        ready_ref  <= good_next == KW'(K);
      end
    end

  assign ready = ready_ref && ref_ok;

endmodule
