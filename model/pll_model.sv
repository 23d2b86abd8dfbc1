`timescale 1ns/1fs

// Real-number model of the fast-wake PLL for chip simulation. Between events the
// pump current and the discharge switches are constant, so the filter (R in series
// with C1, C2 on vctrl) and the vco_ctrl pole are advanced in closed form, and the
// VCO phase is the integral of the tuning table along that trajectory. The next
// vco_ck edge is predicted from the present state and predicted again whenever the
// pump, the enable or hold changes.
module pll_model #(
  // pump currents at the lock point (A)
  parameter real ICP_UP = 10.0e-6,
  parameter real ICP_DN = 10.0e-6,

  // loop filter (ohm, F)
  parameter real R  = 14.0e3,
  parameter real C1 = 28.0e-12,
  parameter real C2 = 1.0e-12,

  // on-resistance of each of the filter's two discharge switches (ohm)
  parameter real R_DISCHARGE = 5.1e3,

  // vco_ctrl's pole between vctrl and the ring's control (Hz)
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
  localparam real EPSILON = 1.0e-15;

  localparam real CS = C1 + C2;
  localparam real TAU = R * C1 * C2 / CS;
  localparam real TAU_CTRL = 1.0 / (6.283185307179586 * CTRL_POLE);

  logic ref_ck, ready_raw;
  logic fb_ck = 1'b0;
  logic hold = 1'b1;
  logic waiting = 1'b0;
  logic enabled = 1'b0;
  logic up = 1'b0;
  logic dn = 1'b0;
  logic fb_int = 1'b0;
  int   rises = 0;

  initial clk_out = 1'b0;

  // node voltages at t_state: vctrl, the R-C1 node and the ring's control
  real t_state = 0.0;
  real vctrl = 0.0;
  real vc1 = 0.0;
  real vring = 0.0;

  // VCO phase in cycles and the phase of the next rising vco_ck edge
  real phase = 0.0;
  real target = 1.0;

  // pending events; t_next is the earliest
  real t_edge = NEVER;
  real t_up_off = NEVER;
  real t_dn_off = NEVER;
  real t_reset_end = -1.0;
  real t_release = NEVER;
  real t_timeout = NEVER;
  real t_ring = NEVER;
  real t_next = NEVER;

  // each replan counts up, so the timer can see that its wait is stale
  int plans = 0;

  // Trajectory from t_state with the pump and switches as they are:
  //   vctrl = a + b t + c1 exp(-t/tau1) + c2 exp(-t/tau2)
  //   vc1   = a_c1 + b t + d1 exp(-t/tau1) + d2 exp(-t/tau2)
  //   vring = a + b (t - TAU_CTRL) + c1 p1 exp(-t/tau1) + c2 p2 exp(-t/tau2) + k exp(-t/TAU_CTRL)
  real coef_a = 0.0, coef_b = 0.0, coef_c1 = 0.0, coef_c2 = 0.0;
  real coef_a_c1 = 0.0, coef_d1 = 0.0, coef_d2 = 0.0;
  real tau1 = TAU, tau2 = TAU, pole1 = 1.0, pole2 = 1.0, coef_k = 0.0;

  integer edge_handle = 0;

  // tuning table

  real tune_v [0:TUNE_POINTS-1];
  real tune_f [0:TUNE_POINTS-1];

  function automatic void unpack_table();
    for (int index = 0; index < TUNE_POINTS; index++) begin
      tune_v[index] = TUNE_UV[32 * (TUNE_POINTS - 1 - index) +: 32] * 1.0e-6;
      tune_f[index] = TUNE_HZ[32 * (TUNE_POINTS - 1 - index) +: 32] * 1.0;
      if (tune_f[index] <= 0.0) $fatal(1, "pll_model: tuning frequency %0d is not positive", index);
      if (index > 0 && tune_v[index] <= tune_v[index - 1]) $fatal(1, "pll_model: tuning levels must rise");
    end
  endfunction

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
    if (!enabled) return 0.0;
    return (up ? ICP_UP : 0.0) - (dn ? ICP_DN : 0.0);
  endfunction

  // Gain of the control pole on an exponential of time constant tau. A tau within
  // 0.1% of the pole's is moved off it, since the closed form divides by the gap.
  function automatic real pole_gain(input real tau);
    real gap;
    gap = tau - TAU_CTRL;
    if (gap < 1.0e-3 * TAU_CTRL && gap > -1.0e-3 * TAU_CTRL)
      gap = (gap < 0.0) ? -1.0e-3 * TAU_CTRL : 1.0e-3 * TAU_CTRL;
    return tau / gap;
  endfunction

  function automatic void trajectory();
    real i_pump, split, split_inf, charge;
    real g, g_series, trace, det, root, lambda1, lambda2, y1, y2, alpha1, alpha2;
    if (enabled) begin
      // the pump charges C1 + C2, and vctrl - vc1 settles to i R C1 / CS
      i_pump = current();
      charge = C1 * vc1 + C2 * vctrl;
      split = vctrl - vc1;
      split_inf = i_pump * R * C1 / CS;
      coef_b = i_pump / CS;
      coef_a = (charge + C1 * split_inf) / CS;
      coef_a_c1 = (charge - C2 * split_inf) / CS;
      tau1 = TAU;
      coef_c1 = C1 * (split - split_inf) / CS;
      coef_d1 = -C2 * (split - split_inf) / CS;
      tau2 = TAU;
      coef_c2 = 0.0;
      coef_d2 = 0.0;
    end else begin
      // Both discharge switches on and the pump off: two decaying modes. An
      // eigenvector of the mode with rate lambda is (1/R, g + 1/R + lambda C2).
      g = 1.0 / R_DISCHARGE;
      g_series = 1.0 / R;
      trace = -(g + g_series) * (1.0 / C1 + 1.0 / C2);
      det = g * (g + 2.0 * g_series) / (C1 * C2);
      root = $sqrt(trace * trace / 4.0 - det);
      lambda1 = trace / 2.0 + root;
      lambda2 = trace / 2.0 - root;
      y1 = g + g_series + lambda1 * C2;
      y2 = g + g_series + lambda2 * C2;
      alpha1 = (vc1 - y2 * vctrl / g_series) / (y1 - y2);
      alpha2 = vctrl / g_series - alpha1;
      coef_a = 0.0;
      coef_a_c1 = 0.0;
      coef_b = 0.0;
      tau1 = -1.0 / lambda1;
      tau2 = -1.0 / lambda2;
      coef_c1 = alpha1 * g_series;
      coef_c2 = alpha2 * g_series;
      coef_d1 = alpha1 * y1;
      coef_d2 = alpha2 * y2;
    end
    pole1 = pole_gain(tau1);
    pole2 = pole_gain(tau2);
    coef_k = vring - (coef_a - coef_b * TAU_CTRL + coef_c1 * pole1 + coef_c2 * pole2);
  endfunction

  function automatic real vctrl_at(input real dt);
    return coef_a + coef_b * dt + coef_c1 * $exp(-dt / tau1) + coef_c2 * $exp(-dt / tau2);
  endfunction

  function automatic real vc1_at(input real dt);
    return coef_a_c1 + coef_b * dt + coef_d1 * $exp(-dt / tau1) + coef_d2 * $exp(-dt / tau2);
  endfunction

  function automatic real ring_at(input real dt);
    return coef_a + coef_b * (dt - TAU_CTRL) + coef_c1 * pole1 * $exp(-dt / tau1) +
           coef_c2 * pole2 * $exp(-dt / tau2) + coef_k * $exp(-dt / TAU_CTRL);
  endfunction

  // VCO phase gained over [t0, t0 + h] from t_state by Simpson's rule, given the
  // frequency at t0; f_end returns the frequency at t0 + h for the next step
  real f_end;

  function automatic real phase_gain(input real t0, input real h, input real f_start);
    f_end = frequency(ring_at(t0 + h));
    return h / 6.0 * (f_start + 4.0 * frequency(ring_at(t0 + h / 2.0)) + f_end);
  endfunction

  // The product of $realtime and a real comes out as an integer in Verilator 5.046, so
  // the time is read into a real first.
  function automatic real now_s();
    real now_ns;
    now_ns = $realtime;
    return now_ns * 1.0e-9;
  endfunction

  // move the state to time t with the pump and switches as they were
  function automatic void advance(input real t);
    real dt, done, h, f_start;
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
    vctrl = vctrl_at(dt);
    vc1 = vc1_at(dt);
    vring = ring_at(dt);
    t_state = t;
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
    if (t_release < t_next) t_next = t_release;
    if (t_timeout < t_next) t_next = t_timeout;
  endfunction

  function automatic void replan();
    trajectory();
    plan();
    plans = plans + 1;
  endfunction

  // PFD

  function automatic void both_set(input real t);
    t_up_off = t + RESET_UP;
    t_dn_off = t + RESET_DN;
    t_reset_end = (RESET_UP > RESET_DN) ? t_up_off : t_dn_off;
  endfunction

  // refbuf gates the reference with en
  assign ref_ck = ref_in & en;

  always @(fb_int) fb_ck <= #(LOOP_DELAY * 1.0e9) fb_int;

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

  // bias, stop and the filter switches

  // hold falls START_DELAY after en rises, unless hold stayed low through a
  // short en pulse, in which case the ring never stopped
  function automatic void enable_rises();
    advance(now_s());
    enabled = 1'b1;
    t_timeout = NEVER;
    if (hold) t_release = now_s() + START_DELAY;
    replan();
  endfunction

  // the pump stops and the switches start to discharge the filter at once,
  // while hold waits for clk_out's fall
  function automatic void enable_falls();
    advance(now_s());
    enabled = 1'b0;
    t_release = NEVER;
    if (!hold) t_timeout = now_s() + STOP_TIMEOUT;
    replan();
  endfunction

  function automatic void stop_ring();
    advance(now_s());
    hold = 1'b1;
    waiting = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    t_up_off = NEVER;
    t_dn_off = NEVER;
    t_timeout = NEVER;
    clk_out = 1'b0;
    fb_int = 1'b0;
    rises = 0;
    phase = 0.0;
    replan();
  endfunction

  // The model follows en's level, so en tied high from time 0 wakes it whatever
  // order the simulator starts its processes in.
  initial begin
    unpack_table();
    if (EDGE_FILE != "") begin
      edge_handle = $fopen(EDGE_FILE, "w");
      if (edge_handle == 0) $fatal(1, "pll_model: cannot open %s", EDGE_FILE);
    end
    forever begin
      wait (en === 1'b1);
      enable_rises();
      wait (en !== 1'b1);
      enable_falls();
    end
  end

  always @(negedge clk_out)
    if (!enabled && !hold) stop_ring();

  // Internal events: vco_ck edges, the ends of the PFD reset, hold's release and
  // the stop's timeout. The wait ends early whenever another process replans.
  always begin : timer
    int seen;
    seen = plans;
    if (t_next < NEVER)
      fork
        // an event already due runs after a zero delay
        /* verilator lint_off ZERODLY */
        #((t_next > now_s() ? t_next - now_s() : 0.0) * 1.0e9);
        /* verilator lint_on ZERODLY */
        wait (plans != seen);
      join_any
    else
      wait (plans != seen);
    disable fork;
    if (plans == seen) service();
  end

  function automatic void service();
    real t;
    t = now_s();
    advance(t);
    if (t_up_off <= t + EPSILON) begin
      up = 1'b0;
      t_up_off = NEVER;
    end
    if (t_dn_off <= t + EPSILON) begin
      dn = 1'b0;
      t_dn_off = NEVER;
    end
    if (t_release <= t + EPSILON) begin
      t_release = NEVER;
      hold = 1'b0;
      waiting = 1'b1;
      t_ring = t + RING_START;
      phase = 0.0;
      target = 1.0;
    end
    if (t_timeout <= t + EPSILON) begin
      t_timeout = NEVER;
      stop_ring();
    end
    if (!hold && t_edge <= t + EPSILON) begin
      if (waiting) begin
        waiting = 1'b0;
        phase = target;
      end
      target = target + 1.0;
      rises = rises + 1;
      clk_out = !clk_out;
      if (rises % 2 == 1) fb_int = !fb_int;
    end
    replan();
  endfunction

  always @(posedge clk_out)
    if (edge_handle != 0) $fdisplay(edge_handle, "%.15e", now_s());

  // The detector's flip-flops reset on an edge of hold or en, and one at time 0
  // can come before they wait for it. Its inputs therefore start out of reset
  // and take hold and en 1 fs later.
  logic detector_hold = 1'b0;
  logic detector_en = 1'b1;

  initial begin
    #1.0e-6;
    forever begin
      detector_hold = hold;
      detector_en = en;
      @(hold or en);
    end
  end

  // ready from the detector's RTL, held low by the isolation gate while en is low
  lockdet #(.W(LOCK_W), .K(LOCK_K)) detector (
    .ref_ck(ref_ck),
    .fb_ck (fb_ck),
    .hold  (detector_hold),
    .en    (detector_en),
    .ready (ready_raw)
  );

  assign ready = ready_raw & en;

endmodule
