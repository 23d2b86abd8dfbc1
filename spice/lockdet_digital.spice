* lockdet_digital: the lock detector's synthesised netlist as logic in Icarus, for long transistor runs
* The bench includes build/lockdet/lockdet_loads.spice (tools/pinloads.py) for the pin loads and
* compiles lockdet_synth.vvp into its own run folder. The logic does not see vdd_sw: the switch
* only opens with en low, when the isolation gate already holds ready low.
.subckt lockdet ref_ck fb_ck hold ready_raw vdd_sw vss

* input pin loads from the typ Liberty
xl_ref_ck ref_ck vss cparasitic c={cin_ref_ck}
xl_fb_ck fb_ck vss cparasitic c={cin_fb_ck}
xl_hold hold vss cparasitic c={cin_hold}

* thresholds at half the supply, so the bridges never pass an unknown
aadc [ref_ck fb_ck hold] [ref_d fb_d hold_d] lockdet_in
.model lockdet_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* one clock-to-output delay of a sg13g2_dfrbp_1 at typ for every output change
alogic [ref_d fb_d hold_d] [ready_d] null lockdet_logic
.model lockdet_logic d_cosim simulation="ivlng" sim_args=["lockdet_synth.vvp"] delay=150p

* output edge of a small buffer into the isolation gate
adac [ready_d] [ready_raw] lockdet_out
.model lockdet_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.ends lockdet
