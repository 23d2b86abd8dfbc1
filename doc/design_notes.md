# Design notes

Failures met while designing, each with its cause and the fix. Figures are schematic unless a note says otherwise.

## Bias

**Current spread of 0.78 to 1.27 of typical.** DIBL in the wide pair device, the narrow one running out of saturation at fast and 85 C (about 40 mV across it), and PMOS mirror error. Fix: the pair is cascoded from a follower on the cascode line, the PMOS mirror has low-voltage cascodes, and a small triode NMOS in series with the rsil flattens the temperature curve. The spread is now 0.861 to 1.183 (bias_enable, schematic).

**Leakage while disabled.** Long-L lv NMOS switches leak about 10 nA/um at fast and 85 C, against about 1.9 nA/um at minimum length. Fix: minimum-length cut switches and 0.2 um logic PMOS.

**Gate leakage.** Thin-oxide NMOS gates leak about 4 nA/um2 at fast and 85 C, so gates left on while disabled drew about 40 nA. Fix: those gates are driven from en-derived nodes.

**Nodes mid-rail while disabled.** Schmitt trigger internals and series-stack midpoints sat one threshold from a rail. Fix: plain inverters and reordered stacks.

**False hold release.** A supply sense taken from a resistor drop in the core current read "good" while the core was short of headroom on a ramp, and bias_ok rose at low supply. Fix: a supply lockout that uses no core current (an rhigh-fed NMOS diode against a PMOS detector), a start-up branch that runs only when the lockout is clear, and a bias_ok sense that reads "not ok" with no core current.

**Core ringing near 10 MHz.** It appeared after the cascodes moved to minimum length. Fix: a 4u x 4u gate capacitor on the cascode line.

**Timestep too small at the lockout snap.** The rhigh model stalled ngspice where the lockout switches. Fix: a 3u x 3u capacitor on supply_ok.

**Apparent 3% ripple in the bias current.** It was an artefact of trapezoidal integration in the ammeter current and disappears with gear.

**Lockout trip rode on the rhigh current.** The first lockout compared an rhigh-fed NMOS diode with a PMOS detector, so its trip followed the resistor's corner: at ss, -40 C, 1.08 V with bcs passives hold never fell on the 100 us ramp (bias at 0.39 of nominal), and at ff, 85 C with wcs passives it fell at 0.699 V (bias_startup at slow_bcs and fast_wcs). Fix: a PMOS diode, a 1 MOhm rhigh chain and an NMOS diode carry one current, and a comparator whose gate sits 0.35 of the way down the chain runs against twice that current at 20 times the diode's current density. The trip is then Vsg + Vgs + 2.9 nUT ln 20, and the resistor moves it only through nUT ln R (+55 mV at slow_bcs, -106 mV at fast_wcs). It takes nothing from the core, and hold now falls at 0.871 to 0.991 V at every corner and crossing.

**Unlike geometries broke the ratio.** A 1u/2u comparator against a 20u/1u diode had another threshold from its narrow width and length, and the chain term came out 2.8 times larger at fast than at slow instead of about 1.5. Fix: every unit of the diode and the comparator has the same finger geometry.

**The NMOS diode stopped being a diode at fast.** At ff, 85 C and 100 nA it sat at a Vgs of 24 mV (W/L 10), and its mirror carried 1.85 times the current. Fix: W/L 1.5, three units of 1u/2u.

**The first weak-inversion lockout was slow.** With a 6 to 10 MOhm chain and 1 um units, the chain's RC and the diode's gate charge made bias_enable's t90 1258 ns at slow. Fix: a 1 MOhm chain and 0.35 um units, 195 ns.

**Switched-unit hysteresis stalled ngspice.** With an extra comparator unit switched in, six of ten mismatch samples stopped with "timestep too small" at the snap. Fix: the hysteresis shorts a 64 um rhigh segment, with 40 fF on supply_det, and every bench ramp is 100 us (a 20 us ramp still stalled two of ten samples).

**En rising inside the hysteresis band.** Fix: in sleep supply_det is parked low and the chain sits at vdd, so the comparator starts on its not-ok side, and a blanking node holds supply_det low for about 50 ns at slow while the chain settles after en rises. hold never fell early in that case at any corner or crossing (bias_startup).

**Overshoot figure measured the start-up kick.** ib_cp jumps to about three times its value for 20 ns when the core starts, from the kick and about 0.7 pF of pump gate on ib_cp, so a peak-overshoot figure read 80 to 240%. Fix: the stability row takes the settling time into a 2% band (settle_ns).

## VCO core

**Tuning sign reversed.** The first delay cell had a strong cross-coupled PMOS pair (0.5u/0.13u) in parallel with the control pair and the NMOS pair on a footer switch. The frequency fell as the control current rose (2.1 GHz at 5 uA, stopped at 40 uA), because the control current only fought the NMOS pull-down. Fix: the control pair now feeds the cross-coupled PMOS in series (next notes).

**Common-mode stuck state.** With a weaker keeper still in parallel, the ring fell from its reset state into the stuck state (cell 1 both outputs high, cell 2 both low) once the control current reached 20 uA. Fix: the series arrangement below.

**Symmetric stall.** A tail current source at 1.5 times the control current held all four outputs near 1.0 V. The keepers were off, so the latch had no gain and the ring did not oscillate. Fix: the control devices feed the cross-coupled PMOS pair in series, the footer is only a switch, and a PMOS reset holds outn high while hold is high. The cell is now a current-starved latch whose rising edge is set by the control current into 50 fF of MIM.

