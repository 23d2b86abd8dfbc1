# Fast-wake 48 MHz PLL on IHP SG13G2: datasheet

The macro multiplies a 24 MHz reference by two for an image sensor that sleeps between frames. It wakes from a full power-down, delivers a 48 MHz clock with a 50% duty cycle within 6 us of enable, and raises ready once a lock detector has seen the loop locked. While en is low the whole macro draws under 1 uA, every node sits at a rail, clk_out and ready are low, and the lock detector's rail is switched off.

A two-cell differential ring runs near 96 MHz inside a divide-by-four charge-pump loop. clk_out comes from a toggle flip-flop on the ring's rising edges outside the loop, so its duty cycle does not depend on the ring's own waveform. The lock detector is synthesised logic on sg13g2_stdcell.

## Block diagram

```
 ref_in --[refbuf]--ref_ck--+-----------------------------------------+
  (50 ohm)   en-gated       |                                         v
                            v                         vddd_sw --> [lockdet]--ready_raw--[lockdet_pwr: isolation]-- ready
                          [pfd]--up/dn-->[cp]--vctrl--+--[vco_ctrl]--pctl--[vco_core: ring, buffers,
                            ^                    |    |                     div2, driver]--clk_out
                            |                  [lpf]  |                          | vco_ck (96 MHz)
                            +------fb_ck-------[div4]-+--------------------------+--> fb_ck to lockdet
 en --[stop]--run--[bias: beta multiplier, start-up, supply lockout]--> ib_cp, ib_vco, ib_buf, hold_raw
       hold_raw and clk_out --[stop]--> hold (to pfd, ring, dividers, lockdet)
 vddd --[lockdet_pwr: header switch, on while run]--> vddd_sw
```

| Block | Function |
|---|---|
| bias | Weak-inversion beta multiplier on rsil with a gated start-up branch and a supply lockout whose trip rests on device ratios |
| stop | Holds the loop running after en falls until clk_out's next falling edge, so no short pulse leaves the macro |
| refbuf | NAND with en and three inverters, so the reference is blocked at its first gate while disabled |
| pfd | Two static flip-flops with an RC-delayed reset (228 to 472 ps) |
| cp | 10 uA current-switched pump with a unity-gain buffer on its dummy node |
| lpf | 14 kOhm rppd with 28 pF MIM in series and 1.0 pF MIM on vctrl |
| vco_ctrl | Forces vctrl across a 47 kOhm rppd into the ring's control mirror, with a floor current so the ring runs at vctrl = 0 |
| vco_core | Two current-starved latch cells, buffers, the divide-by-two and the clk_out driver (drawn, simulated extracted) |
| div4 | Two TSPC toggle stages, fb_ck = vco_ck / 4 |
| lockdet | Lock detector, 36 flip-flops and 59 other cells of sg13g2_stdcell on the switched rail vddd_sw, reset by hold or by en low |
| lockdet_pwr | Thick-oxide header switch and rail pull-down that follow the stop block's run, and the always-on isolation gate that holds ready low while en is low |

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_in | input | 24 MHz CMOS reference within 500 ppm, 0 to vdd, from a 50 ohm source with 1 ns edges |
| en | input | Enable, active high, asynchronous |
| clk_out | output | 48 MHz, 50% duty cycle, into up to 100 fF; low while disabled |
| ready | output | High once the lock detector has seen K good windows in a row; low while disabled; into up to 100 fF |
| vdd | supply | 1.08 to 1.32 V for every analog block and divider |
| vddd | supply | Lock detector supply through its header switch; tie to vdd on the chip. It is a separate pin so that its current can be measured |
| vss | supply | Ground |

## Operating conditions

| Condition | Value |
|---|---|
| Supply vdd and vddd | 1.08 to 1.32 V |
| Junction temperature | -40 to 85 C |
| Reference | 24 MHz within 500 ppm, 0 to vdd, 1 ns edges, 50 ohm source |
| clk_out and ready load | 100 fF each |
| Corners signed off | tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs passives) |
| Crossings checked | ss at -40 C and 1.08 V with bcs passives, ff at 85 C and 1.08 V with wcs passives |

## Sequence and idle states

