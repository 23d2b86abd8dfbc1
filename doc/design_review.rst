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
     - pll_lock starts every run from hold and locks at every corner (2.77, 3.66 and 1.87 us). The runs that lock after a 1 us and a 100 us supply ramp have not been made (pending).
   * - 3
     - A TSPC stage with a stopped clock leaves one node floating. Over a long sleep it settles mid-rail and the next gate draws tens of uA against a 1 uA limit.
     - S
     - A clear on every dynamic node of div2 and div4 while hold is high.
     - ``idd_off`` (561.8 nA at fast without the lock detector) and ``floating_nodes`` (own, 0 at every corner), pll_off from an operating point with en low.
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
     - One pll_lock per corner, and faults on bias_enable and loop_pm. Run times are in the README.
   * - 8
     - The lock detector's sequences (power-up with en high, reference stopped, VCO stalled) can leave ready high.
     - S
     - Reset from hold through a synchroniser in each domain, watchdogs, saturating counters.
     - Not built yet (lock detector, pending).
   * - 9
     - A count crossing from fb_ck to ref_ck is sampled at the same offset every cycle at lock, inside setup and hold.
     - S
     - Gray-coded count captured on the falling edge of ref_ck through two flip-flops.
     - Not built yet (lock detector, pending).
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
     - ``lock_time`` at every corner (2.77, 3.66 and 1.87 us), and the tests of the lock-time measurement.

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
     - ``hold_release_slow``, ``hold_release_tt`` and ``hold_release_fast`` (own): vdd when hold falls on the 100 us ramp (bias_startup), 50 mV above a supply at which the ring was shown running at that corner (vco_tune at vctrl = 0.35 V: 0.85 V at slow and tt, 0.75 V at fast). hold falls at 0.914, 1.006 and 0.847 V.
   * - 2
     - ready has no stated window, count tolerance or number of good windows, so it can rise before the output is within 500 ppm or come hundreds of microseconds late.
     - S
     - The lock detector will state them, and its bench will fail if ready rises before the model is within 500 ppm or later than a stated time after lock.
     - Not built yet (lock detector, pending).
   * - 3
     - The bias start-up rows measure the time to 90% of the run's own final current, so a bias that never starts, or sticks at a fraction of its current, can pass on leakage.
     - S
     - The t90 measurement reports the run length unless hold has fallen by the end and the final current is within 0.85 to 1.2 of its 10 uA design value.
     - ``bias_enable``, ``bias_ramp``, ``bias_startup`` (final current 0.861 to 1.183 of 10 uA over corners), and the tests of the measurement with a bias stuck at a fifth of its current and with hold stuck high.