**V-to-I in triode above 0.6 V.** With a 2u/0.5u mirror diode, pctl sat at 0.49 V at tt and the V-to-I device left saturation. Fix: an 8u/0.5u diode.

**Ring tail one threshold below vdd in sleep.** In the reset state the second cell's pending pull-down device is on with its drain held high, so with the footer off its tail sat at about 1.0 V (pll_off at tt). Pulling the tail low would draw current through the reset device. Fix: a minimum PMOS parks that tail at vdd while hold is high, and the first cell carries the same device with its gate at vdd so both cells see the same load.

**clk_out idled high while disabled.** The three-stage driver inverted div2's cleared output, so the chip's logic saw a rising edge at every disable and none at wake. Fix: a four-stage driver (taper of about 2.2), so clk_out follows div2 and idles low. Its last PMOS is now off in sleep with the whole supply across it, and the core's disabled current rose from 73 to 86 nA at fast (pll_off, schematic).

## VCO core layout

**Ring nodes loaded by one shared channel.** The first drawing gave every terminal its own vertical wire into a single Metal3 channel of 31 rows across the block. Each ring node carried about 43 fF of wiring and the extracted core ran at 34 MHz where the schematic ran at 96 MHz. Sharing rows between nets in separate x ranges (17 rows), moving the buffer inputs between the cells and the caps over them brought it to 21 to 23 fF, still 0.61 times the schematic's frequency (vco_tune at tt with the extracted core: 27.9 MHz at 0.35 V and 98.6 MHz at 0.85 V). Fix: see the next notes.

**Ring channel shared with the control nets.** A first two-tier drawing still carried pctl, top, the buffer mid nodes, hold, holdb and tail through the ring channel, which kept it tall and the tracks long (about 20 fF a ring node). Fix: those nets run on tracks behind the device rows on the rail side, each buffer's mid node drops straight down on Metal4, and the ring channel holds only the four ring nets. With the cross-coupling strapped locally in each cell the ring nodes carry 11.3 to 12.4 fF (signoff/vco_core.toml, extracted). The MIM caps were cut from 4.1 to 3.1 um square (25 to 15 fF) so that the extracted core keeps the schematic's tuning curve: 46.4 and 162.1 MHz at 0.35 and 0.85 V at tt (vco_tune, extracted core), against 45.6 and 162.7 before.

**Unequal ring nodes.** An A-B-A-B order of the cross-coupled PMOS left ring1p with three drain connections and ring1n with five, and a buffer's mid-node drop 0.5 um from the next buffer's ring gate added about 1 fF to one net. Fix: B-A-B-A in both cells and a 0.6 um gap between buffers; the four nodes now lie within 1.1 fF.

**Coupling between ring tracks.** Neighbouring ring tracks coupled 4 to 6 fF, worst where they switch in antiphase. Fix: empty rows between ring rows, and never a cell's two outputs on neighbouring rows.

**Minimum-area and spacing faults.** Square 0.29 um via pads failed M1.d, M2.d and M3.d, so pads are 0.24 x 0.62 um. Metal4 cap connections collided with the NMOS side's Metal4 (V3.a, V3.b), so the caps reach the channel in Metal5. A via on the end of a Metal5 jog broke M5.c1 (jog extended 0.15 um), and a 0.50 um row pitch broke M4.b at wire ends (0.52 um pitch). Moving the caps closer broke MIM.e and TM1.b until the top-plate stub stayed at the cap centre and only the via moved.

**LVS lost a cap's bottom plate.** A via nudged off the plate left vss one cap_cmim short. Fix: the via stays on the plate.

## VCO control

**The threshold-cancelling V-to-I has no headroom at 1.08 V.** The planned PMOS follower into an rppd-degenerated NMOS puts the NMOS source at about vctrl, and its drain feeds a PMOS diode at vdd - Vsg, about 0.55 V at -40 C. At the slow corner it therefore cannot follow vctrl to 0.85 V, and the follower itself clips at vdd near vctrl = 0.55 V. A plain NMOS branch added for the top of the range brought the NMOS threshold back, and the tuning curve moved by about 0.25 V over corners: f(0.85 V) was 88 MHz at slow (limit 115) and f(0.35 V) 84 MHz at fast (limit 80), from vco_tune on the first cut. Fix: see the forced-resistor V-to-I below.

**Ring frequency per current falls at slow.** The delay is the time for a rising output to reach the next cell's NMOS switching point, which is close to the NMOS threshold, so the ring gives 1.6 to 1.75 times less frequency per current at slow than at fast, and rppd (+10% at slow) adds to the spread. A pure vctrl/R with a floor can at best just touch 80 and 115 MHz. Fix: a copy of ib_vco (5.4 uA) is added at the resistor node, so the ring current starts near vctrl = 0.2 V and the slope is steeper. The range rows now pass at every corner (vco_tune, schematic), but Kvco near lock is 188 to 277 MHz/V instead of the planned 160, and the lock point at fast is 0.43 V.

**Five-transistor amplifier could not reach the rails.** Its output cannot fall below its tail node, about a gate-source voltage under vctrl, so near vctrl = vdd it would starve the ring and f would drop at the top. Fix: mirrored outputs that swing to both rails.

