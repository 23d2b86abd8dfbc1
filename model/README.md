# Real-number model of the PLL

`pll_model` (pll_model.sv) models the whole macro in SystemVerilog with real-valued state, for chip simulation in Icarus (`iverilog -g2012`) or Verilator 5 (`verilator --binary --timing`). Its ports are the macro's (ref_in, en, clk_out, ready), and ready comes from the lock detector's own RTL (rtl/lockdet.sv), so a chip testbench sees the detector exactly as it is built.

## How it works

The PFD, the pump, the filter, vco_ctrl and the ring are modelled as follows.

| Part | Model |
|---|---|
| refbuf | ref_ck is ref_in gated by en, with no delay |
| PFD | up sets on ref_ck rising and down on fb_ck rising. Once both are set, up stays on for RESET_UP and down for RESET_DN, and input edges inside that time are lost |
| Pump | ICP_UP while up is on, ICP_DN while down is on, nothing while en is low, with no limit at the rails, so while the reference is stopped the model's vctrl and v1 fall below vss, which the macro's cannot, and a long stop gives a longer re-acquisition than the macro's |
| Filter | R in series with C1, and C2 on vctrl |
| lpf switches | while en is low, each filter node has R_DISCHARGE to ground |
| vco_ctrl | one pole at CTRL_POLE between vctrl and the ring's control |
| Ring | vco_ck frequency from the tuning table against the control voltage, linear between points and flat beyond the ends |
| div2, div4 | clk_out toggles on every vco_ck rise, fb_ck on every other one (the first, third and so on after reset), and fb_ck reaches the PFD and the detector LOOP_DELAY after its vco_ck edge |
| bias | hold falls START_DELAY after en rises, and the first vco_ck edge comes RING_START after that |
| stop | when en falls, hold rises at the next falling edge of clk_out, or STOP_TIMEOUT after en if clk_out does not fall. If en is back before that fall, hold never rises and the ring runs on |
| lockdet | the RTL, reset while hold is high or en is low |
| lockdet_pwr | ready is held low while en is low |

Between events the pump current and the switches are constant, so the filter and the pole are advanced in closed form. With en high, q = C1 v1 + C2 vctrl grows as the pump current I, and d = vctrl - v1 settles to I R C1 / (C1 + C2) with the time constant R C1 C2 / (C1 + C2). So a pump that turns on steps vctrl by about I R within some 13 ns and then ramps it at I / (C1 + C2). With en low the pump is off and the two nodes decay to ground in two modes, whose rates are the eigenvalues of

```
C2 dvctrl/dt = -(vctrl - v1) / R - vctrl / R_DISCHARGE
C1 dv1/dt    =  (vctrl - v1) / R - v1 / R_DISCHARGE
```

In both cases vctrl and v1 are a constant, a ramp and two exponentials, and the pole's output, a first-order lag of vctrl, follows in closed form too. The VCO phase is the integral of the tuning table along that trajectory (Simpson's rule on 0.25 ns steps). After every event the next vco_ck edge is predicted from the present state, and the prediction is redone whenever the pump, en or hold changes. Edge times are not rounded to a time step, so the phase does not drift.

An 8 us run from enable takes about 2 s in Icarus and a few hundredths of a second in Verilator, after a build of about 10 s.

## Enable, short pulses and power-up

The model follows en's level rather than its edges, so en tied high from time 0 wakes it in either simulator. When en rises with hold high, hold falls START_DELAY later. When en rises with hold still low, the model does nothing more: the ring never stopped, so it runs on and the loop pulls the phase back.

A pulse of en shorter than a clk_out period, placed between two falls of clk_out, therefore leaves hold low, exactly as the stop block's flip-flop does. For those few ns the pump is off, refbuf blocks ref_ck, the detector is reset and ready is low, and the discharge switches pull both filter nodes down. On the lpf's transistors at tt (charged to the 0.549 V lock point, with 50 fF standing in for the pump's and vco_ctrl's inputs) a 15 ns pulse took vctrl to 0.110 V and the R-C1 node to 0.487 V, and the two settled at 0.472 V after en came back. Both switches as 5.1 kOhm give the same 0.472 V, and the same fit gave 6.8 kOhm at slow and 4.7 kOhm at fast. The switches conduct more near 0 V than at the lock point, so vctrl's dip is shallower in the model than on the transistors (0.14 against 0.11 V at tt). The loop loses about 77 mV of filter voltage and re-locks from there, within about 1.2 us at every corner, and ready follows at least 1 us after it (lockdet_bench, cases en_pulse_15ns).

