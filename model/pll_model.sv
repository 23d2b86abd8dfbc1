`timescale 1ns/1fs

// Real-number model of the fast-wake PLL for chip simulation. Between events the
// pump current is constant, so the filter (R in series with C1, C2 on vctrl) and
// the vco_ctrl pole are advanced in closed form, and the VCO phase is the integral
// of the tuning table along that trajectory. The next vco_ck edge is predicted from
// the present state and predicted again whenever the pump or the enable changes.
module pll_model #(
  // pump currents at the lock point (A)
  parameter real ICP_UP = 10.0e-6,
  parameter real ICP_DN = 10.0e-6,

  // loop filter (ohm, F)
  parameter real R  = 14.0e3,
  parameter real C1 = 28.0e-12,
  parameter real C2 = 1.0e-12,

  // vco_ctrl's pole between vctrl and the ring (Hz)
  parameter real CTRL_POLE = 66.0e6,

  // vco_ck edge to the down current, through div4, PFD and pump (s)
  parameter real LOOP_DELAY = 1.5e-9,

  // time each pump current stays on after the later PFD input edge (s)
  parameter real RESET_UP = 0.35e-9,
  parameter real RESET_DN = 0.35e-9,

  // en rising to hold falling, hold falling to the ring's first rising edge on
  // its floor current, and en falling to hold with no clk_out fall (s)
  parameter real START_DELAY  = 100.0e-9,
  parameter real RING_START   = 50.0e-9,
  parameter real STOP_TIMEOUT = 250.0e-9,

  // tuning table, vctrl in uV rising and vco_ck in Hz, first entry first
  parameter int TUNE_POINTS = 2,
  parameter logic [32*TUNE_POINTS-1:0] TUNE_UV = {32'd0, 32'd1200000},
  parameter logic [32*TUNE_POINTS-1:0] TUNE_HZ = {32'd20000000, 32'd250000000},

  // lock detector window and count
  parameter int LOCK_W = 8,
  parameter int LOCK_K = 5,

  // clk_out rising-edge times in s, one a line, when a file name is given
  parameter EDGE_FILE = ""
) (
  input  logic ref_in,
  input  logic en,
  output logic clk_out,
  output logic ready
);

  localparam real NEVER = 1.0;
  localparam real STEP = 0.25e-9;

  localparam real CS = C1 + C2;
  localparam real TAU = R * C1 * C2 / CS;
  localparam real TAU_CTRL_RAW = 1.0 / (6.283185307179586 * CTRL_POLE);
  // the closed form divides by TAU - TAU_CTRL
  localparam real TAU_CTRL = (TAU_CTRL_RAW > 0.999 * TAU && TAU_CTRL_RAW < 1.001 * TAU) ?
                             1.002 * TAU : TAU_CTRL_RAW;

  logic ref_ck, fb_ck, fb_int, hold, ready_raw;
  logic up, dn, waiting;
  int   rises;

  // state at t_state: charge on C1 and C2, vctrl less the C1 node, ring control
  real t_state, charge, split, vring, phase, target;
  real t_edge, t_up_off, t_dn_off, t_reset_end, t_next, t_ring;

  // trajectory from t_state with the present pump current: vctrl = a + b t + c exp(-t/TAU)
  real coef_a, coef_b, coef_c, coef_k, split_inf;

  real vctrl, vc1;

  integer edge_handle = 0;

  // tuning table, unpacked once

  real tune_v [0:TUNE_POINTS-1];
  real tune_f [0:TUNE_POINTS-1];

  initial
    for (int index = 0; index < TUNE_POINTS; index++) begin
      tune_v[index] = TUNE_UV[32 * (TUNE_POINTS - 1 - index) +: 32] * 1.0e-6;
      tune_f[index] = TUNE_HZ[32 * (TUNE_POINTS - 1 - index) +: 32] * 1.0;
      if (tune_f[index] <= 0.0) $fatal(1, "pll_model: tuning frequency %0d is not positive", index);
      if (index > 0 && tune_v[index] <= tune_v[index - 1]) $fatal(1, "pll_model: tuning levels must rise");
    end

  // linear between points, flat beyond the ends
  function automatic real frequency(input real v);
    int index;
    if (v <= tune_v[0]) return tune_f[0];
    for (index = 1; index < TUNE_POINTS; index++)
      if (v <= tune_v[index])
        return tune_f[index - 1] + (tune_f[index] - tune_f[index - 1]) *
               (v - tune_v[index - 1]) / (tune_v[index] - tune_v[index - 1]);
    return tune_f[TUNE_POINTS - 1];
  endfunction

  // filter and control pole in closed form

  function automatic real current();
    if (!en) return 0.0;
    return (up ? ICP_UP : 0.0) - (dn ? ICP_DN : 0.0);
  endfunction

  function automatic void trajectory();
    real i_pump;
    i_pump = current();
    split_inf = i_pump * R * C1 / CS;
    coef_a = (charge + C1 * split_inf) / CS;
    coef_b = i_pump / CS;
    coef_c = C1 * (split - split_inf) / CS;
    coef_k = vring - (coef_a - coef_b * TAU_CTRL + coef_c * TAU / (TAU - TAU_CTRL));
  endfunction

  function automatic real ring_at(input real dt);
    return coef_a + coef_b * (dt - TAU_CTRL) + coef_c * TAU / (TAU - TAU_CTRL) * $exp(-dt / TAU) +
           coef_k * $exp(-dt / TAU_CTRL);
  endfunction

  // VCO phase gained over [t0, t0 + h] from t_state by Simpson's rule, given the
  // frequency at t0; f_end returns the frequency at t0 + h for the next step
  real f_end;

  function automatic real phase_gain(input real t0, input real h, input real f_start);
    f_end = frequency(ring_at(t0 + h));
    return h / 6.0 * (f_start + 4.0 * frequency(ring_at(t0 + h / 2.0)) + f_end);
  endfunction

  function automatic real now_s();
    return $realtime * 1.0e-9;
  endfunction

  // move the state to time t with the pump as it was
  function automatic void advance(input real t);
    real dt, done, h, i_pump, f_start;
    dt = t - t_state;
    if (dt <= 0.0) return;
    if (!hold && !waiting) begin
      done = 0.0;
      f_start = frequency(vring);
      while (done < dt) begin
        h = (dt - done < STEP) ? dt - done : STEP;
        phase = phase + phase_gain(done, h, f_start);
        f_start = f_end;
        done = done + h;
      end
    end
    i_pump = current();
    charge = charge + i_pump * dt;
    split = split_inf + (split - split_inf) * $exp(-dt / TAU);
    vring = ring_at(dt);
    t_state = t;
    vctrl = (charge + C1 * split) / CS;
    vc1 = (charge - C2 * split) / CS;
    trajectory();
  endfunction

  // time of the next rising vco_ck edge with the pump held as it is
  function automatic real predict_edge();
    real done, gain, start, f_start;
    if (hold) return NEVER;
    if (waiting) return t_ring;
    done = 0.0;
    start = phase;
    f_start = frequency(vring);
    while (t_state + done < NEVER) begin
      gain = phase_gain(done, STEP, f_start);
      if (start + gain >= target)
        return t_state + done + STEP * (target - start) / gain;
      start = start + gain;
      f_start = f_end;
      done = done + STEP;
    end
    return NEVER;
  endfunction

  function automatic void plan();
    t_edge = predict_edge();
    t_next = t_edge;
    if (t_up_off < t_next) t_next = t_up_off;
    if (t_dn_off < t_next) t_next = t_dn_off;
  endfunction

  // PFD

  function automatic void both_set(input real t);
    t_up_off = t + RESET_UP;
    t_dn_off = t + RESET_DN;
    t_reset_end = (RESET_UP > RESET_DN) ? t_up_off : t_dn_off;
  endfunction

  assign ref_ck = ref_in & en;
  assign #(LOOP_DELAY * 1.0e9) fb_ck = fb_int;

  initial begin
    hold = 1'b1;
    waiting = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    clk_out = 1'b0;
    fb_int = 1'b0;
    rises = 0;
    t_state = 0.0;
    charge = 0.0;
    split = 0.0;
    vring = 0.0;
    phase = 0.0;
    target = 1.0;
    vctrl = 0.0;
    vc1 = 0.0;
    t_up_off = NEVER;
    t_dn_off = NEVER;
    t_reset_end = -1.0;
    trajectory();
    plan();
    if (EDGE_FILE != "") begin
      edge_handle = $fopen(EDGE_FILE, "w");
      if (edge_handle == 0) $fatal(1, "pll_model: cannot open %s", EDGE_FILE);
    end
  end

  // Internal events: vco_ck edges and the ends of the PFD reset. Every other
  // event changes the plan and restarts this block.
  always begin : timer
    if (t_next < NEVER) begin
      #((t_next > now_s() ? t_next - now_s() : 0.0) * 1.0e9);
      service();
    end else begin
      @(posedge en);
    end
  end

  task automatic service();
    real t;
    t = now_s();
    advance(t);
    if (t_up_off <= t + 1.0e-15) begin
      up = 1'b0;
      t_up_off = NEVER;
    end
    if (t_dn_off <= t + 1.0e-15) begin
      dn = 1'b0;
      t_dn_off = NEVER;
    end
    if (!hold && t_edge <= t + 1.0e-15) begin
      if (waiting) begin
        waiting = 1'b0;
        phase = target;
      end
      target = target + 1.0;
      rises = rises + 1;
      clk_out = !clk_out;
      if (rises % 2 == 1) fb_int = !fb_int;
    end
    trajectory();
    plan();
  endtask

  task automatic replan();
    trajectory();
    plan();
    disable timer;
  endtask

  always @(posedge ref_ck) begin
    advance(now_s());
    if (!hold && now_s() > t_reset_end) begin
      up = 1'b1;
      if (dn && t_dn_off >= NEVER) both_set(now_s());
    end
    replan();
  end

  always @(posedge fb_ck) begin
    advance(now_s());
    if (!hold && now_s() > t_reset_end) begin
      dn = 1'b1;
      if (up && t_up_off >= NEVER) both_set(now_s());
    end
    replan();
  end

  // start: hold falls once the bias is up, the ring starts from reset
  always @(posedge en) begin : wake
    advance(now_s());
    replan();
    #(START_DELAY * 1.0e9);
    advance(now_s());
    hold = 1'b0;
    waiting = 1'b1;
    t_ring = now_s() + RING_START;
    phase = 0.0;
    target = 1.0;
    replan();
  end

  // stop: the filter discharges at once, hold waits for clk_out to fall
  always @(negedge en) begin
    disable wake;
    advance(now_s());
    charge = 0.0;
    split = 0.0;
    vring = 0.0;
    vctrl = 0.0;
    vc1 = 0.0;
    replan();
  end

  always @(negedge en) begin : late
    #(STOP_TIMEOUT * 1.0e9);
    if (!hold) stop_ring();
  end

  always @(posedge en) disable late;

  always @(negedge clk_out)
    if (!en && !hold) stop_ring();

  task automatic stop_ring();
    advance(now_s());
    hold = 1'b1;
    waiting = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    t_up_off = NEVER;
    t_dn_off = NEVER;
    clk_out = 1'b0;
    fb_int = 1'b0;
    rises = 0;
    phase = 0.0;
    replan();
  endtask

  always @(posedge clk_out)
    if (edge_handle != 0) $fdisplay(edge_handle, "%.15e", now_s());

  // ready from the detector's RTL, held low by the isolation gate while en is low
  lockdet #(.W(LOCK_W), .K(LOCK_K)) detector (
    .ref_ck(ref_ck),
    .fb_ck (fb_ck),
    .hold  (hold),
    .ready (ready_raw)
  );

  assign ready = ready_raw & en;

endmodule