**Peaking in the V-to-I loop.** With an undegenerated pair the amplifier loop had 29 to 37 degrees of margin and 7 to 11 dB of peaking. An 860 fF cap cured the peaking but slewed pctl so slowly after hold that f(0.35 V) at slow could not be measured. Fix: 50 kOhm of degeneration in the pair and 250 fF on pctl, for 65 to 68 degrees and a 60 to 80 MHz pole.

**Offset of the forced node.** With degeneration, the resistor node sat 50 to 80 mV above vctrl because of the 0.5 um mirrors. Fix: mirrors at L = 1 um, offset now under 30 mV.

**Floating foot in vco_ctrl at slow.** The pull-down mirror's new foot switch left its source node between two off devices in sleep, and at -40 C it settled at 0.103 V (pll_off at slow, floating_nodes = 2). A PMOS park to vdd fixed the node but made ring_supply stop at slow_bcs with "timestep too small" at 469 ns, every time, while the same bench ran without it. Fix: an NMOS park to vss on hold. It adds about 8 nA at fast (353 nA for the analog blocks, pll_off).

**Floor through the amplifier settled slowly at slow.** A second input device on vfloor makes the amplifier force the larger of vctrl and vfloor, but at slow and -40 C the pair has almost no current at that 0.25 V common mode, so pctl took 2.5 to 4.4 us to come down from vdd after hold and ring_min read 0.94 V. Fix: a clamp (xmp_cl) from a ring-sized diode at 0.3 uA pulls pctl down at once. ring_min at slow is now 0.7625 V (ring_supply).

**vco_ctrl leaked 146 nA in sleep.** The wide 4u/0.5u pair had vdd across it in hold. Fix: the tails are parked at vdd and the output pull-down has stacked foot switches, 57 nA at fast (pll_off). The lv NMOS still leaks about 12 nA/um at L = 1 um at ff and 85 C.

**V-to-I amplifier at the top of its input range at slow.** At vctrl = 0.85 V and slow the input pair's tails sit near 0.40 V and its drains near 0.42 V, so in some mismatch samples the loop loses regulation (node_a up to 120 mV above vctrl, one sample at 2.8 times the nominal current). vco_high_offset misses on its 3 sigma spread (99.8 MHz against 115) although each sample runs above 115 MHz. Not fixed yet: the amplifier needs more input headroom there.

## Charge pump

**Down current 20% high.** A 1:2 NMOS mirror copied the reference with the diode at about 0.4 V and the sink at about 0.6 V, and DIBL in weak inversion plus a narrow-width ratio error put the down current 20% above the up current. Fix: L = 8u, identical fingers (ng=2), and a reference copy of 4.6 uA trimmed for the diode's lower Vds.

**Dummy node lost vctrl with up held on.** A 10 uA buffer tail cannot source the 10 uA that the sink draws from the dummy node. Fix: a 20 uA tail from a 5 uA reference, about 60 uA for the pump in all.

**Dummy node lost vctrl above 0.75 V at slow.** The 4u PMOS mirror of the buffer pushed the diode-side input device into triode. Fix: mirror widened to 16u, and the dummy node now follows vctrl up to 0.9 V at slow.

**Pump leaked 183 nA in sleep.** The buffer's mirror diode was parked at vdd, so the 16u/1u input pair had vdd across it with its other terminals near vss, and long lv NMOS leak about 15 nA a square there. Fix: the diode connection opens through a 4u transmission gate in sleep, the gate line parks at vdd and the pair's drain at vss, 39.6 nA at fast (pll_off). The switch resistance in the gate line costs the buffer margin at slow (75.8 to 69.3 degrees).

**Wide single fingers are modelled wrongly.** The planted pump fault drew the mirror as one 64 um finger, which the kit's PSP model gives 2.3 uA where four 16 um fingers give 40.5 uA (a 32 um finger gave 6.9 uA). Fix: the fault draws fingers as wide as the design's. Note that 16 um single fingers agree with two 8 um fingers only to about 3%.

**Dummy node tracks only over about 0.4 V.** The buffer's DC loop gain is about 20, so the dummy node stays within 10 mV of vctrl only over a 0.4 V span whose centre moves with the corner, and it misses the fast lock point by 19.7 mV (cp_buffer). At 25 mV on about 30 fF the shared charge is under 1 fC, about 0.1 ps of static offset, so the row holds 25 mV. A cascoded or two-stage buffer would track within 10 mV everywhere.

## PFD

**Reset pulse of 890 ps.** The reset path had two inverters after its RC, and the slow RC edge drove a minimum inverter. Fix: the RC sits between the two NAND gates, with larger NAND and reset devices.

**Pump appeared to run the wrong way in the PFD testbench.** The first fb_ck edge after hold fell came before any ref_ck edge, so the PFD correctly saw fb_ck a whole period ahead. Fix in the testbench: hold is released just before a reference edge.

**Stack nodes one threshold below vdd in sleep.** The operating point with en low showed the reset NAND's stack node and the master NAND's stack node at about 1.03 V at tt (pll_off, floating_nodes = 3 with the ring tail below). In sleep the device next to the output was on and the one next to vss off. Fix: hold and reset moved to the top of their stacks, so the conducting device holds the node at vss. The reset pulse moved to 323 to 491 ps, and the delay resistor was shortened from 13 um to 12 um, for 228 to 472 ps (scratch testbench of refbuf, PFD and pump, schematic).

## Loop filter