While en is low the bias, the ring's footer, the pump and its buffer are off, refbuf blocks the reference at its first gate, both filter nodes sit at vss, vddd_sw is discharged and ready is held low by the isolation gate. hold resets the PFD, holds the ring in a known state with one pending transition, clears every divider and holds the lock detector in reset. en low also resets the detector directly.

When en rises, the filter switches release, the stop block raises run, the header switch powers vddd_sw within a few nanoseconds, and the bias starts. hold falls once the bias core runs and the supply is above the lockout's trip, typically 110 ns after en (195 ns at slow). The ring starts at the bottom of its range on its floor current, the PFD pumps up and the loop charges the filter until fb_ck matches ref_ck. The lock detector leaves reset through its synchronisers and counts windows.

When en falls, ready goes low at once and the detector is reset. The stop block lets the loop run on until clk_out's next falling edge and only then raises hold and lowers run, which also switches off the detector's rail, so the last clk_out pulse before a stop and the first after a wake are full width (at least 43.7% of the period over nine disable phases, disable_pulse). If the ring has stalled, the stop block raises hold on its own about 200 ns after en falls.

If the supply ramps with en already high, the lockout keeps hold high until vdd passes its trip, between 0.82 and 0.96 V over corners and mismatch, so the ring never latches at a supply where it cannot oscillate.

If the reference stops with en high, the pump steps vctrl down by Icp R at once and then drives it to vss, and the ring drops towards its floor frequency (16 MHz at slow). The lock detector's fb_ck domain looks for a reference edge in every fb_ck cycle and drops ready at the first cycle without one.

An en pulse shorter than a clk_out period, which ends before clk_out's next fall, leaves hold low, the ring running and the detector's rail up (at least 99.4% of vddd, lockdet_disable). It still discharges the filter partly for its duration, so the loop re-acquires. ready goes low at once, the detector is reset, and ready rises again only after K good windows.

## Ready

The lock detector counts in windows of W = 8 reference cycles. fb_ck drives a 4-bit Gray counter, which the ref_ck domain samples on every falling edge of ref_ck through two flip-flops, so at lock each sample is taken half a period away from the fb_ck edges that the PFD aligns with ref_ck. A window is good when fb_ck advanced exactly once in each of its reference cycles. ready rises after K = 5 good windows in a row and falls at the first bad cycle.

| Event | ready |
|---|---|
| en low | low at once (isolation gate), and the detector's rail is off |
| en rises | low until K good windows after hold falls: at least 40 reference cycles (1.67 us) plus about 8 cycles of synchronisers |
| fb_ck stalls (ring stopped) | falls within 3 reference cycles |
| ref_in stops | falls at the first fb_ck cycle without a reference edge, within 300 ns of the last reference edge; rises again K good windows after the loop is back within 500 ppm. The pump pulls vctrl down while the reference is away, so a longer stop costs a longer re-acquisition |
| en low for less than a clk_out period | low at once, the detector reset; rises again K good windows after en returns, after the loop is back within 500 ppm |
| fb_ck 1% off | falls within 53 reference cycles |

