# Fast-wake 48 MHz PLL on IHP SG13G2

A clock-multiplier macro for an image sensor that sleeps between frames. It takes a 24 MHz reference and an enable, and gives a 48 MHz clock with a 50% duty cycle within 6 us of enable. A two-cell differential ring runs near 96 MHz inside a divide-by-four loop, and a toggle flip-flop outside the loop makes the 48 MHz output from rising VCO edges alone. While en is low every block is off, the loop filter is discharged and every node sits at a rail.

```
 ref_in --[refbuf]--ref_ck--+
  (50 ohm)   en-gated       |
                            v
                          [pfd]--up/dn-->[cp]--vctrl--+--[vco_ctrl]--pctl--[vco_core: ring, buffers,
                            ^                    |    |                     div2, driver]--clk_out
                            |                  [lpf]  |                          | vco_ck (96 MHz)
                            +------fb_ck-------[div4]-+--------------------------+
 en --[stop]--run--[bias: beta multiplier, start-up, supply lockout]--> ib_cp, ib_vco, ib_buf, hold_raw
       hold_raw and clk_out --[stop]--> hold (rises only after clk_out falls)
```

The ready flag and the lock detector that drives it are not built yet. The VCO core is drawn (doc/vco_core_layout.png) and every bench that holds it simulates its extracted netlist.

## Ports

| Port | Dir | Description |
|---|---|---|
| ref_in | in | 24 MHz CMOS reference, 0 to vdd |
| en | in | Enable, active high, asynchronous |
| clk_out | out | 48 MHz, drives 100 fF; low while disabled |
| vdd | supply | 1.08 to 1.32 V, every analog block and divider |
| vddd | supply | Lock detector supply, tied to vdd on the chip (nothing on it yet) |
| vss | supply | Ground |

## Blocks

Each block is one hand-written SPICE file under `spice/`, and `spice/pll.spice` is the top level with estimated wire loads on the nets between blocks.

| Block | Design |
|---|---|
| bias | Weak-inversion beta multiplier with rsil, cascoded, with a start-up branch gated by a core-current sense (bias_ok) and a supply lockout that keeps hold high until vdd is above the ring's minimum supply. The lockout's trip rests on device ratios: a PMOS diode, a 1 MOhm rhigh chain and an NMOS diode carry one current, and a comparator of the same unit geometry reads a tap of the chain, so the resistor enters only through a logarithm and the core's current not at all |
| refbuf | NAND2 with en, then three inverters |
| pfd | Two static flip-flops with D tied high and an RC-delayed reset, held in reset by hold |
| cp | Current-switched pump, 10 uA each way, with a unity-gain buffer that holds the dummy node at vctrl; the buffer's mirror opens in sleep |
| lpf | 14 kOhm rppd with 28 pF cmim in series, 1.0 pF on vctrl, discharge switches while en is low |
| vco_ctrl | An amplifier forces the larger of vctrl and a ratio-set floor across a 47 kOhm rppd through a PMOS that is the mirror reference of the ring's control devices, so the ring runs on a floor current at vctrl = 0; a clamp brings pctl down at once after hold |
| vco_core | Two current-starved latch cells in a ring, reset into a state with one pending transition, 15 fF MIM on each ring node, four equal buffers, a TSPC divide-by-two with clears and a four-stage clk_out driver. Drawn by `layout/vco_core.py` |
| div4 | Two TSPC toggle stages with clears |
| stop | A flip-flop on clk_out's falling edge samples not en, so hold rises only after clk_out falls and the bias and ring keep running until then. Once the bias's own hold has been high for about 200 ns it follows not en without a clock, so a stalled ring cannot keep the macro awake |

doc/design_notes.md keeps the failures met while designing, and doc/design_review.rst the reviews of the plan and of the built design.

## VCO core layout

`layout/vco_core.py` places the kit's PCells one at a time and draws the wiring in a fixed structure (`make layout` writes build/layout/vco_core.gds). The two delay cells sit side by side with their matched pairs interdigitated and dummies at both ends, the cross-coupling is strapped inside each cell, and a ring channel carries only the four ring nets, stretched to one length. The buffers' output stages, div2 and the clk_out driver sit in a second tier under the ring, div2 next to the buffer that clocks it. signoff/vco_core.toml (kind analog) runs the kit's DRC, LVS and a capacitance-only extraction, and holds the duty cycle of the core alone.