**Phase margin of 41 degrees at fast with the planned filter.** The forced-resistor VCO has Kvco of 183 to 286 MHz/V (loop_pm), not 160, and the pump current moves from 8.5 to 12 uA over corners, so Icp x Kvco spans a factor of 2.1 and the crossover moved to 2.4 MHz at fast, where the PFD delay costs 21 degrees. loop_pm gave 47.1 degrees at tt and 41.0 at fast with 22 kOhm, 24 pF and 1.2 pF. Fix: the filter was chosen with the loop model over the three corners' measured Icp, Kvco, delay and follower pole: 14 kOhm, 28 pF and 1.0 pF, for 54.3, 56.1 and 50.9 degrees (loop_pm, tt, slow, fast).

## Benches

**Lost vectors after reset in vco_tune.** `vhalf` and the mid-range frequency were gone after `reset`, so later measures used stale values. Fix: recompute `vhalf` after each transient and carry the frequency in a `set` variable.

**Operating point of the filter AC run failed at slow.** vctrl's DC level was set through 1 TOhm, which left the node defined only by switch leakage at -40 C, and ngspice fell back to a transient operating point. Fix: 1 GOhm, still far above the filter impedance at 1 kHz, and loop_pm now fails any deck whose operating point falls back. The ring in that run is held in reset, because a running ring has no DC operating point.

**Measure window too short at slow.** At vctrl = 0.35 V and the slow corner the ring is slow enough that the 400 ns run held too few edges. Fix: a 600 ns first run.

**A comparison in a let line wrote a file.** In the vco_tune sweep, `let lower = rise < $min_step` was read as a redirect from a file named 1e6, and the smallest step stayed at its start value. Fix: `lt` and `gt` in every comparison.

**Timestep too small at the lockout's snap.** In CI on commit 5eafb29, ring_supply at fast stopped at 271 ns and samples 8 and 9 of the ten slow mismatch samples of bias_startup stopped near 88 us, each with "timestep too small", though the same benches had run on the netlists of an hour before. A larger gmin (1e-10) did not help. A 1 TOhm shunt on every node (`.options rshunt=1e12`, 1 pA at 1 V against the lockout's 100 nA) let ring_supply through at every corner and crossing with unchanged figures (0.233 V of margin and a 37.5 MHz floor at fast), and it stays in that bench. In bias_startup the same shunt let all ten slow samples through (0.912 to 0.959 V) but stopped the nominal run at slow_bcs at 134 us, so that bench runs without it. The mismatch rows later moved to a bench of their own (see Bench run time).

**loop_pm took 7 to 9 minutes a corner.** A 2.1 us coarse staircase took 3 minutes and a 1.1 us delay run at 20 ps steps another 3. The ring settles within two periods of a step, and the delay is steady to 1 ps from the second feedback edge. Fix: 80 ns steps measured over their last 60 ns, coarse levels 0.55, 0.35, 0.45 and 0.75 V, and a 227 ns delay run at 50 ps, 1.3 to 1.7 minutes a corner with the same margin within 0.15 degrees.

**The short staircase lost the ring at slow.** With a pulsed enable the bias took about 100 ns and the ring at low current gave its first edge at 188 ns. Fix: the bias runs from the operating point, a bench hold releases the ring at 20 ns, and the staircase starts at 0.55 V.

**vco_ctrl's loop has no net to break.** Its loop gain is taken from the closed-loop ratio T = node_a/vctrl; a broken copy gave 66.9 against 63.8 degrees at tt because breaking drops xmn_b's gate load. Where T at DC leaves 0.9 to 1.02 (the floor input near 0.3 V, the top of the range) the method does not hold, so vco_ctrl_loop covers vctrl from 0.45 to 0.75 V.

## Clock stop

**A latch on clk_out races the divider.** A latch transparent while clk_out is low lets hold through at once when en falls just before clk_out rises, so hold and div2's toggle arrive together and a runt leaves the macro. Fix: a flip-flop on clk_out's falling edge samples not en, so hold rises just after a fall, half a VCO period before div2 can toggle. Its master is clocked two gates after the slave so that the slave has closed first.

**A stalled ring would keep the macro awake.** The bias must keep running until clk_out falls, but a ring that stops while clk_out is high would then never let it sleep. Fix: once hold_raw has been high for about 190 to 250 ns (fast to slow), the master follows not en with no clock, which also makes sleep the only DC state with en low.

**First cut leaked 35.8 nA at fast.** idd_off_analog reached 397.4 nA against 400. At ff and 85 C the lv NMOS off-current rises with L (3.7 nA at 0.3 um against 0.53 nA at 0.13 um for 0.3 um width), and an NMOS gate with vdd across it leaks too. Fix: NMOS at minimum length, PMOS at 0.3 um, and the weak devices made PMOS. The block takes 13.5 nA at fast (pll_off, fast).

**Operating point lost at slow.** With the bias enable taken from the flip-flop instead of the en pin, the operating point of pll_off at slow failed on every node. Fix: three weak pulls toward the sleep state while en is low and a .nodeset of the block's low nodes.

**The first pulse after a wake is the shortest.** In disable_pulse the shortest clk_out pulse, 43.7 to 45.2% of the period, is the first high pulse after each wake and comes from the ring's restart. The pulses at a stop are full width, and with the flip-flop bypassed a stop cuts one to 8.8% (disable_pulse at tt, planted fault stop_bypassed).

