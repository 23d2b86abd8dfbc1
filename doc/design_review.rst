Design review
=============

The architecture was reviewed before any circuit existed, by reading and hand calculation only. A second pass over the plan and the specification followed, also without simulation. Each finding below gives the failing case, its severity (S serious, M minor), the fix that the design carries and the check that now covers it, with the figure that check gave on the schematic (``signoff sim``, transistors with estimated wire loads). Rows marked *own* are the project's rows in ``signoff/pll.toml``, not locked limits.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 30 28

   * - #
     - Failing case
     - Sev
     - Fix
     - Covered by
   * - 1
     - A plain NMOS V-to-I conducts only above about 0.4 V, so a large floor current must carry the ring. The floor then puts f(0.35 V) at 80 to 86 MHz at fast and f(0.85 V) at 99 to 111 MHz at slow.
     - S
     - PMOS source follower ahead of a degenerated NMOS V-to-I, so the threshold cancels. Small floor.
     - ``vco_low`` and ``vco_high`` at every corner (vco_tune): 45.6, 36.1 and 60.4 MHz at 0.35 V, 162.7, 133.2 and 193.7 MHz at 0.85 V (tt, slow, fast). The follower design itself failed at slow and was replaced by a forced-resistor V-to-I (design notes).
   * - 2
     - With en already high, a supply ramp starts both sides of each ring cell together. The symmetric state is stable, no feedback edges arrive and vctrl runs to the rail.
     - S
     - hold = not (en and bias_ok) holds one output of each cell low until the bias is up.
     - pll_lock starts every run from hold and locks at every corner (2.84, 3.82 and 2.05 us in the CI of commit 57fef3c). After a 1 us supply ramp with en high the macro locks 2.67 us (tt) and 3.84 us (slow) after vdd passes 1.08 V (``make ramps``, commit eb38780). The 100 us ramps locked before vdd reached 1.08 V on commit 1a0255e, before the stop block and the detector, and have not been run again (doc/ramps.md).
   * - 3
     - A TSPC stage with a stopped clock leaves one node floating. Over a long sleep it settles mid-rail and the next gate draws tens of uA against a 1 uA limit.
     - S
     - A clear on every dynamic node of div2 and div4 while hold is high.
     - ``idd_off`` (376.2 nA at fast with the lock detector behind its switch, CI of commit 57fef3c) and ``floating_nodes`` (own, 0 at every corner), pll_off from an operating point with en low.
   * - 4
     - The phase margin left out a 15 MHz vco_ctrl pole and the vctrl parasitics, and fell under 45 degrees at 1.35 times the loop gain.
     - S
     - vco_ctrl pole above 60 MHz at slow. loop_pm uses the measured follower transfer, the measured feedback delay and the filter impedance with its loads.
     - ``phase_margin`` at every corner (loop_pm): 54.3, 56.1 and 50.9 degrees, with follower poles of 69, 79 and 58 MHz.
   * - 5
     - At slow the pump's compliance ended at 0.78 V, below the lock point plus the late-acquisition ripple, so up fell below down at lock.
     - S
     - Lower lock point, and pump current within 10% from 0.2 V to vdd - 0.2 V.
     - ``pump_headroom`` (own): up current at the lock point plus 0.2 V is 99.2, 97.8 and 99.6% of that at the lock point.
   * - 6
     - vctrl parked at the rail. Extra control current that stops the ring or bends the tuning curve down leaves up high until en toggles.
     - S
     - vco_ctrl caps its current where the ring still switches.
     - ``vco_top`` (own): f at vctrl = vdd is 105.5, 26.4 and 219.5 MHz above f at 0.85 V.
   * - 7
     - CI time. Separate loop runs for the model and for faults would need about 108 minutes on two cores.
     - S
     - One 8 us loop run per corner. Faults aim at short benches (bias_enable, loop_pm).
     - One pll_lock per corner, which also runs the real-number model, and faults on short benches (bias_enable, loop_pm, disable_pulse, lockdet_bench). Run times are in the README.
   * - 8
     - The lock detector's sequences (power-up with en high, reference stopped, VCO stalled) can leave ready high.
     - S
     - Reset from hold through a synchroniser in each domain, watchdogs, saturating counters.
     - ``lockdet_bench`` (36 cases around the real-number model, failures 0): ready stays low from power-up with en high until lock, falls 9.5 fb_ck cycles after the reference stops and 3 reference cycles after the ring stalls. ``lockdet_reset``: no unknown output after reset, RTL and gate netlist. Both in the CI of commit 57fef3c.
   * - 9
     - A count crossing from fb_ck to ref_ck is sampled at the same offset every cycle at lock, inside setup and hold.
     - S
     - Gray-coded count captured on the falling edge of ref_ck through two flip-flops.
     - ``lockdet_bench`` sweeps the reference-to-feedback offset through zero with no failure, and ``lockdet_flow`` routes the detector with 0 violations and setup and hold slacks of 19.34 and 0.552 ns (slow) and 20.10 and 0.092 ns (fast), stock OpenROAD flow with a 5% derate, CI of commit 57fef3c.
   * - 10
     - A start-up branch switched off by sensing the weak-inversion gate line never turns off.
     - M
     - Switch it off by sensing the core current.
     - ``startup_residue`` (own, at most 1%): 0.015% at fast. ``bias_startup``: 0 ns at every corner.
   * - 11
     - Without an amplifier the pump's dummy node shares about 3 fC with vctrl at each switch event.
     - M
     - Unity-gain buffer on the dummy node, off in sleep.
     - ``pump_buffer_stability`` (cp_buffer): 76.0, 75.8 and 75.4 degrees.
   * - 12
     - The slow-corner lock budget assumed nominal MIM and Icp 0.88, and the lock-time window edge was not stated.
     - M
     - Budget restated. Lock time is the start of the first 1 us window after which every later window is within 500 ppm.
     - ``lock_time`` at every corner (2.84, 3.82 and 2.05 us, CI of commit 57fef3c), and the tests of the lock-time measurement.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 30 28

   * - #
     - Failing case
     - Sev
     - Fix
     - Covered by
   * - 1
     - On a 100 us supply ramp with en high, bias_ok alone releases hold near 0.6 V, long before the ring can oscillate, and the ring drifts into its stuck symmetric state.
     - S
     - A threshold-stack supply sense with hysteresis in the bias block keeps hold high until vdd is above the ring's minimum working supply.
     - First fixed by an rhigh-fed lockout, whose trip then failed at the crossings (review of the built design, row 1). The lockout now trips on device ratios, and ``hold_release`` and ``release_margin`` (own) hold it at every corner and crossing.
   * - 2
     - ready has no stated window, count tolerance or number of good windows, so it can rise before the output is within 500 ppm or come hundreds of microseconds late.
     - S
     - W = 8 reference cycles, a good window has exactly one fb_ck advance in each cycle, and ready rises after K = 5 good windows in a row, chosen on the model. The promise (never before the 500 ppm lock, within 2 us after it) is in the datasheet.
     - ``lockdet_bench`` fails on either side of the promise: ready rose 1.02 to 1.33 us after the model's lock in every case. ``ready_after_lock`` (own, 0 to 2 us) on the transistor loop with the detector's gate netlist: 1.17, 1.27 and 1.17 us (pll_lock, CI of commit 57fef3c).
   * - 3
     - The bias start-up rows measure the time to 90% of the run's own final current, so a bias that never starts, or sticks at a fraction of its current, can pass on leakage.
     - S
     - The t90 measurement reports the run length unless hold has fallen by the end and the final current is within 0.85 to 1.2 of its 10 uA design value.
     - ``bias_enable``, ``bias_ramp``, ``bias_startup`` (final current 0.861 to 1.183 of 10 uA over corners), and the tests of the measurement with a bias stuck at a fifth of its current and with hold stuck high.

