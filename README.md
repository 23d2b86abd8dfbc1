# Fast-wake 48 MHz PLL on IHP SG13G2

A clock-multiplier macro for an image sensor that sleeps between frames. It takes a 24 MHz reference and an enable, gives a 48 MHz clock with a 50% duty cycle within 6 us of enable, and raises ready once its lock detector has seen the loop locked. A two-cell differential ring runs near 96 MHz inside a divide-by-four loop, and a toggle flip-flop outside the loop makes the 48 MHz output from rising VCO edges alone. While en is low every block is off, the loop filter is discharged, the detector's rail is switched off and every node sits at a rail. The real-number model runs in Icarus and in Verilator 5.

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

The datasheet, doc/datasheet.md, gives the sequence, ready's rule, every row of the sign-off with its source and the main curves. The VCO core is drawn (doc/vco_core_layout.png) and every bench that holds it simulates its extracted netlist.

## Results

These figures come from `signoff run signoff/pll.toml` inside `bash .ci/run` on a clean clone of commit 27573e1 with an empty HOME. "Extracted core" means the VCO core from its drawn layout (capacitance only) and every other block from its schematic with estimated wire loads, although signoff's own row lines say "on the schematic". The lock detector runs as its synthesised gate netlist in Icarus through d_cosim inside pll_lock, and as the kit's stdcell transistors in pll_off.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Lock time from enable (us) | at most 6 | 2.84 | 3.82 | 2.05 | extracted core |
| Error over the last 1 us window of 8 us (ppm) | at most 500 | 2.86 | 1.08 | 3.55 | extracted core |
| clk_out duty cycle (%) | 48 to 52 | 49.82 | 49.73 | 49.86 | extracted core |
| Locked supply current (uA) | at most 800 at tt | 169.3 | | | extracted core |
| ready after lock (us, own) | 0 to 2 | 1.17 | 1.19 | 1.29 | extracted core, detector as gate netlist |
| ready's fall after the reference stops (ns, own) | at most 300 | 143.6, worst of the three corners | | | real-number model with the detector's RTL |
| ready's rise after the re-lock that follows a 15 ns en pulse (us, own) | at least 0 | 1.063, least of the three corners | | | real-number model with the detector's RTL |
| ready's highest level after en falls, ready_raw held high (V, own) | at most 0.1 | 1.9e-5 | 2.1e-5 | 1.9e-5 | schematic, output cell as stdcell transistors |
| Model lock time against the transistors' (%) | at most 20 | 0.02 | 3.24 | 2.04 | real-number model |
| Disabled supply current, detector included (nA) | at most 1000 at fast | | | 378.3 | extracted core, detector as stdcell transistors |
| Bias at 90% after enable (ns) | at most 300 | 111.4 | 194.7 | 56.4 | schematic |
| VCO at vctrl = 0.35 V (MHz) | at most 80 | 46.7 | 35.5 | 63.6 | extracted core |
| VCO at vctrl = 0.85 V (MHz) | at least 115 | 161.3 | 130.8 | 192.5 | extracted core |
| Loop phase margin (deg) | at least 45 | 54.5 | 56.1 | 51.3 | loop model on transistor block runs |
| Jitter, 1 kHz to 20 MHz (ps, stretch) | at most 52 | **69.2** | **146.4** | **56.5** | model estimate from .noise, missed |
| Static phase offset, 3 sigma of 30 samples (ps, stretch) | reported | 97.0 to 122.2 | | | real-number model on cp_match's samples |

signoff's verdict on that run was SIGNOFF PASS for all three configurations, with the jitter row reported as a missed stretch row.

Every other row is in the datasheet's table. The stretch row for jitter is missed (see Open items).

## Ports

| Port | Dir | Description |
|---|---|---|
| ref_in | in | 24 MHz CMOS reference, 0 to vdd |
| en | in | Enable, active high, asynchronous |
| clk_out | out | 48 MHz, drives 100 fF; low while disabled |
| ready | out | High once the lock detector has seen five good windows of eight reference cycles; low while disabled; drives 100 fF |
| vdd | supply | 1.08 to 1.32 V, every analog block and divider |
| vddd | supply | Lock detector supply through its header switch, tied to vdd on the chip |
| vss | supply | Ground |

## Blocks

Each analog block is one hand-written SPICE file under `spice/`, and `spice/pll.spice` is the top level with estimated wire loads on the nets between blocks. The lock detector is SystemVerilog.