**A lockout assertion cuts a clk_out pulse.** hold_raw reaches hold at once, whatever clk_out is doing. In stop_dip the supply falls at 1 V/us through the lockout's trip with en high, and the lockout asserts near 0.74 V (0.71 V at slow) while the ring still runs. When it lands in a high phase, or just before a rise that is already on its way through div2, the clear drops clk_out 2 to 4.5 ns later. The shortest pulse is then 4.67 ns at tt and 3.01 ns at fast, 22.3% and 17.9% of the running period. In stop_dip_pending, where en has fallen just before the lockout, it is 3.36 ns (16.1%) at tt and 2.73 ns (15.9%) at fast. At slow the ring has slowed to periods of 40 to 55 ns by then and the clear takes about 13 ns, so no pulse there was shorter than 44.6%. The macro ends in the right state after every dip at every corner (running with en high, asleep with en low). Not fixed yet. We would add a second falling-edge flip-flop on clk_out that samples hold_raw and drives hold, and keep hold_raw's direct path only behind a timeout of a few ring periods, for a ring that has stalled. run must stay on en's flip-flop alone, because the bias's own enable comes from it and would otherwise never come back. Figures are from commit eb38780 with the stop benches added and no block changed (schematic blocks, extracted VCO core, doc/stop_cases.md).

**Stop on the floor current.** With vctrl at 0 the ring gives clk_out periods of 97.2 ns at tt and 130.3 ns at slow. In stop_floor hold rose through the flip-flop at the first clk_out fall after en in every one of nine phases, at most 89.1 ns (tt) and 116.6 ns (slow) after en, while late rose about 214 and 251 ns after en. The smallest margin was 125.6 and 134.1 ns. The worst phase lies within one step (11 and 15 ns) of the nine that were run, so the margin cannot fall below about 110 ns. A stop takes at most one period plus the master's setup, not one and a half (commit eb38780 with the benches added, schematic blocks, extracted VCO core).

## V-to-I amplifier

**Input pair at the top of its range at slow.** At vctrl = 0.85 V at slow the pair's tails sat near 0.40 V and its drains near 0.42 V, since the 1 um by 1 um diode loads took 0.65 V at 3 uA and -40 C. Some mismatch samples lost regulation and vco_high_offset missed with 99.8 MHz against 115 on a one-sided spread. Fix: loads and their mirrors 4 um by 0.5 um near weak inversion (0.51 V, regulation holds to vctrl = 1.0 V at slow), and the NMOS output mirror 1.5 um by 1.5 um, because a threshold-shift sweep showed it gave the largest share of the ring current's spread. Mean less 3 sigma is 120.7 MHz (vco_ctrl_offset at slow, 30 samples, second attempt on the row).

**Large loads cost phase margin.** 8 um by 1 um loads cut the offset sigma to 11.7 mV but put a pole near the amplifier loop's crossover, and vco_ctrl_stability fell to 43.2 degrees at tt. The 4 um by 0.5 um loads give 58.5 degrees.

## Bench run time

**Mismatch samples voided by other runs.** The timestep stops in samples 8 and 9 of the slow lockout set were in bias_startup's falling and forced-core runs, not in the rising ramp that gives the rows' figure. Fix: the mismatch rows run bias_trip, the rising ramp alone, and all 20 samples finish in about 9 s of CPU each (0.912 to 0.959 V at slow, 0.823 to 0.873 V at fast).

**Timestep too small at nodes parked at a rail.** In ring_supply, nodes at a rail with almost no current (en, xbias.enb) stopped the run, at an instant that moved with any change of step or breakpoint. Fix: abstol = 1e-11 beside the 1 TOhm shunt. The lockout ramp keeps its 20 ns step, since 50 ns stalls at the snap at slow.

**Edge counts compared as reals.** A count computed as a mean times a length read two rises as 1.9999, so one bisection point failed at slow. Fix: counts are compared against 1.5.

**ngspice state across runs.** A `stop when time` given before `reset` is dropped as a breakpoint in the past, `delete all` also removes the save list, and vectors made before a tran are gone after it. Fix: reset first, save again after a delete, and carry loop state in set variables.

**Larger step limit for the supply ramps.** A 100 us ramp at the 50 ps step takes about three hours a corner. With a 200 ps or 2 ns limit the 1 us ramp at tt stopped with timestep too small at 1.06 and 0.98 us, so the 100 us ramps were run at 50 ps (doc/ramps.md).

**pll_lock timed out in CI.** In the CI of commit eb38780 the machine also ran two supply-ramp runs and other simulations, at a load of about 11 on 8 cores, and pll_lock at every corner reached signoff's 40-minute time-out, as did lockdet_pwr at slow its 20 minutes. Their CPU times alone are about 35 and 14 minutes. Fix: time-outs of 90 and 45 minutes, so that a loaded machine or a 2-core one running two benches at once still finishes.

**CI over its time budget.** The CI of commit 57fef3c took 202.2 minutes of user time against 180, and a clean clone of 650d887 183.7, about half of it in pll_lock's 8.1 us transistor run (30 minutes of one core a corner). The loop's block runs are made three times a corner, by pll_lock for the model, by loop_pm and by jitter, and each bench keeps its own. The cuts below were measured on the working tree before commit ea7e662, one `signoff sim` of one bench at one corner with at most three of our runs at once, schematic blocks with the extracted core. A change was kept only where every figure of the bench moved by less than a tenth of its margin at every corner. The whole CI's time is in the README.

*Where pll_lock's steps go.* The deck ran with `.tran 50p` and no maximum step, so ngspice's limit was 50 ps and 8.1 us could not take fewer than 162,000 points. In a 1.5 us run at tt with reltol = 1e-3, 31,115 of 33,014 points were 45 to 55 ps long, so the step limit, not the tolerance, sets the count, and a locked microsecond costs the same as an acquiring one. With a 100 ps limit the count halved (17,562 points), and in the full runs about 60% of the points sat on the new limit (91,269 points at tt, 88,356 at slow).