| Figure | Value |
|---|---|
| Area | 1323.8 um2 (52.2 x 25.4 um) |
| Extracted wiring, whole cell | 135.0 fF |
| Extracted wiring on ring1p, ring1n, ring2p, ring2n | 11.3, 11.8, 12.4, 11.3 fF |
| MIM on each ring node | 15 fF (3.1 x 3.1 um), chosen with the drawn wiring |

The wiring figures are from `signoff run signoff/vco_core.toml` and its extracted netlist. The MIM was cut from 25 fF so that the extracted core keeps the schematic's tuning curve (vco_tune at tt: 46.4 and 162.1 MHz at 0.35 and 0.85 V, extracted, against 45.6 and 162.7 on the schematic with 25 fF).

## Results

The figures below come from `signoff run` inside `bash .ci/run` on a clean clone of commit 5eafb29 with an empty HOME, on this machine. Source says which netlist: "extracted" rows hold the VCO core from its drawn layout (capacitance only) and every other block from its schematic with estimated wire loads; "schematic" rows hold no VCO core or run it on the schematic blocks alone. signoff's own row lines say "on the schematic" for both. The ring_supply figure at fast is from the same bench rerun with a 1 TOhm node shunt (see below), which moved none of its figures at the other corners.

| Row | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| Lock time from enable (us) | at most 6 | 2.84 | 3.86 | 2.05 | extracted | pll_lock |
| Error over the last 1 us window (ppm) | at most 500 | 0.37 | 0.95 | 5.75 | extracted | pll_lock |
| clk_out duty cycle (%) | 48 to 52 | 49.80 | 49.74 | 49.84 | extracted | pll_lock |
| Locked supply current (uA) | at most 800 at tt | 166.4 | | | extracted | pll_lock |
| Bias at 90% after enable (ns) | at most 300 | 111.4 | 194.7 | 56.4 | schematic | bias_enable |
| Bias within 2% for good after enable (ns, own) | at most 300 | 121.8 | 209.3 | 138.5 | schematic | bias_enable |
| Bias at 90% after vdd passes 1.08 V, 1 us ramp (ns) | at most 300 | 0 | 26.9 | 0 | schematic | bias_ramp |
| Same on a 100 us ramp (ns) | at most 300 | 0 | 0 | 0 | schematic | bias_startup |
| Start-up branch residue (%, own) | at most 1 | 0.0002 | 0.0000 | 0.015 | schematic | bias_enable |
| vdd when hold falls, 100 us ramp (V, own) | at most 1.03 | 0.871 | 0.935 | 0.846 | schematic | bias_startup |
| Same, 10 mismatch samples (V, own) | 0.82 to 1.03 at slow, 0.67 to 1.03 at fast | | **8 of 10 ran**, 0.923 to 0.959 | 0.823 to 0.873 | schematic | bias_startup |
| Trip shift with the core at zero or a tenth (mV, own) | at most 10 | 0.06 | 0.18 | 0.16 | schematic | bias_startup |
| hold falls with en rising inside the hysteresis band (own) | 0 | 0 | 0 | 0 | schematic | bias_startup |
| Release less the ring's minimum supply (V, own) | at least 0.05 | 0.258 | 0.173 | 0.233 | extracted | ring_supply |
| Ring at vctrl = 0 on its floor current (MHz, own) | at least 1 | 20.7 | 16.1 | 37.5 | extracted | ring_supply |
| VCO at vctrl = 0.35 V (MHz) | at most 80 | 46.4 | 35.4 | 63.8 | extracted | vco_tune |
| VCO at vctrl = 0.85 V (MHz) | at least 115 | 162.1 | 130.9 | 192.9 | extracted | vco_tune |
| Smallest rise from 0.85 V to vdd, five points (MHz, own) | above 0 | 4.41 | 1.65 | 9.40 | extracted | vco_tune |
| VCO at 0.35 V with V-to-I mismatch, mean + 3 sigma of 30 (MHz, own) | at most 80 at fast | | | 74.7 | extracted line | vco_ctrl_offset |
| VCO at 0.85 V with V-to-I mismatch, mean - 3 sigma of 30 (MHz, own) | at least 115 at slow | | **99.8, missed** | | extracted line | vco_ctrl_offset |
| Loop phase margin (deg) | at least 45 | 54.3 | 56.0 | 51.1 | extracted | loop_pm |
| Pump up current at the lock point +/- 0.2 V, worse side (%, own) | at least 90 | 99.2 | 97.7 | 99.6 | schematic | loop_pm |
| Pump down current at the lock point +/- 0.2 V, worse side (%, own) | at least 90 | 96.2 | 99.2 | 96.0 | schematic | loop_pm |
| Pump buffer phase margin, lock points (deg) | at least 45 | 75.1 | 69.3 | 74.5 | schematic | cp_buffer |
| Same, worst over vctrl 0.25 to 0.85 V (deg, own) | at least 45 | 75.0 | 69.3 | 74.5 | schematic | cp_buffer |
| Dummy node against vctrl, 0.45 to 0.65 V (mV, own) | at most 25 | 11.6 | 4.4 | 19.7 | schematic | cp_buffer |
| V-to-I amplifier phase margin, vctrl 0.45 to 0.75 V (deg, own) | at least 45 | 60.3 | 61.4 | 59.4 | schematic | vco_ctrl_loop |
| Pump up/down mismatch, 3 sigma about the mean of 30 (%, stretch) | reported | -4.44 to +2.53 | | | schematic | cp_match |
| Disabled supply current (nA) | at most 1000 at fast | | | 353.3 | extracted | pll_off |
| Same, analog blocks alone (nA, own) | at most 400 at fast | | | 353.3 | extracted | pll_off |
| Nodes more than 0.1 V from a rail, disabled (own) | 0 | 0 | 0 | 0 | extracted | pll_off |
| Core duty cycle alone, 6.4 uA control (%, own) | 48 to 52 | 49.79 | 49.77 | 49.82 | extracted | vco_core_duty (signoff/vco_core.toml) |