| Block | Design |
|---|---|
| bias | Weak-inversion beta multiplier with rsil, cascoded, with a start-up branch gated by a core-current sense (bias_ok) and a supply lockout that keeps hold high until vdd is above the ring's minimum supply. The lockout's trip rests on device ratios, so the resistor enters only through a logarithm and the core's current not at all |
| refbuf | NAND2 with en, then three inverters |
| pfd | Two static flip-flops with D tied high and an RC-delayed reset, held in reset by hold |
| cp | Current-switched pump, 10 uA each way, with a unity-gain buffer that holds the dummy node at vctrl; the buffer's mirror opens in sleep |
| lpf | 14 kOhm rppd with 28 pF cmim in series, 1.0 pF on vctrl, discharge switches while en is low |
| vco_ctrl | An amplifier forces the larger of vctrl and a ratio-set floor across a 47 kOhm rppd through a PMOS that is the mirror reference of the ring's control devices, so the ring runs on a floor current at vctrl = 0 |
| vco_core | Two current-starved latch cells in a ring, reset into a state with one pending transition, 15 fF MIM on each ring node, four equal buffers, a TSPC divide-by-two with clears and a four-stage clk_out driver. Drawn by `layout/vco_core.py` |
| div4 | Two TSPC toggle stages with clears |
| stop | A flip-flop on clk_out's falling edge samples not en, so hold rises only after clk_out falls. Once the bias's own hold has been high for about 200 ns it follows not en without a clock, so a stalled ring cannot keep the macro awake |
| lockdet | `rtl/lockdet.sv` on sg13g2_stdcell, on the switched rail vddd_sw: windows of W = 8 reference cycles, the fb_ck count crossing as a 4-bit Gray code sampled on ref_ck's falling edge through two flip-flops, ready after K = 5 good windows and dropped on the first bad cycle, reset from hold or en low through a synchroniser in each domain, a watchdog in the ref_ck domain for a stalled fb_ck, and in the fb_ck domain a check for a reference edge in every fb_ck cycle through a half-cycle synchroniser. Yosys maps it to 36 flip-flops and 59 other cells (`make lockdet`) |
| lockdet_pwr | A thick-oxide PMOS header (100 um, L = 0.45 um) from vddd to vddd_sw while the stop block's run is high, 2 pF of MIM on the rail, a pull-down while run is low, and an isolation NAND on the always-on supply, with en's device next to its output, that holds ready low while en is low whatever ready_raw does |

doc/design_notes.md keeps the failures met while designing, and doc/design_review.rst the reviews of the plan and of the built design.

## Lock detector

The detector's checks run in Icarus and in the kit's stock OpenROAD flow, all in CI.

| Check | Figure | Bench |
|---|---|---|
| Self-checking bench around the model: 45 cases (normal lock at the three corners' parameters with hold's release swept across a window, power-up with en high, reference stopped, the reference stopped low and high while locked at each corner, VCO stalled, fb_ck 1% off, en toggled during acquisition, en low for 15 ns while locked at each corner, the reference-to-feedback offset swept through zero) | 0 failures; ready 1.125 to 1.292 us after lock; ready falls 64.7 to 143.6 ns after the reference stops; ready rises 1.063 to 1.208 us after the re-lock that follows a 15 ns en pulse | lockdet_bench (Icarus, RTL) |
| Unknown outputs after reset, RTL and gate netlist | 0 | lockdet_reset (Icarus) |
| Routing violations, stock flow, slow and fast with a 5% derate | 0 | lockdet_flow |
| Setup and hold slack, slow | 1.376 and 0.569 ns | lockdet_flow |
| Setup and hold slack, fast | 2.210 and 0.110 ns | lockdet_flow |
| Header drop at the detector's peak current, slow | 5.89 mV | lockdet_pwr (stdcell transistors) |
| vddd_sw up after en, slow | 8.5 ns | lockdet_pwr |
| Switch and isolation leakage with en low, fast | 7.14 nA | lockdet_pwr_leak |
| ready's highest level from 1 ns after en falls, four disables with ready_raw held high by a sg13g2_and2_1 on the collapsing rail, worst corner | 21 uV | lockdet_disable (transistors) |
| en low 15 ns between two falls of clk_out: vddd_sw's lowest level, hold's highest, ready's highest, worst corner | 99.45%, 68 uV, 27 uV | lockdet_disable (transistors) |
| ready low after that pulse, with ideal locked clocks | 1.975 us (at least 1.667) | lockdet_pulse (gate netlist through d_cosim) |

The setup slack is set by the 3 ns that the flow allows the reference watchdog's first stage, so that it keeps at least 17 ns of the half period to resolve. The figures are from the CI of commit 27573e1. The planted fault lockdet_window_not_cleared (a patch that keeps the good-window counter from clearing on a bad window) fails lockdet_bench.

## Real-number model

`model/pll_model.sv` models the whole macro for chip simulation, with ready from the detector's own RTL. model/README.md gives its equations, and model/pll_params_tt.svh, _slow and _fast hold each corner's parameters. pll_lock measures every parameter from block runs at its corner inside the same command bench, writes the parameter file into its run folder, runs the model and compares the model's lock time with the transistors' (model_error_pct). The committed parameter files are copies from the pll_lock runs named on their first lines. `make model-long` runs the model for 200 us at every corner with the reference's phase stepped and en toggled (doc/model_long.md). The datasheet's chip-simulation example, model/chip_tb.sv, runs in Icarus and in Verilator 5 (`--binary --timing`) in the unit tests, and both print the same lines.