*A larger step for pll_lock failed.* A 200 ps limit stopped with timestep too small at tt within 0.5 us (275 ns at reltol = 1e-3, 462 ns at 1e-4). A 100 ps limit ran through at tt and slow, about 14 minutes a corner, but stopped at fast at 595.4 ns, at the same instant every time. A 1 TOhm node shunt moved the stop to 1.431 us, and xtrtol = 1 got past it but ran slower than the 50 ps limit. We keep the 50 ps limit.

*pll_lock at reltol = 1e-3.* `benches/pll_lock.sp` sets reltol = 1e-3 after its include, which overrides the include's 1e-4 (a test guards that order). The transistor run went from 206,589 to 168,110 points at tt and from about 30 to about 23 minutes of one core a corner.

| Figure (limit) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| lock_time_us (at most 6) | 2.8403 | 2.8403 | 3.8197 | 3.8197 | 2.0484 | 2.0485 |
| freq_error_ppm (at most 500) | 0.21 | 1.80 | 0.34 | 0.92 | 4.29 | 6.77 |
| duty_pct (48 to 52) | 49.79 | 49.815 | 49.730 | 49.730 | 49.84 | 49.851 |
| idd_locked_ua (at most 800) | 169.58 | 169.84 | | | | |
| ready_after_lock_us (0 to 2) | 1.167 | 1.167 | 1.27 | 1.271 | 1.17 | 1.167 |

Before is the working tree at reltol = 1e-4 at tt and slow, and the CI of commit 57fef3c at fast. After is a copy of the deck with the new settings. The CI of commit 27573e1, which also holds the detector's new logic, its output resistance and its rail on run, gave lock times of 2.8404, 3.8198 and 2.0485 us, errors of 2.86, 1.08 and 3.55 ppm, duty cycles of 49.82, 49.73 and 49.86% and 169.29 uA at tt, every one within a tenth of its margin of the figures before.

*The model's block runs.* model_start and model_tune spent about three quarters of their time in 500 and 620 ns of running ring at the 50 ps limit. Both now run at reltol = 1e-3 with a 100 ps limit, and the block runs with the model took 84, 80 and 99 s at tt, slow and fast against 131, 126 and 157 s, with the model's lock time unchanged to 0.1 ns (2.8399, 3.9437 and 2.0067 us) and its parameters within 0.2%. model_pfd stays as it was, because its reset widths moved by 9% at fast with those settings, and so does loop_pm_delay, whose loop delay moved by 3% at slow with reltol = 1e-3 and by 11% at tt with the 100 ps limit.

*loop_pm and jitter.* Both run loop_pm_tune twice, 80 of loop_pm's 107 s at tt. At reltol = 1e-3 with a 100 ps limit loop_pm takes 57, 60 and 66 s against 107, 114 and 108 s, with phase margin 54.451, 56.068 and 51.257 deg against 54.447, 56.072 and 51.254 and the headroom figures within 0.002%. jitter then failed at slow: the lock point moved by 0.1 mV and the first operating point of jitter_noise's bisection (0.74 V) fell back to a transient one. `.options itl1=1000` in jitter_noise gives the direct Newton more iterations and that point converges, while more gmin and source steps made it worse (17 fall-backs). jitter now takes 85, 97 and 99 s against 140, 135 and 123 s, with 69.213, 146.43 and 56.532 ps against 69.016, 146.38 and 56.514. Note that the bisection sits close to a fall-back at slow whatever the settings.

*vco_tune.* At reltol = 1e-3 with a 100 ps limit the two decks take 87, 87 and 96 s against 146, 144 and 169 s. f(0.35 V) moved by at most 0.02 MHz, f(0.85 V) by at most 0.37 MHz and the smallest step by at most 0.3 MHz.

*pll_off.* Of its 266 s at slow, 84 s went to the two operating points and 180 s to 212 ns at a 0.2 ns limit. The step limit was the cost (reltol = 1e-3 alone saved nothing), so the transient now allows 1 ns at reltol = 1e-3: 46, 131 and 45 s against 66, 266 and 65 s. idd_off_analog_na at fast reads 371.03 against 369.95 nA (3.0 allowed) and idd_off_na 378.31 against 377.18, the shift being refbuf's share, which now averages the reference's edge charge over coarser steps and so reads high. floating_nodes stays 0.

*Not kept.* disable_pulse at reltol = 1e-3 stopped at slow with timestep too small at xbias.enb, and its shortest pulse moved by 1.6 and 1.7 points at tt and fast against 0.37 allowed. ring_supply at reltol = 1e-3 stopped at tt at the same node, which its shunt and abstol already guard, so the crossing runs are unchanged. The crossing and ramp runs outside CI (`make crossings`, `make ramps`) also use pll_lock's deck and were not tried at the new reltol.

## Lock detector

**A clock inverter on every falling-edge flip-flop.** Mapping the ref_ck domain's registers to the Liberty's rising-edge cells put one inverter in front of each, 35 in all. Fix: `opt` after `dfflibmap` merges them into 11.

**ready reported undriven.** Yosys's `check -assert` did not know the Liberty cells' pin directions. Fix: `read_liberty -lib` before the RTL.