### Changes after commit 5eafb29

Commit 59c65f7 adds the stop block, widens vco_ctrl's loads for input headroom, moves the lockout's mismatch rows to a ramp-only bench (bias_trip) and shortens ring_supply, vco_tune and pll_off. The rows it moves are below, from `signoff sim` runs of one bench at one corner made on that design before the commit (schematic blocks, extracted core). The table above keeps the older figures for every other row.

| Row | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| Shortest clk_out pulse over nine disable phases (% of period, own) | at least 40 | 43.71 | 43.71 | 45.15 | extracted | disable_pulse |
| Disables after which clk_out, hold or run is not asleep (own) | 0 | 0 | 0 | 0 | extracted | disable_pulse |
| vdd when hold falls, 10 mismatch samples (V, own) | 0.82 to 1.03 at slow, 0.67 to 1.03 at fast | | 0.912 to 0.959, 10 of 10 | 0.823 to 0.873, 10 of 10 | schematic | bias_trip |
| VCO at 0.35 V with V-to-I mismatch, mean + 3 sigma of 30 (MHz, own) | at most 80 at fast | | | 74.60 | extracted line | vco_ctrl_offset |
| VCO at 0.85 V with V-to-I mismatch, mean - 3 sigma of 30 (MHz, own) | at least 115 at slow | | 120.69 | | extracted line | vco_ctrl_offset |
| V-to-I amplifier phase margin (deg, own) | at least 45 | 58.5 | 60.4 | 57.0 | schematic | vco_ctrl_loop |
| Loop phase margin (deg) | at least 45 | 54.4 | 56.1 | 51.3 | extracted | loop_pm |
| Lock time from enable (us) | at most 6 | 2.84 | | | extracted | pll_lock |
| Disabled current, analog blocks and stop (nA) | at most 400 at fast | | | 369.9 | extracted | pll_off |

In the pll_off run at fast the stop block takes 13.5 nA and vco_ctrl 60.9 nA, the other blocks as in the share table below.

The V-to-I mismatch rows turn each sample's DC control current into a frequency through a straight line fitted to vco_tune (extracted core) and vco_ctrl_offset's nominal current at vctrl = 0.30, 0.35 and 0.40 V at fast and 0.80, 0.85 and 0.90 V at slow. The line's constants sit in the rows' `at` keys and must be fitted again whenever vco_ctrl or the core changes. The slow row missed (99.8 MHz) until vco_ctrl's loads were widened, because its input pair had almost no headroom at vctrl = 0.85 V at slow.

The disabled current has no lock detector in it yet. Its share by block, from the same pll_off run at fast (ff, 1.32 V, 85 C), which runs a second copy of the top level with one ammeter a block:

| Block | nA |
|---|---|
| bias | 38.3 |
| refbuf | 43.5 |
| pfd | 58.7 |
| cp | 39.6 |
| lpf | 3.2 |
| vco_ctrl | 57.2 |
| vco_core | 91.6 |
| div4 | 21.2 |
| Sum | 353.3 |

loop_pm also gives the loop parameters it uses (extracted core):