## VCO core layout

`layout/vco_core.py` places the kit's PCells one at a time and draws the wiring in a fixed structure (`make layout` writes build/layout/vco_core.gds). The two delay cells sit side by side with their matched pairs interdigitated and dummies at both ends, the cross-coupling is strapped inside each cell, and a ring channel carries only the four ring nets, stretched to one length. The buffers' output stages, div2 and the clk_out driver sit in a second tier under the ring, div2 next to the buffer that clocks it. signoff/vco_core.toml (kind analog) runs the kit's DRC, LVS and a capacitance-only extraction, and holds the duty cycle of the core alone.

| Figure | Value |
|---|---|
| Area | 1323.8 um2 (52.2 x 25.4 um) |
| Extracted wiring, whole cell | 135.0 fF |
| Extracted wiring on ring1p, ring1n, ring2p, ring2n | 11.3, 11.8, 12.4, 11.3 fF |
| MIM on each ring node | 15 fF (3.1 x 3.1 um), chosen with the drawn wiring |

The wiring figures are from `signoff run signoff/vco_core.toml` and its extracted netlist. The MIM was cut from 25 fF so that the extracted core keeps the schematic's tuning curve.

## Disabled current and loop figures

pll_off runs a second copy of the top level with one ammeter a block. Its share of the disabled current at fast (ff, 1.32 V, 85 C), in the CI of commit 27573e1, with the detector's stdcell transistors behind its switch:

| Block | nA |
|---|---|
| bias | 37.7 |
| stop | 13.6 |
| refbuf | 44.5 |
| pfd | 58.7 |
| cp | 39.6 |
| lpf | 3.2 |
| vco_ctrl | 60.9 |
| vco_core | 91.6 |
| div4 | 21.2 |
| lockdet_pwr (switch and isolation) | 6.2 |
| lockdet (from vddd, rail off) | 0.9 |
| Sum | 378.2 |

loop_pm gives the loop parameters that the phase margin and the loop plot use (same CI, extracted core):

| Loop figure | tt | slow | fast |
|---|---|---|---|
| Lock point vctrl (V) | 0.549 | 0.651 | 0.466 |
| Kvco at vco_ck (MHz/V) | 231 | 180 | 279 |
| Pump up / down (uA) | 10.12 / 10.21 | 8.51 / 8.50 | 11.99 / 11.89 |
| Loop delay (ns) | 0.62 | 1.02 | 0.46 |
| vco_ctrl pole (MHz) | 72 | 83 | 63 |
| Crossover (MHz) | 1.30 | 0.94 | 1.67 |
| Phase margin (deg) | 54.5 | 56.1 | 51.3 |

doc/loop_gain.png plots the open-loop gain and phase at the three corners.

## Runs outside CI

`make crossings` runs every block's shortest bench and pll_lock at the two crossings of the ranges (slow_bcs: ss, -40 C, 1.08 V, bcs passives; fast_wcs: ff, 85 C, 1.08 V, wcs passives), failures included, into doc/crossings.md. That record is from commit 5eafb29, before the stop block and the lock detector; the whole loop locked there in 2.59 and 3.61 us. signoff/crossings.toml keeps in CI the lockout and ring-supply cases, which failed there before the lockout was redesigned.

`make ramps` starts the whole macro from 0 V with en tied high, after a 1 us and a 100 us supply ramp, at tt and slow (doc/ramps.md). After a 1 us ramp (commit eb38780) it locks 2.67 us (tt) and 3.84 us (slow) after vdd passes 1.08 V, and ready rises 1.21 and 1.06 us after lock (doc/ramp_tt.png). The 100 us ramps ran on commit 1a0255e, before the stop block and the detector, and had locked by the time vdd passed 1.08 V at both corners, at a cost of about three hours of one core a corner. They have not been run again.

`make stop-cases` takes the blocks as disable_pulse does and runs the clock stop through supply dips below the lockout's trip (with en high, and with en dropped just before the lockout asserts) and with the ring on its floor current (doc/stop_cases.md, schematic blocks, extracted core). The macro ends running or asleep as it should after every dip, and on the floor current hold always rises through the flip-flop, at least 125.6 ns (tt) and 134.1 ns (slow) ahead of the stop's timeout. The lockout cuts clk_out pulses, though: hold_raw reaches hold at once, and a pulse in progress ends 2 to 4.5 ns later, down to 16.1% of the period at tt and 15.9% at fast. That case stays in `signoff/pending` with the proposed fix.

