# Design notes

Failures met while designing, each with its cause and the fix. Figures are schematic unless a note says otherwise.

## VCO core

**Tuning sign reversed.** The first delay cell had a strong cross-coupled PMOS pair (0.5u/0.13u) in parallel with the control pair and the NMOS pair on a footer switch. The frequency fell as the control current rose (2.1 GHz at 5 uA, stopped at 40 uA), because the control current only fought the NMOS pull-down. Fix: the control pair now feeds the cross-coupled PMOS in series (next notes).

**Common-mode stuck state.** With a weaker keeper still in parallel, the ring fell from its reset state into the stuck state (cell 1 both outputs high, cell 2 both low) once the control current reached 20 uA. Fix: the series arrangement below.

**Symmetric stall.** A tail current source at 1.5 times the control current held all four outputs near 1.0 V. The keepers were off, so the latch had no gain and the ring did not oscillate. Fix: the control devices feed the cross-coupled PMOS pair in series, the footer is only a switch, and a PMOS reset holds outn high while hold is high. The cell is now a current-starved latch whose rising edge is set by the control current into 50 fF of MIM.

**V-to-I in triode above 0.6 V.** With a 2u/0.5u mirror diode, pctl sat at 0.49 V at tt and the V-to-I device left saturation. Fix: an 8u/0.5u diode.

## VCO control

**The threshold-cancelling V-to-I has no headroom at 1.08 V.** The planned PMOS follower into an rppd-degenerated NMOS puts the NMOS source at about vctrl, and its drain feeds a PMOS diode at vdd - Vsg, about 0.55 V at -40 C. At the slow corner it therefore cannot follow vctrl to 0.85 V, and the follower itself clips at vdd near vctrl = 0.55 V. A plain NMOS branch added for the top of the range brought the NMOS threshold back, and the tuning curve moved by about 0.25 V over corners: f(0.85 V) was 88 MHz at slow (limit 115) and f(0.35 V) 84 MHz at fast (limit 80), from vco_tune on the first cut. Fix: see the forced-resistor V-to-I below.

## Charge pump

**Down current 20% high.** A 1:2 NMOS mirror copied the reference with the diode at about 0.4 V and the sink at about 0.6 V, and DIBL in weak inversion plus a narrow-width ratio error put the down current 20% above the up current. Fix: L = 8u, identical fingers (ng=2), and a reference copy of 4.6 uA trimmed for the diode's lower Vds.

**Dummy node lost vctrl with up held on.** A 10 uA buffer tail cannot source the 10 uA that the sink draws from the dummy node. Fix: a 20 uA tail from a 5 uA reference, about 60 uA for the pump in all.

**Dummy node lost vctrl above 0.75 V at slow.** The 4u PMOS mirror of the buffer pushed the diode-side input device into triode. Fix: mirror widened to 16u, and the dummy node now follows vctrl up to 0.9 V at slow.

## PFD

**Reset pulse of 890 ps.** The reset path had two inverters after its RC, and the slow RC edge drove a minimum inverter. Fix: the RC sits between the two NAND gates, with larger NAND and reset devices.

**Pump appeared to run the wrong way in the PFD testbench.** The first fb_ck edge after hold fell came before any ref_ck edge, so the PFD correctly saw fb_ck a whole period ahead. Fix in the testbench: hold is released just before a reference edge.

## Benches

**Lost vectors after reset in vco_tune.** `vhalf` and the mid-range frequency were gone after `reset`, so later measures used stale values. Fix: recompute `vhalf` after each transient and carry the frequency in a `set` variable.

**Measure window too short at slow.** At vctrl = 0.35 V and the slow corner the ring is slow enough that the 400 ns run held too few edges. Fix: a 600 ns first run.
