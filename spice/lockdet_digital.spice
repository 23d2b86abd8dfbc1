* lockdet_digital: the lock detector's synthesised netlist as logic in Icarus, for long transistor runs
* The bench includes the lockdet_loads.spice that tools/cosim.py writes into its run folder, with
* the pin loads and the output cell's drive, and compiles lockdet_synth.vvp there. The logic does
* not see vdd_sw: the switch only opens after en has fallen, which resets the detector at once
* while the isolation gate holds ready low.
.subckt lockdet ref_ck fb_ck hold en ready_raw vdd_sw vss

* input pin loads from the typ Liberty
xl_ref_ck ref_ck vss cparasitic c={cin_ref_ck}
xl_fb_ck fb_ck vss cparasitic c={cin_fb_ck}
xl_hold hold vss cparasitic c={cin_hold}
xl_en en vss cparasitic c={cin_en}

* thresholds at half the supply, so the bridges never pass an unknown
aadc [ref_ck fb_ck hold en] [ref_d fb_d hold_d en_d] lockdet_in
.model lockdet_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* one clock-to-output delay of a sg13g2_dfrbp_1 at typ for every output change
alogic [ref_d fb_d hold_d en_d] [ready_d] null lockdet_logic
.model lockdet_logic d_cosim simulation="ivlng" sim_args=["lockdet_synth.vvp"] delay=150p

* output edge of a small buffer into the isolation gate
* The bridge drives through the pull-up resistance of the cell behind ready in the
* netlist, taken from its Liberty, so that the ready_raw clamp can pull the output
* down as on silicon; an ideal bridge would hold it high whatever the clamp does.
* ready_raw moves a few times a run, so its time constant of about 10 ps costs nothing.
adac [ready_d] [ready_drive] lockdet_out
.model lockdet_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
rout ready_drive ready_raw {rout_ready}
.ends lockdet