The detector's flip-flops reset on an edge of hold or not en. A reset that is already asserted at time 0 can reach them before their processes wait for it, which left the detector unknown in Icarus with en low from time 0. The model therefore hands hold and en to the detector 1 fs after time 0, from a state out of reset.

## Parameters

| Parameter | Unit | Source at each corner |
|---|---|---|
| ICP_UP, ICP_DN | A | loop_pm_pump at the lock point |
| R, C1, C2 | ohm, F | fitted to loop_pm_ac's impedance at vctrl, which holds the corner's passives and temperature and the pump's and follower's capacitance (14 kOhm, 28 pF and 1.0 pF by design) |
| R_DISCHARGE | ohm | not measured at each corner: 5.1 kOhm, fitted at tt as above |
| CTRL_POLE | Hz | loop_pm_ac, the -3 dB point of vco_ctrl's transfer |
| LOOP_DELAY | s | loop_pm_delay, vco_ck edge to half the down current |
| RESET_UP, RESET_DN | s | model_pfd, charge of each pump current with ref_ck and fb_ck aligned, over that current |
| START_DELAY, RING_START | s | model_start, en to hold falling and hold falling to the first vco_ck rise with vctrl at 0 V |
| TUNE_POINTS, TUNE_UV, TUNE_HZ | uV, Hz | model_start for 0 V (the floor current), model_tune for seven levels from 0.25 to 0.85 V |
| STOP_TIMEOUT | s | not measured, 250 ns |
| LOCK_W, LOCK_K | | the detector's window length and count of good windows (8 and 5) |
| EDGE_FILE | | a file for clk_out's rising-edge times, none by default |

The tuning table is a packed vector of 32-bit integers, first entry first, because Icarus has no array parameters.

The parameter files pll_params_tt.svh, pll_params_slow.svh and pll_params_fast.svh are written by pll_lock (tools/pll_lock.py) at each corner from the block runs above, and each says on its first line which run made it. The committed files are copies from the pll_lock runs in the CI of commit 57fef3c, whose parameters equal those of the runs they replaced. Each defines one macro, `PLL_PARAMS_TT` and so on, that holds the parameter list. pll_lock then runs the model from enable with benches/model_lock.sv and measures its lock time exactly as it measures the transistors' (model_lock_time_us and model_error_pct).

## Use

chip_tb.sv is a complete example:

```systemverilog
`include "pll.svh"
`include "pll_params_slow.svh"

pll_model #(`PLL_PARAMS_SLOW) pll (.ref_in(ref_24m), .en(pll_en), .clk_out(clk_48m), .ready(pll_ready));
```

In Icarus, `iverilog -g2012 -I model -I rtl model/chip_tb.sv && vvp a.out`. In Verilator, `verilator --binary --timing -Imodel -Irtl model/chip_tb.sv --top-module chip_tb` and then `obj_dir/Vchip_tb`. Both print "ready 5.150 us after enable, vctrl 0.651 V" and "after disable: clk_out 0, ready 0" (tests/test_pllmodel.py runs both). A parameter named after the macro overrides the file's value in Icarus, for example `#(`PLL_PARAMS_TT, .LOCK_W(16))`. The model's own state can be probed hierarchically: `pll.vctrl`, `pll.vc1` and `pll.vring` in volts (updated at every event), and `pll.ref_ck`, `pll.fb_ck` and `pll.hold`.

The model's internal events (vco_ck edges, the ends of the PFD reset, hold's release and the stop's timeout) are kept by one timer process, whose wait ends early whenever another process changes the plan. It uses fork, join_any and disable fork, which both simulators support, and no disable of a named block.

## Static phase offset

cp_match's post command (tools/spo.py) runs the model at each mismatch sample's pump currents, with every other parameter from the corner's committed file, and prints spo_ps. It is the mean of fb_ck's rising edge less ref_ck's at the PFD over the last 3 us of an 8 us run. It is positive when fb_ck lags ref_ck, which happens when the up current is the smaller one.