**A one-cycle ready pulse after the reference returns.** The ref domain keeps its stale copy of ref_ok for two of its own cycles after a stop. Had the fb domain re-armed on the first reference edge, ready could have pulsed high for a cycle. Fix: the fb domain re-arms on the third edge.

**No slack per corner from the flow.** The stock flow reports only the worst slack over both corners, and this OpenSTA takes scenes, not `-corner`. Fix: a `POST_FINAL_REPORT_TCL` hook calls `sta::worst_slack` for each scene after the final extraction.

**The flow took every core.** By default it used 5.6 minutes of CPU in 98 s. With `NUM_CORES = 1` it runs in about 65 s on one core.

**Reset at time zero in RTL simulation.** The RTL reset acts on hold's rising edge, so a testbench that starts hold at 1 from a declaration gives no edge and the fb domain stays unknown. The gate netlist does not have the problem. Fix: testbenches drive hold by an assignment at time zero.

**A sustained 1% error re-raises ready.** With fb_ck held 1% off, ready falls within 53 reference cycles of the step, but it rose again five times in the next 20 us, because between slips (one per 100 cycles) the windows are exact and 40 cycles cannot see the error. lockdet_bench checks the fall and prints the re-rises. Not changed: the loop itself cannot hold a 1% error, so the case needs a broken ring.

**ready stayed high 0.87 us after the reference stopped.** The fb_ck-domain watchdog waited for 7 fb_ck cycles without a reference edge behind a three-flop synchroniser, while the pump stepped vctrl down by Icp R and the fb_ck cycles stretched to 80 or 90 ns. Fix: a half-cycle synchroniser. The reference toggle is caught on fb_ck's rise, half a period from its change at lock, and read on fb_ck's fall, and one fb_ck cycle without a reference edge drops ref_ok. On the model ready now falls 64.7 to 143.6 ns after the last rising reference edge over the three corners' parameters (lockdet_bench, real-number model, CI of commit 27573e1). The flow holds the first stage's paths to 3 ns so that at least 17 ns stay for resolution, which makes it the tightest path (setup slack 1.38 ns at slow against 19.3 before, lockdet_flow in the CI of commit 27573e1).

**A short en pulse left the detector in any state.** With en low for 15 ns between two falls of clk_out, hold stays low, but the rail switched on en and fell to 10 mV at tt and 154 mV at slow, so the flip-flops came back in any state with no reset while the filter's discharge switches had pulled vctrl down. Fix: the detector resets on hold or not en, and its rail follows the stop block's run, so the rail drops only once hold is high. Resetting on not en alone would not do, because the rail would then rise again after the pulse with the reset already released.

**Detector unknown at time zero in the model.** With hold set at its declaration and hold or not en already high at time zero, the RTL's reset synchronisers saw no reset edge and stayed unknown, so the datasheet's example never saw ready rise. Fix: the model hands hold and en to the detector 1 fs after time zero, from out-of-reset values.

## Detector rail

**lockdet_pwr took over 30 minutes at slow.** A 760 ns transient of the detector's 1,700 devices costs about 1 s of CPU per ns at 0.2 ns steps. Fix: a 280 ns deck in which hold falls 40 ns after en, and the leakage in its own 46 ns bench.

**A thin-oxide header would leak.** A thin-oxide PMOS sized for the same drop would leak about 40 nA at fast. The thick-oxide header leaks 0.94 nA at 100 um, and a 2 pF MIM on vddd_sw holds the rail's droop at clock edges to 56 mV at slow.

**pll_off doubled at slow.** Its share copy held a second detector and took 10 minutes at slow. Fix: the share copy keeps the switch and isolation gate but no detector, because the main copy's vddd current already holds it (4.3 minutes).

**Numeric net names.** Yosys's `_000_` became node `000` in the SPICE netlist. Fix: the converter prefixes numeric names with `n`.

**The isolation gate was an inverter of ready_raw with en low.** Its stack had the ready_raw device next to nready and the en device below it, parked at vss, so with en low a high ready_raw still pulled nready down. Once the rail follows run, ready would stay at full supply until clk_out fell (1.20 V at tt in lockdet_disable, schematic, a design run before commit 16d2469). Fix: en's device next to the output, ready_raw's below it and the park between them.

**ready fell slowly after en at slow.** 1 ns after en crossed half supply ready was still at 0.31 V at slow (lockdet_disable, schematic, a design run before commit 16d2469), behind a 0.6u/0.3u en pull-up and a 1 um output NMOS into 100 fF. Fix: the en PMOS at 1.2u/0.13u (it is on in sleep, so the shorter length costs no leakage) and the output NMOS at 2 um. ready is now under 0.03 mV 1 ns after en at every corner (lockdet_disable, schematic, CI of commit 27573e1), and the switch and isolation leak 0.39 nA more at fast.

**An ideal bridge on ready_raw.** In co-simulated runs the dac_bridge held ready_raw high whatever the clamp did. Fix: the bridge drives through the pull-up of the detector's output cell (sg13g2_and2_1), taken from the Liberty's rise-transition slope, 2.90 kOhm at typ (2.89 kOhm from a transistor run of the cell). pll_lock's point count moved by 0.015% (206,559 against 206,589 at tt, two design runs of the same deck before commit 16d2469 with and without the resistor).

**Cheaper settings for lockdet_pwr.** reltol = 1e-3, or a maximum step of 0.5 or 1 ns, stopped the slow run with timestep too small at node en. reltol = 3e-4 held: 10.6 against 14.5 minutes at slow with the drop, the rail's rise and ready at power-up moved by 0.017 mV, 0.007 ns and 0.005 mV.