Review of the built design
--------------------------

Held after the loop first locked on the schematic. The landed circuit was read against the specification and run at the crossings of the ranges (ss at -40 C and 1.08 V with bcs passives, ff at 85 C and 1.08 V with wcs passives). Figures are from the runs of the benches named in CI (commit 5eafb29) and in ``make crossings``, on the schematic with the extracted VCO core where the bench holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 30 28

   * - #
     - Failing case
     - Sev
     - Fix
     - Covered by
   * - 1
     - Supply lockout at the crossings. Its trip rode on the rhigh current: with ss at -40 C, 1.08 V and bcs passives hold never fell on the 100 us ramp, and with ff at 85 C and wcs passives it fell at 0.699 V, below the ring's working supply.
     - S
     - A lockout whose trip rests on device ratios: a PMOS diode, a 1 MOhm rhigh chain and an NMOS diode carry one current, and a comparator of the same unit geometry at 20 times the current density reads a tap of the chain, so the resistor enters only through a logarithm. Hysteresis shorts a chain segment.
     - ``hold_release`` (at most 1.03 V) and ``release_margin`` (at least 50 mV above ``ring_min_v``), own, in signoff/pll.toml and signoff/crossings.toml. hold falls at 0.871, 0.935, 0.846, 0.991 and 0.740 V (tt, slow, fast, slow_bcs, fast_wcs), margins 0.258, 0.173, 0.233, 0.266 and 0.128 V (bias_startup and ring_supply, extracted core).
   * - 2
     - Disabled current with the lock detector: about 1.3 uA of standard-cell leakage at fast would exceed the whole limit beside 562 nA of analog leakage.
     - S
     - The detector runs on a rail switched by a thick-oxide header (lockdet_pwr). The analog blocks were cut to 353 nA: pump buffer mirror opened in sleep (183 to 40 nA), vco_ctrl's wide pair parked with nothing across it (146 to 57 nA).
     - ``idd_off`` with the detector's stdcell netlist behind its switch: 376.2 nA at fast, of which the analog blocks and the stop take 369.9 nA (``idd_off_analog``, own, at most 400) and the detector with its switch 6.1 nA (pll_off, CI of commit 57fef3c). ``lockdet_switch_leak`` (own): 6.12 nA at fast (lockdet_pwr_leak).
   * - 3
     - The hold-release rows had lower bounds only, from ring supplies that no bench measured.
     - M
     - ``ring_supply`` finds the lowest supply at which the ring on its floor current runs and both dividers toggle, and the upper bound is a row.
     - ``release_margin`` and ``hold_release`` (own). ring_min_v is at most 0.6125, 0.7625 and at most 0.6125 V at tt, slow and fast, 0.725 V at slow_bcs and at most 0.6125 V at fast_wcs (ring_supply, extracted core).
   * - 4
     - pump_headroom checked only the up current at the lock point plus 0.2 V.
     - M
     - loop_pm measures up and down at the lock point plus and minus 0.2 V.
     - ``pump_headroom`` and ``pump_headroom_down`` (own): 99.2, 97.8, 99.6% and 96.2, 99.1, 96.0% (loop_pm, tt, slow, fast).
   * - 5
     - cp_buffer was measured at vctrl = 0.6 V only.
     - M
     - The loop gain is stepped over 13 levels from 0.25 to 0.85 V, and the dummy node's tracking is swept.
     - ``pump_buffer_span`` (own, worst over 0.25 to 0.85 V) and ``pump_dummy_tracking`` (own, at most 25 mV over the lock points). The 10 mV span is 0.49 to 0.88, 0.33 to 0.77 and 0.67 to 1.00 V, so the fast lock point sees 19.7 mV.
   * - 6
     - vco_top compared f at vdd with f at 0.85 V only, so a dip between them passed.
     - M
     - The 0.85 V run of vco_tune steps vctrl to vdd in four steps, and the figure is the smallest rise.
     - ``vco_top`` (own, smallest step above 0): 4.41, 1.65 and 9.40 MHz at tt, slow and fast with the extracted core.
   * - 7
     - V-to-I offset takes much of vco_low's margin at fast.
     - M
     - A 30-sample DC run of the ring's control current, turned into frequency through the nominal tuning line of the extracted core.
     - ``vco_low_offset`` (own): mean plus 3 sigma 74.7 MHz at fast (at most 80). ``vco_high_offset`` (own): mean less 3 sigma 120.7 MHz at slow (at least 115), after vco_ctrl's loads were widened for input headroom (99.8 MHz before). Both from the CI of commit 59c65f7 (vco_ctrl_offset, 30 samples, vco_ctrl on its schematic, tuning line refitted to the extracted core's vco_tune).
   * - 8
     - Pump mismatch was not reported.
     - M
     - ``cp_match``, 30 fixed-seed DC samples at vctrl = 0.55 V.
     - ``pump_mismatch`` (stretch): 3 sigma about the mean -4.44 to +2.53% at tt. ``static_phase_offset`` (stretch): each sample's currents through the real-number model give 97.0 to 122.2 ps at 3 sigma (cp_match, CI of commit 57fef3c).
   * - 9
     - The bias benches loaded ib_cp and ib_buf with small diodes.
     - M
     - The bias benches load the outputs with the real cp, lpf, vco_ctrl and the ring's control gates.
     - bias_enable, bias_ramp, bias_startup.
   * - 10
     - The t90 band of valid final currents (0.85 to 1.2) came from the corners' spread, not from the loop.
     - M
     - The band is an option of the measurement. loop_pm at the crossings gives 52.0 and 55.6 degrees with Icp of 11.2 and 8.9 uA, inside the loop's tolerance, so the band stays.
     - bias benches at the crossings (doc/crossings.md).
   * - 11
     - clk_out idled high while disabled.
     - M
     - A four-stage driver, so clk_out follows div2 and idles low.
     - pll_off levels (floating_nodes = 0).
   * - 12
     - With the reference stopped vctrl falls to 0, where the ring got no current, so both clocks stopped.
     - S
     - A floor in vco_ctrl: a second input device makes the amplifier force the larger of vctrl and a ratio-set floor, and a clamp pulls pctl down at once after hold.
     - ``ring_floor`` (own, at least 1 MHz): 20.7, 16.1, 37.5, 19.5 and 26.4 MHz at vctrl = 0 (ring_supply, tt, slow, fast, slow_bcs, fast_wcs, extracted core). f(0.35 V) at fast stays 63.8 MHz (vco_tune, extracted core).
   * - 13
     - A lockout biased from the core is zero until start fires.
     - S
     - The lockout's chain is its own bias and takes nothing from the core.
     - ``lockout_core_free`` (own, at most 10 mV): the trip moves 0.16 mV at most with the core held at zero or at a tenth (bias_startup).
   * - 14
     - en rising while vdd is inside the hysteresis band released hold before the lockout settled.
     - S
     - In sleep the lockout rests on not-ok, and a blanking node holds it there for about 50 ns after en rises.
     - ``lockout_in_band`` (own, 0): hold never fell with en rising inside the band at any corner or crossing.
   * - 15
     - The lock detector as transistors would make pll_lock 70 to 120 minutes.
     - S
     - pll_lock runs the detector's synthesised netlist in Icarus through d_cosim, with 150 ps bridges and the Liberty's pin loads.
     - pll_lock takes about 35 minutes of one core a corner with the detector and the model (CI of commit 57fef3c).
   * - 16
     - Window rule W = 16, K = 3 gave ready up to 2.13 us after lock.
     - M
     - W = 8, K = 5, chosen on the model.
     - ``ready_after_lock`` (own): 1.17, 1.27 and 1.17 us on the transistor loop, and 1.02 to 1.33 us over lockdet_bench's cases on the model.
   * - 17
     - A disable while clk_out is low gave an extra rising edge.
     - M
     - clk_out idles low, and a new stop block (a flip-flop on clk_out's falling edge) raises hold only after clk_out falls, keeping the bias and ring running until then.
     - ``disable_min_pulse`` (own, at least 40% of a period over nine disable phases): 43.7, 43.7 and 45.2% (disable_pulse at tt, slow and fast in the CI of commit 59c65f7, schematic blocks with the extracted core), the shortest pulse being the first after a wake. ``disable_idle`` = 0. The planted fault stop_bypassed gives 8.8%. A supply dip through the lockout's trip still cuts a pulse, to 16 to 22% of a period at tt and fast, because hold_raw reaches hold at once (``make stop-cases``, doc/stop_cases.md); the case is pending with a proposed fix.
   * - 18
     - Only the pump buffer's stability was a row.
     - M
     - A loop-gain bench for vco_ctrl's amplifier with the ring's gates as load, and a settling figure for the bias after enable.
     - ``vco_ctrl_stability`` (own): 58.5, 60.4 and 57.0 degrees in the CI of commit 59c65f7, after the load change for input headroom (60.3, 61.5 and 59.5 before; schematic) over vctrl 0.45 to 0.75 V (vco_ctrl_loop). ``bias_settle`` (own, at most 300 ns into a 2% band): 121.8, 209.3 and 138.5 ns (bias_enable).

Review of the retention-sleep plan
----------------------------------

Held before the retention sleep was built, on the plan's sleep section against the built netlists, the model's loop parameters and the last CI's run times, by reading and hand calculation (rows 1 to 5). Rows 6 and 7 came from whole-loop runs of the built macro (the reference stopped while locked, and en dropped for 30 ns after ready rose), and rows 8 to 10 from a reading of the detector, the stop block and the model, with the rail's fall in row 8 checked on transistors. Rows 1, 2, 4 and 5 belong to the retention sleep, which is not built yet, so their checks do not exist yet (``retention_sleep`` in signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 30 28

   * - #
     - Failing case
     - Sev
     - Fix
     - Covered by
   * - 1
     - Re-lock with a random wake phase. The PFD and dividers leave reset with the ring, so the first phase error is up to a reference period, and at slow it takes about 1.5 us to fall under the 0.5 ns that a 500 ppm window allows.
     - S
     - Phase-aligned wake: the ring leaves reset first, div4 and the PFD leave reset together on a ref_ck edge.
     - Not built. ``sleep_relock`` (own) at every corner at the worst wake phase found on the model.
   * - 2
     - Gate tunnelling at typical. An inverted thin-oxide gate on a retained node (the pump buffer's 16 um2 input pair) draws tens of pA, which alone breaks a 30 ms retention at tt.
     - S
     - Thin-oxide gates in inversion come off the retained nodes in sleep; each device that reconnects at wake is budgeted for its charge.
     - Not built. ``sleep_droop_long`` at tt and ``sleep_droop`` at fast (own).
   * - 3
     - CI budget. 202 user-minutes at the last landing, plus about 60 for the sleep benches, against 180.
     - S
     - pll_lock at reltol = 1e-3, cheaper block runs, pll_off and vco_tune at a coarser step, lockdet_pwr at reltol = 3e-4 (design notes, Bench run time). idd_sleep is to join pll_off and the sleep pulses disable_pulse.
     - CI user time recorded in the README: 157.7 minutes of user time and 34.1 of wall time on 8 cores in the CI of commit 27573e1, against 202.2 at the landing before (183.7 on a clean clone of 650d887). That meets 180 but not the 140 that would leave room for the re-lock bench.
   * - 4
     - The model's re-lock against transistors. A 5 ns error in the first fb_ck edge moves a 0.9 us re-lock by 19%, and the model's ring start delay was measured from the floor current.
     - M
     - The re-lock bench measures the wake delays from a retained start and runs the model at the same wake phase.
     - Not built. ``sleep_model_error`` (own) at every corner.
   * - 5
     - A reference gap at sleep entry or exit sinks about 0.5 pC a missing period, the whole 1 ms droop allowance at fast.
     - M
     - A port rule: ref_in runs until sleep rises and is running again before sleep falls.
     - Not built. Datasheet port table and the model's sleep cases.
   * - 6
     - Reference lost while locked. clk_out fell from 48 to 22 MHz within 100 ns, and ready stayed high 0.87 us, because the fb-domain watchdog waited 7 stretching fb_ck cycles behind its synchroniser.
     - S
     - A half-cycle synchroniser on the reference toggle and a timeout of one fb_ck cycle, so ready falls at the first fb_ck cycle without a reference edge. The datasheet states the reference's 500 ppm tolerance.
     - ``ready_ref_loss`` (own, at most 300 ns): 143.6 ns worst, 64.7 to 143.6 ns over the three corners' parameters, against 0.87 us before, in the CI of commit 27573e1 (lockdet_bench, the reference stopped low and high while locked, RTL around the model at each corner's parameters). The transistor loop with the reference stopped was not run again.
   * - 7
     - en falls while ready is high. The isolation NAND's stack node was parked at vss by a device on enb, so with en low the gate was an inverter of ready_raw, and ready stayed low only because the ready_raw clamp beat the detector's output stage. The co-simulated detector's ideal bridge showed a full pulse.
     - M
     - en's device next to the output, ready_raw's below it, the park between them. The bridge drives ready_raw through the pull-up of the detector's last cell (sg13g2_and2_1, 2.90 kOhm at typ from its Liberty).
     - ``lockdet_ready_disable`` (own, at most 0.1 V) at every corner, with the kit's sg13g2_and2_1 on the collapsing rail holding ready_raw high: 19 to 21 uV at tt, slow and fast in the CI of commit 27573e1 (lockdet_disable, transistors). With the old stack order the same bench reads 1.20 V at tt. No other gate on the always-on supply takes an input from the switched rail.
   * - 8
     - A short en pulse cut the detector's rail but never reset it, so ready could rise while the loop re-acquired.
     - S
     - The header and the rail's pull-down follow the stop block's run, so the rail drops only once hold is high, and the detector resets on hold or not en. The model does the same.
     - ``lockdet_rail_short_pulse``, ``lockdet_hold_short_pulse`` and ``lockdet_ready_short_pulse`` (own) at every corner, en low 15 ns between two falls of clk_out: rail at least 99.45% of vddd, hold at most 68 uV and ready at most 27 uV over the three corners, against a rail of 10 mV at tt and 154 mV at slow before (lockdet_disable, transistors, CI of commit 27573e1). ``lockdet_ready_relock`` (own, at least 1.667 us): 1.975 us at every corner (lockdet_pulse, detector as gate netlist through d_cosim). ``ready_en_pulse`` (own, at least 0): 1.063 us least, 1.063 to 1.208 us over the three corners' parameters (lockdet_bench, model).
   * - 9
     - The model restarted a ring that never stopped after a short en pulse, so clk_out held its level about 100 ns.
     - M
     - The wake leaves at once when hold stayed low.
     - lockdet_bench's en_pulse_15ns cases check that the model's ring neither stops nor restarts.
   * - 10
     - The model woke only on an edge of en, so en tied high at time 0 depended on the simulator's process order.
     - M
     - The model waits on en's level in a loop.
     - The datasheet's example (model/chip_tb.sv) runs in Icarus and in Verilator 5 in the project's tests and prints the same lines.