`make model-long` writes doc/model_long.md from the model alone.

## Open items

`signoff/pending` lists what is not met or not built, and CI prints it:

| Key | What is open |
|---|---|
| jitter_estimate | The stretch row for jitter (at most 52 ps) is missed: the model estimate from .noise gives 69.2, 146.4 and 56.5 ps at tt, slow and fast. Three attempts are recorded in doc/design_notes.md; the best (a wider loop and larger switching devices together) gave 40.1, 57.3 and 36.4 ps on the schematic cell, still missing at slow, and was not adopted |
| stop_cases | The supply lockout's direct path to hold cuts a clk_out pulse to 16 to 22% of a period at tt and fast when the supply dips below the trip (make stop-cases) |
| retention_sleep | The retention sleep is not built yet: its port, the filter's isolation, the phase-aligned wake, its rows and its planted fault |
| tool_row_wording | tool: signoff's row lines say "on the schematic" for rows whose figures come from the extracted core or the real-number model. The datasheet's Source column gives the netlist or model of each row |

## Building and testing

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`), Magic and Netgen (run by signoff for LVS and extraction), Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, Python 3 with numpy, pytest and matplotlib, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make` | Checks that the tools and the kit are there, draws the VCO core (`make layout`) and synthesises the lock detector with its transistor netlist (`make lockdet`) |
| `make test` | The pytest tests of the project's measurement code, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`; fails if any run fails |
| `make lock` | Runs pll_lock at typical and plots it to doc/lock_tt.png |
| `make crossings` | Shortest benches and pll_lock at the crossings of the ranges, into doc/crossings.md (outside CI) |
| `make ramps` | The whole macro from a 1 us and a 100 us supply ramp with en high, into doc/ramps.md (outside CI) |
| `make model-long` | The model's 200 us record, into doc/model_long.md (outside CI) |
| `bash .ci/run` | Installs what the checks use and runs `make test` |

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/pll.toml | models | Every locked row of `signoff/pll.limits.toml` (an unchanged copy of the locked limits) and the project's own rows at tt, slow and fast, with the planted faults as patches under `tests/faults/` |
| signoff/crossings.toml | models | The crossing cases that failed before their fix (the supply lockout and the ring's supply) at slow_bcs and fast_wcs, corners in signoff/corners/crossings.toml |
| signoff/vco_core.toml | analog | The drawn core: DRC, LVS, extraction, its duty cycle alone, and the planted missing contact |

## Run times

The whole CI of commit 27573e1 (`bash .ci/run` on a clean clone with an empty HOME and shared/ beside it, on this machine's 8 cores) exited 0 in 34.1 minutes of wall time and 157.7 minutes of user time (1.3 minutes of system time): 267 unit tests passed, crossings SIGNOFF PASS, pll SIGNOFF PASS (57 of 57 rows, jitter reported as a missed stretch row, four of four faults caught), vco_core SIGNOFF PASS (one fault caught). crossings and vco_core ran beside pll on one core each. A second clean-clone CI, of commit 3a534b4 (documents and one test helper changed since 27573e1), exited 0 in 31.0 minutes of wall time and 145.4 of user time with the same verdicts and the same table of figures. That is within the 180 user-minutes that a 2-core machine has within its 120-minute limit, but above the 140 that would leave room for the retention sleep's re-lock bench (about 40 user-minutes), so that stage needs a further cut of 5 to 18 minutes (the two runs differ by 12 user-minutes on the same machine).

The clean-clone CI of commit 04a5abb (two documents changed since 0b98269) exited 0 with the same verdicts and, through tools/datasheet.py, the same table of figures, but took 66.3 minutes of wall time and 312.8 of user time (2.3 of system time) on a machine with 8 cores of a slower kind: pll_lock took 49.3 to 52.3 minutes a corner for the same 168,264 points at tt, and lockdet_pulse at tt alone on the idle machine took 111 s against about 72. On that machine the 180 user-minutes are missed (ci_time in signoff/pending).

Most of the time is still pll_lock, whose 8.1 us transistor run (168,264 points at tt) takes about 23 minutes of one core a corner at reltol = 1e-3, against 30 at 1e-4. Its step limit of 50 ps sets the point count. A 100 ps limit would cut it to about 14 minutes but stops with timestep too small at fast. The cuts of this CI against the CI of commit 57fef3c (202.2 user-minutes) and a clean clone of 650d887 (183.7) are in doc/design_notes.md (Bench run time), each with its runs and its figures before and after at every corner: pll_lock, the model's block runs, loop_pm_tune (loop_pm and jitter), vco_tune and pll_off at a looser reltol or a coarser step, and lockdet_pwr at reltol = 3e-4. The new benches for ready cost about 5 minutes (lockdet_pulse about 1.2 minutes a corner, lockdet_disable 16 s a corner), and the model's Verilator test about 10 s.