| Loop figure | tt | slow | fast |
|---|---|---|---|
| Lock point vctrl (V) | 0.548 | 0.646 | 0.463 |
| Kvco at vco_ck (MHz/V) | 231 | 184 | 277 |
| Pump up / down (uA) | 10.12 / 10.21 | 8.51 / 8.50 | 11.99 / 11.89 |
| Crossover (MHz) | 1.30 | 0.95 | 1.65 |
| vco_ctrl pole (MHz) | 66 | 79 | 58 |

doc/lock_tt.png shows vctrl and the 1 us windowed output frequency of that CI run's pll_lock at tt (extracted core), drawn by `tools/plot_lock.py`.

The crossings of the ranges (slow_bcs: ss, -40 C, 1.08 V, bcs passives; fast_wcs: ff, 85 C, 1.08 V, wcs passives) are recorded in doc/crossings.md by `make crossings`, failures included. The whole loop locks there in 2.59 and 3.61 us. Every row was met but two: the lockout's mismatch rows, run there with ten samples at each crossing, lost three of their twenty samples to "timestep too small" (the same fault as the slow mismatch row in CI), and the model agreement row has no model yet. That run used commit c3ec346, whose vco_ctrl parked its pull-down foot at vdd in sleep; its ring_supply stopped on "timestep too small" at slow_bcs and was rerun on commit 5eafb29, which is the run recorded. signoff/crossings.toml keeps the lockout and ring-supply cases, which failed there before the lockout was redesigned.

The supply-ramp runs (`make ramps`, doc/ramps.md) start the whole macro from 0 V with en tied high. After a 1 us ramp (commit c3ec346) it locks 2.67 us (tt) and 3.80 us (slow) after vdd passes 1.08 V. On a 100 us ramp (commit 1a0255e, before the stop block) the loop has locked by the time vdd passes 1.08 V at both corners (figures of 3.2 and 3.3 ns), at a cost of about three hours of one core a corner.

Not built yet, and listed in `signoff/pending`: the lock detector and ready, the real-number model (and with it the model agreement and static phase offset rows), the jitter estimate, the datasheet, the logic fault, the stop that waits for clk_out's next fall after a disable, and the 100 us supply-ramp runs.

## Building and testing

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`), Magic and Netgen (run by signoff for LVS and extraction), Python 3 with numpy, pytest and matplotlib, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make` | Checks that the tools and the kit are there and draws the VCO core (`make layout`) |
| `make test` | The pytest tests of the measurement code, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`; fails if any run fails |
| `make lock` | Runs pll_lock at typical and plots vctrl and the windowed output frequency to doc/lock_tt.png |
| `make crossings` | Every block's shortest bench and pll_lock at the two crossings of the ranges, recorded in doc/crossings.md (outside CI) |
| `make ramps` | The whole macro from a 1 us and a 100 us supply ramp with en high, at tt and slow, recorded in doc/ramps.md (outside CI) |
| `bash .ci/run` | Installs what the checks use and runs `make test` |

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/pll.toml | models | Every locked row of `signoff/pll.limits.toml` (an unchanged copy of the locked limits) and the project's own rows at tt, slow and fast, with the planted faults as patches under `tests/faults/` |
| signoff/crossings.toml | models | The crossing cases that failed before their fix (the supply lockout and the ring's supply) at slow_bcs and fast_wcs, corners in signoff/corners/crossings.toml |
| signoff/vco_core.toml | analog | The drawn core: DRC, LVS, extraction, its duty cycle alone, and the planted missing contact |

## Run times

The last whole CI (`bash .ci/run` on a clean clone of commit 59c65f7 with an empty HOME, 8 cores) exited 0 in 33.7 minutes of wall time and 124.2 minutes of user time, under the 180 minutes that a 2-core machine allows within its 120-minute limit: 96 unit tests passed, crossings SIGNOFF PASS, pll SIGNOFF OPEN (35 of 43 rows met, the eight open ones being the model row and the seven lock-detector rows, all in `signoff/pending`; three of three faults caught), vco_core SIGNOFF PASS. Its figures agree with the table of changes above (for example lock time 2.84, 3.82 and 2.05 us, idd_off 369.9 nA at fast, vco_high_offset 120.7 MHz). The previous CI (commit 5374ffe) took 226 minutes of user time. The saving is from bias_trip (one ramp for each mismatch sample instead of five runs), ring_supply and vco_tune runs that stop once they have their edges, and pll_off at a coarser step. A pll_lock run takes 25 to 28 minutes of one core.
