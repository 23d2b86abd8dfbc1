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
 vddd --[lockdet_pwr: header switch, on while en]--> vddd_sw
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
| lockdet | Lock detector, 40 flip-flops and 72 gates of sg13g2_stdcell on the switched rail vddd_sw |
| lockdet_pwr | Thick-oxide header switch, rail pull-down and the always-on isolation gate for ready |

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_in | input | 24 MHz CMOS reference, 0 to vdd, from a 50 ohm source with 1 ns edges |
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
| Reference | 24 MHz, 0 to vdd, 1 ns edges, 50 ohm source |
| clk_out and ready load | 100 fF each |
| Corners signed off | tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs passives) |
| Crossings checked | ss at -40 C and 1.08 V with bcs passives, ff at 85 C and 1.08 V with wcs passives |

## Sequence and idle states

While en is low the bias, the ring's footer, the pump and its buffer are off, refbuf blocks the reference at its first gate, both filter nodes sit at vss, vddd_sw is discharged and ready is held low by the isolation gate. hold resets the PFD, holds the ring in a known state with one pending transition, clears every divider and holds the lock detector in reset.

When en rises, the filter switches release, the header switch powers vddd_sw within a few nanoseconds, and the bias starts. hold falls once the bias core runs and the supply is above the lockout's trip, typically 110 ns after en (195 ns at slow). The ring starts at the bottom of its range on its floor current, the PFD pumps up and the loop charges the filter until fb_ck matches ref_ck. The lock detector leaves reset through its synchronisers and counts windows.

When en falls, the stop block lets the loop run on until clk_out's next falling edge and only then raises hold, so the last clk_out pulse before a stop and the first after a wake are full width (at least 43.7% of the period over nine disable phases, disable_pulse). If the ring has stalled, the stop block raises hold on its own about 200 ns after en falls.

If the supply ramps with en already high, the lockout keeps hold high until vdd passes its trip, between 0.82 and 0.96 V over corners and mismatch, so the ring never latches at a supply where it cannot oscillate.

If the reference stops with en high, the pump drives vctrl to vss and the ring drops to its floor frequency (16 MHz at slow). The lock detector's fb_ck domain sees that the reference has stopped and drops ready.

## Ready

The lock detector counts in windows of W = 8 reference cycles. fb_ck drives a 4-bit Gray counter, which the ref_ck domain samples on every falling edge of ref_ck through two flip-flops, so at lock each sample is taken half a period away from the fb_ck edges that the PFD aligns with ref_ck. A window is good when fb_ck advanced exactly once in each of its reference cycles. ready rises after K = 5 good windows in a row and falls at the first bad cycle.

| Event | ready |
|---|---|
| en low | low at once (isolation gate), and the detector's rail is off |
| en rises | low until K good windows after hold falls: at least 40 reference cycles (1.67 us) plus about 8 cycles of synchronisers |
| fb_ck stalls (ring stopped) | falls within 3 reference cycles |
| ref_in stops | falls within 9.5 fb_ck cycles (fb_ck-domain watchdog); rises again 47 to 49 cycles after the reference returns |
| fb_ck 1% off | falls within 53 reference cycles |

The promise is that ready never rises before clk_out is within 500 ppm of 48 MHz (the lock time's definition) and always rises within 2 us after it. lockdet_bench checks it on the real-number model at each corner's parameters, with hold's release swept across one window, from power-up with en high and with en toggled during acquisition: ready rose 1.02 to 1.33 us after lock in every case (RTL around the model, failures = 0). pll_lock checks it on the transistor loop with the detector's synthesised netlist as logic: READY_TRANSISTORS.

ready follows frequency, not phase. In the model's long record (doc/model_long.md) it stayed high through a quarter- and a half-period step of the reference, although clk_out left 500 ppm for 1 to 1.4 us, and it dropped on a three-quarter step only at tt and slow. With fb_ck held 1% off (a broken ring, which the loop itself cannot produce) it falls, but rises again for a while between cycle slips, because 40 cycles cannot see one slip in 100.

## Results

The table is written by `tools/datasheet.py` from the `spec/table.md` of a `signoff run signoff/pll.toml`, and its Source column says which netlist each figure comes from. "schematic, extracted core" rows hold the VCO core from its drawn layout (capacitance only) and every other block from its schematic with estimated wire loads. signoff's own status lines say "on the schematic" for both.

<!-- results: written by tools/datasheet.py, do not edit by hand -->
<!-- end of results -->

## Curves

CURVES

## What changed from the reference design at 1.2 V

The architecture follows the USB clock-multiplier PLL thesis, chapter 4 ("VCO design" and "Low-noise frequency multiplier", section 4.5): a two-stage ring of identical delay cells with rail-to-rail outputs, and a divide-by-two outside the loop. Five things changed to make it work at 1.08 to 1.32 V on SG13G2.

**The delay cell.** In the thesis cell the PMOS control pair sits in parallel with the cross-coupled PMOS load. Our first cell did the same, and it tuned the wrong way: the frequency fell as the control current rose (2.1 GHz at 5 uA, stopped at 40 uA), because the control current only fought the NMOS pull-down. With a weaker cross-coupled pair it fell from its reset state into a common-mode stuck state once the control current reached 20 uA. The control pair now feeds the cross-coupled pair in series, the NMOS footer is only a switch, and the cell is a current-starved latch whose rising edge is set by the control current into the node capacitance. The frequency now rises monotonically with the control current up to vdd at every corner (vco_top).

**The forced-resistor V-to-I.** A source-follower V-to-I puts a threshold between vctrl and the ring current and has no headroom at 1.08 V: at slow it could not follow vctrl to 0.85 V, and the tuning curve moved by about 0.25 V over corners (88 MHz at 0.85 V at slow, 84 MHz at 0.35 V at fast). vco_ctrl instead forces vctrl across a 47 kOhm rppd with an amplifier whose mirrored outputs swing rail to rail, so the ring current is vctrl / R plus a floor, and only the resistor and the ring's own current-to-frequency gain move with the corner.

**The rescaled filter.** The forced-resistor VCO has a Kvco of 183 to 286 MHz/V at vco_ck over corners, about twice the thesis's 52 MHz/V at the divider output, and the pump current moves from 8.5 to 12 uA. The filter was chosen with the loop model over the three corners' measured pump current, Kvco, loop delay and vco_ctrl pole: 14 kOhm, 28 pF and 1.0 pF give 54.4, 56.1 and 51.3 degrees of phase margin (loop_pm) and a crossover near 1 MHz, so the loop locks in 2 to 4 us.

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

`iverilog -g2012 -I model -I rtl chip_tb.sv && vvp a.out` prints "ready 5.067 us after enable, vctrl 0.651 V" and then "after disable: clk_out 0, ready 0". An 8 us run takes about 1.5 s. The model has no device noise and no supply dependence; the stop block's 250 ns timeout is a fixed value, and the filter is discharged at once when en falls.
