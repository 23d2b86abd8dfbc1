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
 en --[bias: beta multiplier, start-up, supply lockout]--> ib_cp, ib_vco, ib_buf, hold
```

The ready flag and the lock detector that drives it are not built yet.

## Ports

| Port | Dir | Description |
|---|---|---|
| ref_in | in | 24 MHz CMOS reference, 0 to vdd |
| en | in | Enable, active high, asynchronous |
| clk_out | out | 48 MHz, drives 100 fF |
| vdd | supply | 1.08 to 1.32 V, every analog block and divider |
| vddd | supply | Lock detector supply, tied to vdd on the chip (nothing on it yet) |
| vss | supply | Ground |

## Blocks

Each block is one hand-written SPICE file under `spice/`, and `spice/pll.spice` is the top level with estimated wire loads between blocks.

| Block | Design |
|---|---|
| bias | Weak-inversion beta multiplier with rsil, cascoded, with a start-up branch gated by a core-current sense (bias_ok) and a supply lockout that keeps hold high until vdd is above the ring's minimum supply |
| refbuf | NAND2 with en, then three inverters |
| pfd | Two static flip-flops with D tied high and an RC-delayed reset, held in reset by hold |
| cp | Current-switched pump, 10 uA each way, with a unity-gain buffer that holds the dummy node at vctrl |
| lpf | 14 kOhm rppd with 28 pF cmim in series, 1.0 pF on vctrl, discharge switches while en is low |
| vco_ctrl | An amplifier forces vctrl across a 47 kOhm rppd through a PMOS that is the mirror reference of the ring's control devices, plus a floor from ib_vco |
| vco_core | Two current-starved latch cells in a ring, reset into a state with one pending transition, four equal buffers, a TSPC divide-by-two with clears and the clk_out driver |
| div4 | Two TSPC toggle stages with clears |

doc/design_notes.md keeps the failures met while designing, and doc/design_review.rst the review of the plan.

## Results

Every figure below is from the schematic (transistors, with estimated wire loads). None is from an extracted layout yet. The runs are `signoff sim signoff/pll.toml BENCH --corner C` on this machine, and CI repeats them in `signoff run`.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Lock time from enable (us) | at most 6 | 2.77 | 3.66 | 1.87 | pll_lock |
| Error over the last 1 us window (ppm) | at most 500 | 0.08 | 0.72 | 0.19 | pll_lock |
| clk_out duty cycle (%) | 48 to 52 | 50.14 | 50.18 | 50.14 | pll_lock |
| Locked supply current (uA) | at most 800 at tt | 156.6 | 136.4 | 190.3 | pll_lock |
| Bias at 90% after enable (ns) | at most 300 | 29.4 | 101.9 | 23.6 | bias_enable |
| Bias at 90% after vdd passes 1.08 V, 1 us ramp (ns) | at most 300 | 0 | 79.7 | 0 | bias_ramp |
| Same on a 100 us ramp (ns) | at most 300 | 0 | 0 | 0 | bias_startup |
| Start-up branch residue (%, own) | at most 1 | 0.0002 | 0.0000 | 0.015 | bias_enable |
| vdd when hold falls, 100 us ramp (V, own) | at least 0.9 / 0.9 / 0.8 | 0.914 | 1.006 | 0.847 | bias_startup |
| VCO at vctrl = 0.35 V (MHz) | at most 80 | 45.6 | 36.1 | 60.4 | vco_tune |
| VCO at vctrl = 0.85 V (MHz) | at least 115 | 162.7 | 133.2 | 193.7 | vco_tune |
| VCO rise from 0.85 V to vdd (MHz, own) | above 0 | 105.5 | 26.4 | 219.5 | vco_tune |
| Loop phase margin (deg) | at least 45 | 54.3 | 56.1 | 50.9 | loop_pm |
| Pump up current at lock point + 0.2 V (%, own) | at least 90 | 99.2 | 97.8 | 99.6 | loop_pm |
| Pump buffer phase margin (deg) | at least 45 | 76.0 | 75.8 | 75.4 | cp_buffer |
| Disabled supply current (nA) | at most 1000 at fast | 15.5 | 0.4 | 561.8 | pll_off |
| Nodes more than 0.1 V from a rail, disabled (own) | 0 | 0 | 0 | 0 | pll_off |

Each figure was printed by `signoff sim signoff/pll.toml BENCH --corner C` on the committed design. The disabled current has no lock detector in it yet, so the 561.8 nA at fast leaves 438 nA for the lock detector's leakage, against the 400 nA planned for it. loop_pm also gives the loop parameters it uses:

| Loop figure | tt | slow | fast |
|---|---|---|---|
| Lock point vctrl (V) | 0.549 | 0.646 | 0.465 |
| Kvco at vco_ck (MHz/V) | 231 | 183 | 286 |
| Pump up / down (uA) | 10.12 / 10.21 | 8.51 / 8.50 | 11.99 / 11.89 |
| Crossover (MHz) | 1.30 | 0.95 | 1.70 |
| vco_ctrl pole (MHz) | 69 | 79 | 58 |
| Feedback edge to half the pump current (ns) | 0.60 | 0.89 | 0.46 |

Kvco is 1.2 to 1.8 times the planned 160 MHz/V, so the filter was rescaled (14 kOhm and 28 pF in place of 22 kOhm and 24 pF) to keep the margin above 45 degrees at every corner. doc/lock_tt.png shows vctrl and the 1 us windowed error of the typical run.

Not built yet, and listed in `signoff/pending`: the lock detector and ready, the real-number model (and with it the model agreement and static phase offset rows), the pump mismatch run, the jitter estimate, the drawn VCO core with its extraction (the duty and VCO range rows are held on the schematic until then), the datasheet, and the layout and logic faults. The supply-ramp lock runs and the runs at the crossings of the ranges have not been made.

## Building and testing

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest and matplotlib, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make` | Checks that the tools and the kit are there (nothing is compiled yet) |
| `make test` | The pytest tests of the measurement code, then `signoff run signoff/pll.toml`, then prints `signoff/pending` |
| `make lock` | Runs pll_lock at typical and plots vctrl and the windowed output frequency to doc/lock_tt.png |
| `bash .ci/run` | Installs what the checks use and runs `make test` |

`signoff/pll.limits.toml` is an unchanged copy of the locked limits. `signoff/pll.toml` adds the cells, benches, the project's own rows and the planted faults, which are patches under `tests/faults/`.

## Run times

On this machine (8 cores), one pll_lock run at typical takes about 20 minutes of one core when six simulations share the machine, and one loop_pm run about 7 minutes. The whole CI (`bash .ci/run` on a clean clone with an empty HOME) took 31 minutes (1847 s): 22.5 minutes for the spec check, whose three pll_lock runs dominate, and 8.2 minutes for the two planted faults. That run gave the same figures as the table above.