The promise is that ready never rises before clk_out is within 500 ppm of 48 MHz (the lock time's definition) and always rises within 2 us after it. lockdet_bench checks it on the real-number model at each corner's parameters, with hold's release swept across one window, from power-up with en high, with en toggled during acquisition and after an en pulse of 15 ns while locked: ready rose 1.125 to 1.292 us after lock in every lock case and 1.063 to 1.208 us after the re-lock that follows the pulse (RTL around the model, failures = 0). With the reference stopped while locked, ready fell 64.7 to 143.6 ns after the last rising reference edge over the three corners' parameters. pll_lock checks the promise on the transistor loop with the detector's synthesised netlist as logic: ready rose 1.167, 1.188 and 1.292 us after lock at tt, slow and fast (ready_after_lock, CI of commit 27573e1, schematic blocks with the extracted core).

ready compares fb_ck with the reference, not with an absolute frequency. With a reference more than 500 ppm off 24 MHz the loop follows it, and ready rises while clk_out is outside the 500 ppm window around 48 MHz, so ready's promise holds only for a reference within 500 ppm.

ready follows frequency, not phase. In the model's long record (doc/model_long.md) it stayed high through a quarter- and a half-period step of the reference, although clk_out left 500 ppm for 1 to 1.4 us, and it dropped on a three-quarter step only at tt and slow. With fb_ck held 1% off (a broken ring, which the loop itself cannot produce) it falls, but rises again for a while between cycle slips, because 40 cycles cannot see one slip in 100.

## Results

The table is written by `tools/datasheet.py` from the `spec/table.md` of a `signoff run signoff/pll.toml`, and its Source column says which netlist each figure comes from. "schematic, extracted core" rows hold the VCO core from its drawn layout (capacitance only) and every other block from its schematic with estimated wire loads. signoff's own status lines say "on the schematic" for both.

<!-- results: written by tools/datasheet.py, do not edit by hand -->

From the CI of commit 27573e1 (`bash .ci/run` on a clean clone with an empty HOME, SIGNOFF PASS).

| Row | Parameter | Limit | Worst | Unit | Where | Range | Source | Status |
|---|---|---|---|---|---|---|---|---|
| locks_tt | Whole loop locked at typical: 48 MHz error over the last 1 us window of the 8 us run (transistors) | at most 500 | 2.856 | ppm | tt | 2.856 to 2.856 | schematic, extracted core | met |
| locks | Whole loop locked: 48 MHz error over the last 1 us window of the 8 us run (transistors) | at most 500 | 3.5456 | ppm | fast | 1.0807 to 3.5456 | schematic, extracted core | met |
| lock_time | Lock time from enable, filter discharged; output within 500 ppm over every later 1 us window (transistors, 8 us run) | at most 6 | 3.8198 | us | slow | 2.0485 to 3.8198 | schematic, extracted core | met |
| duty | Output duty cycle at 48 MHz into 100 fF (extracted VCO core and divider once drawn) | at least 48, at most 52 | 49.733 | % | slow | 49.733 to 49.861 | schematic, extracted core | met |
| idd_locked | Locked supply current, lock detector excluded (transistors) | at most 800 | 169.29 | uA | tt | 169.29 to 169.29 | schematic, extracted core | met |
| bias_enable | Bias current at 90% of final after enable, supply settled (transistors) | at most 300 | 194.69 | ns | slow | 56.381 to 194.69 | schematic | met |
| bias_ramp | Bias current at 90% of final after the supply passes 1.08 V on a 1 us ramp, enable high (transistors) | at most 300 | 26.949 | ns | slow | 0 to 26.949 | schematic | met |
| bias_startup | Start-up of the self-biased reference on a 100 us supply ramp from a discharged state: 90% of final within 300 ns of the supply passing 1.08 V (transistors) | at most 300 | 0 | ns | tt | 0 to 0 | schematic | met |
| vco_low | VCO frequency with the control node held at 0.35 V (extracted VCO core once drawn) | at most 80 | 63.554 | MHz | fast vctrl=0.35 | 35.535 to 63.554 | schematic, extracted core | met |
| vco_high | VCO frequency with the control node held at 0.85 V (extracted VCO core once drawn) | at least 115 | 130.77 | MHz | slow vctrl=0.85 | 130.77 to 192.47 | schematic, extracted core | met |
| phase_margin | Loop phase margin with the PFD's half-reference-period delay; Kvco and pump current from transistors (loop model) | at least 45 | 51.257 | deg | fast | 51.257 to 56.068 | loop model, transistor block runs | met |
| pump_buffer_stability | Phase margin of the pump's unity-gain buffer with its load (transistors) | at least 45 | 69.308 | deg | slow | 69.308 to 75.062 | schematic | met |
| idd_off | Disabled supply current, lock detector included, reference running (transistors) | at most 1000 | 378.31 | nA | fast | 378.31 to 378.31 | schematic, extracted core | met |
| pump_mismatch | Pump up/down current mismatch at the lock point, 3 sigma of 30 mismatch samples (transistors); reported | no limit | -4.4376 | % | tt, 3sigma of 30 samples | -4.4376 to 2.5301 | schematic | measured (stretch) |
| static_phase_offset | Static phase offset that the real-number model takes from each mismatch sample's pump currents, 3 sigma (model) | no limit | 97.04 | ps | tt, 3sigma of 30 samples | 97.04 to 122.19 | real-number model | measured (stretch) |
| model_lock_agreement | Lock time of the real-number model against transistors at the same corner, model parameters from block runs at that corner | at most 20 | 3.244 | % | slow | 0.0177 to 3.244 | real-number model against schematic, extracted core | met |
| jitter | Integrated jitter 1 kHz to 20 MHz at the 48 MHz output: model estimate from .noise on one delay cell with its operating point held | at most 52 | 146.43 | ps | slow | 56.532 to 146.43 | model estimate from .noise | missed (stretch) |
| lockdet_bench | Lock detector self-checking bench around the PLL model: failed checks | at most 0 | 0 |  | tt | 0 to 0 | RTL around the model | met |
| lockdet_reset | Lock detector reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 to 0 | RTL and gate level | met |
| lockdet_route | Lock detector through the stock OpenROAD flow: routing violations | at most 0 | 0 |  | tt | 0 to 0 | routed layout, stock flow | met |
| lockdet_setup_slow | Lock detector worst setup slack at the slow corner, 5% derate | at least 0 | 1.3758 | ns | tt | 1.3758 to 1.3758 | routed layout, stock flow | met |
| lockdet_hold_slow | Lock detector worst hold slack at the slow corner, 5% derate | at least 0 | 0.5686 | ns | tt | 0.5686 to 0.5686 | routed layout, stock flow | met |
| lockdet_setup_fast | Lock detector worst setup slack at the fast corner, 5% derate | at least 0 | 2.2098 | ns | tt | 2.2098 to 2.2098 | routed layout, stock flow | met |
| lockdet_hold_fast | Lock detector worst hold slack at the fast corner, 5% derate | at least 0 | 0.1097 | ns | tt | 0.1097 to 0.1097 | routed layout, stock flow | met |
| startup_residue | Start-up branch current left once the core runs, as a share of the core current (transistors) | at most 1 | 0.01493 | % | fast | 2.7501e-08 to 0.01493 | schematic | met |
| vco_top | Smallest frequency rise between neighbouring points of a five-point sweep of vctrl from 0.85 V to vdd, with the ring still switching (extracted VCO core) | at least 0 | 9.2872 | MHz | slow vctrl=0.85 | 9.2872 to 27.899 | schematic, extracted core | met |
| pump_headroom | Pump up current at the lock point plus and minus 0.2 V, the worse side, as a share of that at the lock point (transistors) | at least 90 | 97.732 | % | slow | 97.732 to 99.571 | schematic, extracted core | met |
| pump_headroom_down | Pump down current at the lock point plus and minus 0.2 V, the worse side, as a share of that at the lock point (transistors) | at least 90 | 96.011 | % | fast | 96.011 to 99.145 | schematic, extracted core | met |
| pump_buffer_span | Phase margin of the pump's dummy-node buffer, worst over vctrl from 0.25 to 0.85 V, the three lock points plus and minus 0.2 V (transistors) | at least 45 | 69.308 | deg | slow | 69.308 to 75.04 | schematic | met |
| pump_dummy_tracking | Dummy node against vctrl with the pump idle, worst over vctrl from 0.45 to 0.65 V, the three lock points (transistors) | at most 25 | 19.73 | mV | fast | 4.401 to 19.73 | schematic | met |
| vco_ctrl_stability | Phase margin of the V-to-I amplifier loop with the ring's control gates as load, worst over vctrl from 0.45 to 0.75 V (transistors) | at least 45 | 56.984 | deg | fast | 56.984 to 60.359 | schematic, extracted core | met |
| idd_off_analog | Disabled current of the analog blocks and stop, without the lock detector and its switch, from the share copy, reference running (transistors, extracted core) | at most 400 | 371.03 | nA | fast | 371.03 to 371.03 | schematic, extracted core | met |
| floating_nodes | Nodes more than 0.1 V from a rail with en low, from the operating point (transistors) | at most 0 | 0 |  | tt | 0 to 0 | schematic, extracted core | met |
| hold_release | Supply at which hold falls on the 100 us ramp with en high, low enough for the bias rows' 300 ns from 1.08 V (transistors) | at most 1.03 | 0.9352 | V | slow | 0.846 to 0.9352 | schematic | met |
| release_margin | Supply at which hold falls on the 100 us ramp less the lowest supply at which the ring on its floor current runs and both dividers toggle (transistors) | at least 0.05 | 0.17268 | V | slow | 0.17268 to 0.25788 | schematic, extracted core | met |
| ring_floor | Ring frequency at vctrl = 0 on its floor current, at the corner's supply (transistors) | at least 1 | 15.871 | MHz | slow | 15.871 to 37.098 | schematic, extracted core | met |
| lockout_in_band | Hold falls (1) when en rises on a supply settled halfway into the lockout's hysteresis band (transistors) | at most 0 | 0 |  | tt | 0 to 0 | schematic | met |
| lockout_core_free | Shift of the lockout's rising trip with the bias core forced to zero and to a tenth of its current (transistors) | at most 10 | 0.175 | mV | slow | 0.062 to 0.175 | schematic | met |
| bias_settle | ib_cp within 2% of its final value for good after enable, so a ringing bias core fails (transistors) | at most 300 | 209.25 | ns | slow | 121.83 to 209.25 | schematic | met |
| hold_release_mismatch_slow | Supply at which hold falls on the 100 us ramp, every one of 10 mismatch samples (transistors) | at least 0.82, at most 1.03 | 0.9591 | V | slow sample 6 | 0.912 to 0.9591 | schematic | met |
| hold_release_mismatch_fast | Supply at which hold falls on the 100 us ramp, every one of 10 mismatch samples (transistors) | at least 0.67, at most 1.03 | 0.8231 | V | fast sample 9 | 0.8231 to 0.8729 | schematic | met |
| vco_low_offset | VCO frequency at vctrl = 0.35 V with V-to-I mismatch, mean plus 3 sigma of 30 samples: the ring's control current from a DC run, through the nominal ring's tuning line (transistors, extracted core for the line) | at most 80 | 74.605 | MHz | fast f0_mhz=16.18 mhz_per_ua=3.567 top_drop=0.6 vctrl=0.35, 3sigma of 30 samples | 51.401 to 74.605 | schematic | met |
| vco_high_offset | VCO frequency at vctrl = 0.85 V with V-to-I mismatch, mean less 3 sigma of 30 samples: the ring's control current from a DC run, through the nominal ring's tuning line (transistors, extracted core for the line) | at least 115 | 120.69 | MHz | slow f0_mhz=40.8 mhz_per_ua=1.898 top_drop=0.14 vctrl=0.85, 3sigma of 30 samples | 120.69 to 139.89 | schematic | met |
| disable_min_pulse | Shortest high or low pulse of clk_out from the first of nine disables onward, the last pulse before each stop and the first after each wake included, as a share of the running period (transistors, extracted core) | at least 40 | 43.706 | % | slow | 43.706 to 45.15 | schematic, extracted core | met |
| disable_idle | Disables after which clk_out is not low, hold not high or run not low just before the next wake, at least 100 ns after en falls (transistors, extracted core) | at most 0 | 0 |  | tt | 0 to 0 | schematic, extracted core | met |
| disable_phase_coverage | Widest gap between the nine disable phases as a share of the running period, so the disables cover the whole clk_out period | at most 25 | 19.207 | % | slow | 15.456 to 19.207 | schematic, extracted core | met |
| ready_after_lock | ready's rise less the lock time, from enable, with the detector's synthesised netlist as logic through d_cosim (transistors, extracted core) | at least 0, at most 2 | 1.2918 | us | fast | 1.1669 to 1.2918 | schematic, extracted core | met |
| ready_ref_loss | ready's fall after the last rising reference edge with the reference stopped while locked, worst over the corners' parameters (RTL around the real-number model) | at most 300 | 143.65 | ns | tt | 143.65 to 143.65 | RTL around the model | met |
| ready_en_pulse | ready's rise less the 500 ppm re-lock after en low for 15 ns while locked, least over the corners' parameters (RTL around the real-number model) | at least 0 | 1.0629 | us | tt | 1.0629 to 1.0629 | RTL around the model | met |
| lockdet_ready_disable | ready's highest level from 1 ns after en falls until en rises, with ready high before, worst of four full disables at quarter-period phases of clk_out (transistors: lockdet_pwr and stop, the kit's sg13g2_and2_1 on the switched rail with its inputs tied to it) | at most 0.1 | 2.1365e-05 | V | slow | 1.8654e-05 to 2.1365e-05 | schematic | met |
| lockdet_ready_short_pulse | ready's highest level from 1 ns after en falls until en rises, for en low 15 ns between two falls of clk_out, with ready high before (transistors: lockdet_pwr and stop, the kit's sg13g2_and2_1 on the switched rail with its inputs tied to it) | at most 0.1 | 2.688e-05 | V | slow | 2.2415e-05 to 2.688e-05 | schematic | met |
| lockdet_rail_short_pulse | vddd_sw's lowest level as a share of vddd during and 100 ns after en low 15 ns between two falls of clk_out, with the detector's 1 pF and 23 uA on the rail (transistors: lockdet_pwr and stop) | at least 95 | 99.454 | % | slow | 99.454 to 99.768 | schematic | met |
| lockdet_hold_short_pulse | hold's highest level during and 100 ns after en low 15 ns between two falls of clk_out (transistors: stop) | at most 0.1 | 6.8232e-05 | V | fast | 3.2206e-05 to 6.8232e-05 | schematic | met |
| lockdet_ready_relock | ready low from the end of en low 15 ns between two falls of clk_out while locked until it rises again, at least K = 5 windows of W = 8 reference cycles, ideal locked clocks (detector's synthesised netlist as logic through d_cosim, lockdet_pwr and stop on transistors) | at least 1.667 | 1.9747 | us | fast | 1.9747 to 1.9751 | schematic, detector as gate netlist | met |
| lockdet_switch_drop | Drop across the lock detector's header switch, worst of four reference periods averaged, detector counting at 24 MHz on its stdcell transistors | at most 20 | 5.8927 | mV | slow | 5.8927 to 5.8927 | schematic | met |
| lockdet_rail_up | vddd_sw at 95% of vddd after en, against hold's 100 ns or more, so the detector powers up into reset (transistors) | at most 50 | 8.4913 | ns | slow | 8.4913 to 8.4913 | schematic | met |
| lockdet_ready_powerup | ready while vddd_sw rises and hold is high (transistors) | at most 0.1 | 0.00014818 | V | slow | 0.00014818 to 0.00014818 | schematic | met |
| lockdet_switch_leak | Current of the detector's switch and isolation gate from vddd and vdd with en low, detector on its stdcell transistors (transistors) | at most 100 | 7.144 | nA | fast | 7.144 to 7.144 | schematic | met |
| poly_noise_rppd | rppd output noise power over 4kTR in .noise | at least 0.9, at most 1.1 | 1 |  | tt | 1 to 1 | schematic, extracted core | met |
| poly_noise_rsil | rsil output noise power over 4kTR in .noise | at least 0.9, at most 1.1 | 1 |  | tt | 1 to 1 | schematic, extracted core | met |

<!-- end of results -->

## Jitter

The jitter figure is a model estimate from .noise, not a transient measurement. One delay cell of the schematic is held at its switching point with the lock point's control current, its output noise current is turned into the ring's frequency noise (each of the four ring nodes is charged by the control current over a quarter period), and the free ring's phase noise is shaped by 1/(1 + G) of the loop that loop_pm measures at the corner, halved at the divide-by-two and integrated from 1 kHz to 20 MHz. The reference, the pump, the filter resistor and the V-to-I are taken as noiseless. The estimate is 69.2, 146.4 and 56.5 ps at tt, slow and fast (jitter bench, CI of commit 27573e1), so the 52 ps stretch row is missed. At slow the cell's flicker noise near the loop's crossover carries most of it. doc/design_notes.md records three attempts to lower it, none adopted.

## Curves

Each plot is drawn by a committed script from a named run. They are schematic blocks with the extracted VCO core, and the detector as its gate netlist, unless a caption says otherwise.

![Lock transient at tt](lock_tt.png)

Lock from enable at tt: en and ready, vctrl, and the error of each 1 us window of clk_out against 48 MHz. From pll_lock at tt in the CI of commit 57fef3c, drawn by `tools/plot_lock.py`.

![Tuning curves](tuning.png)

vco_ck against vctrl at the three corners, the tables that pll_lock measured with vco_ctrl and the extracted core for the real-number model (model_tune and model_start in the CI of commit 57fef3c), drawn by `tools/plot_tuning.py`. clk_out is half of vco_ck.

![Loop gain and phase](loop_gain.png)

Open-loop gain and phase at the three corners, from the pump current, Kvco, loop delay and filter impedance that loop_pm measured in the CI of commit 57fef3c, drawn by `tools/plot_loop.py`.

![Start-up on a supply ramp](ramp_tt.png)

The whole macro from a 1 us supply ramp with en tied high at tt: it locks 2.67 us after vdd passes 1.08 V and ready rises 1.21 us later (pll_ramp_1us of `make ramps`, commit eb38780, doc/ramps.md).

![VCO core layout](vco_core_layout.png)

The drawn VCO core, 52.2 by 25.4 um, from `make layout`, drawn by `tools/plot_layout.py`.

## What changed from the reference design at 1.2 V

The architecture follows the USB clock-multiplier PLL thesis, chapter 4 ("VCO design" and "Low-noise frequency multiplier", section 4.5): a two-stage ring of identical delay cells with rail-to-rail outputs, and a divide-by-two outside the loop. Five things changed to make it work at 1.08 to 1.32 V on SG13G2.

**The delay cell.** In the thesis cell the PMOS control pair sits in parallel with the cross-coupled PMOS load. Our first cell did the same, and it tuned the wrong way: the frequency fell as the control current rose (2.1 GHz at 5 uA, stopped at 40 uA), because the control current only fought the NMOS pull-down. With a weaker cross-coupled pair it fell from its reset state into a common-mode stuck state once the control current reached 20 uA. The control pair now feeds the cross-coupled pair in series, the NMOS footer is only a switch, and the cell is a current-starved latch whose rising edge is set by the control current into the node capacitance. The frequency now rises monotonically with the control current up to vdd at every corner (vco_top).

**The forced-resistor V-to-I.** A source-follower V-to-I puts a threshold between vctrl and the ring current and has no headroom at 1.08 V: at slow it could not follow vctrl to 0.85 V, and the tuning curve moved by about 0.25 V over corners (88 MHz at 0.85 V at slow, 84 MHz at 0.35 V at fast). vco_ctrl instead forces vctrl across a 47 kOhm rppd with an amplifier whose mirrored outputs swing rail to rail, so the ring current is vctrl / R plus a floor, and only the resistor and the ring's own current-to-frequency gain move with the corner.

**The rescaled filter.** The forced-resistor VCO has a Kvco of 180 to 279 MHz/V at vco_ck over corners (loop_pm), about twice the thesis's 52 MHz/V at the divider output, and the pump current moves from 8.5 to 12 uA. The filter was chosen with the loop model over the three corners' measured pump current, Kvco, loop delay and vco_ctrl pole: 14 kOhm, 28 pF and 1.0 pF give 54.4, 56.1 and 51.3 degrees of phase margin (loop_pm) and a crossover near 1 MHz, so the loop locks in 2 to 4 us.

**The weak-inversion bias.** A beta multiplier in strong inversion needs more headroom than 1.08 V leaves across a cascoded core. The core runs in weak inversion on rsil with K = 8, with a triode trim for its temperature curve, which holds the pump current within 0.86 to 1.18 of typical over corners.

**The divided output.** As in the thesis (equations 4.40 to 4.42), the ring runs at twice the output frequency and a divide-by-two outside the loop gives clk_out. A divider by M lowers the phase noise by 20 log10(M), so clk_out's phase noise is 6 dB below the ring's, and its duty cycle comes from the toggle flip-flop rather than from the ring's rise and fall times.

## Using the model in a chip simulation

The model (model/pll_model.sv, one include model/pll.svh) takes the macro's ports and one parameter file per corner, written by pll_lock from that corner's block runs (model/pll_params_tt.svh, _slow and _fast). ready comes from the detector's own RTL. model/README.md gives its equations and parameters.

```systemverilog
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
```

The example is model/chip_tb.sv. `iverilog -g2012 -I model -I rtl model/chip_tb.sv && vvp a.out` in Icarus, or `verilator --binary --timing -Imodel -Irtl model/chip_tb.sv --top-module chip_tb && obj_dir/Vchip_tb` in Verilator 5, prints "ready 5.150 us after enable, vctrl 0.651 V" and then "after disable: clk_out 0, ready 0" (both simulators, in the project's tests). An 8 us run takes about 2 s in Icarus. The model has no device noise and no supply dependence. The stop block's 250 ns timeout is a fixed value, and the filter's discharge switches are modelled as 5.1 kOhm each, fitted at tt.