## Real-number model

**Tuning steps too short near the floor.** 60 ns steps could not hold a whole period at the floor current at slow (14 to 16 MHz), and the run failed with "ring does not run at 0.3 V". Fix: levels at or below 0.3 V get long slots, and each window is one and a half periods long.

**Floor knee misplaced.** Linear interpolation between 0 and 0.3 V put the knee too low, and the model ran 35 to 45% fast from 0.2 to 0.6 us at tt. Fix: a 0.25 V level, and the 0 V floor frequency from model_start.

**Ring start delay.** hold falls 74 ns after en at tt, but the first vco_ck edge comes 100 ns after that (180 ns at slow) while the bias and the floor settle. Fix: a RING_START parameter measured by model_start.

**Filter values at the corners.** Slow and fast use the worst- and best-case passives at -40 and 85 C (R is 15.2 kOhm and C1 30.8 pF at slow). With nominal values the model locked 12.5% late at slow. Fix: R, C1 and C2 fitted to loop_pm_ac's impedance at vctrl, which also holds the pump's and follower's capacitance (3.25% at slow).

**Icarus limits.** Icarus has no unpacked array parameters and does not take `$realtobits` as a constant, so the tuning table is packed 32-bit integers (uV and Hz).

**Detector bridges slowed pll_lock.** Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit, and pll_lock took about 45 minutes at tt. Fix: `set xtrtol=7` keeps the analog time-step control of the runs without the detector (29 minutes of transistor run at tt).

**Verilator and the model.** Verilator stops on a `disable` that names a block outside its scope, and the model had three. Fix: one timer waits in a fork with `disable fork` and a plan counter, so any replan cuts the wait short. Three smaller traps followed: Verilator 5.046 took `$realtime * 1.0e-9` as an integer and truncated it to whole ns, so `$realtime` is read into a real first; it reads a comment whose first word is "verilator" as a pragma; and in Icarus threads started by fork/join_none shared the task's automatic variables, so a stale timer fired.

**The filter in a short disable.** The model zeroed the filter when en fell. A 15 ns en-low pulse on the filter's transistors at tt (schematic, a design run before commit 16d2469 outside the project's benches) takes vctrl from 0.549 to 0.110 V and the R-C1 node to 0.487 V, which settle at 0.472 V, so the filter loses about 77 mV, not all of it. Fix: the discharge switches are modelled as 5.1 kOhm each, fitted at tt (6.8 and 4.7 kOhm at slow and fast), and both nodes decay in closed form while en is low. The model's settled charge matches within 2.5 mV, its vctrl dip is shallower (0.14 against 0.11 V). The slow and fast parameter files still use the tt value.

## Jitter estimate

**Operating point of the held cell.** The ring's balanced DC point starved the cell at slow (2.09 uA against 11.9 uA running), and holding the inputs at the running ring's crossing level failed because the outputs cross about 11 mV above ground. Fix: the inputs are held equal at the level where the cell carries the running ring's current, with a guard that fails a run below 80% of it.

**DC sweep lost at slow.** The sweep of that level fell back to a transient operating point at slow and ran into its 300 s limit, from either end. Fix: a bisection of 14 operating points, 1.8 minutes at slow.

**The estimate misses 52 ps, three attempts.** The design gives 69.0, 146.4 and 56.5 ps at tt, slow and fast. We split the integral with temporary prints in tools/jitter.py (jitter bench on commit eb38780): 85 to 88% of the variance lies between 0.3 and 5 MHz, around the loop's crossover (1.30, 0.94 and 1.67 MHz), and at slow the cell's flicker carries 70% of it (122.6 ps of flicker against 80.0 ps of white). A per-device .noise run of the cell at tt puts about 88% of the flicker at 1 MHz in the switching devices (xmn_p, xmn_n, xmp_xn) and only 12% in the control pair, so longer control devices would gain little. Each attempt below is a patch on eb38780, with jitter run at each corner named (jitter and loop_pm benches, the cell on its schematic, the loop from the extracted core).

| Attempt | Change | rms_ps tt / slow / fast | Phase margin tt / slow / fast (deg) | Cost |
|---|---|---|---|---|
| 1 | lpf: R 14 to 24 kOhm, C2 1.0 to 0.35 pF | 51.8 / 103.6 / 44.4 | 56.7 / 62.6 / 50.2 | Peaking at fast 3.3 to 5.0 dB, less ripple filtering on vctrl. pll_lock and cp_buffer not run |
| 2 | Delay cell: switching devices 1u/0.13u to 2u/0.26u, ring MIM 3.1 to 2.6 um | 52.5 / 79.0 / not run | unchanged | vco_low_offset at fast estimated at about 83 MHz against 80, from a ring run on the schematic with 12 fF a node for wiring |
| 3 | Attempts 1 and 2 together, ring MIM 2.75 um | 40.1 / 57.3 / 36.4 | as attempt 1 | vco_low_offset at fast estimated at about 81 MHz against 80 |

None of them meets the row at slow, so none was adopted. The best, attempt 3, would also need the core redrawn and every bench that holds the extracted core run again, and it already misses vco_low_offset on the estimate. At slow in attempt 3 the white part (46.0 ps) dominates, so the next step is more control current per cell with the ring capacitance scaled to keep the frequency. The estimate also leaves out the filter resistor, which a hand estimate puts at about 7 ps rms at tt, added in quadrature.
