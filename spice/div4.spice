* div4: two TSPC toggle stages in the feedback path

* TSPC toggle stage, q low while hold is high
* Near-minimum devices, fast enough to toggle at 96 MHz at the slow corner.
.subckt div4_tff clk q hold holdb vdd vss
xmp_a1 s1 q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmp_a2 x clk s1 vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_a1 x q vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_b1 y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_b1 y clk s2 vss sg13_lv_nmos w=0.6u l=0.13u
xmn_b2 s2 x vss vss sg13_lv_nmos w=0.6u l=0.13u
xmp_c1 q y vdd vdd sg13_lv_pmos w=1u l=0.13u    ; faster rise to balance the single-device fall
xmn_c1 q clk s3 vss sg13_lv_nmos w=0.6u l=0.13u
xmn_c2 s3 y vss vss sg13_lv_nmos w=0.6u l=0.13u

* clears
* The clears agree with the levels the stage drives only because its clock is low
* while hold is high, so keep the ring reset and the buffer polarity as they are.
xmp_clx x holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmp_cly y holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn_clq q hold vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends div4_tff

.subckt div4 vco_ck hold fb_ck vdd vss

* hold inverter
xmp_h holdb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u    ; minimum, static signal
xmn_h holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u

* two toggle stages
xdiv_a vco_ck half hold holdb vdd vss div4_tff
xdiv_b half quarter hold holdb vdd vss div4_tff

* output buffer
xmp_o1 qb quarter vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; small load on the dynamic node
xmn_o1 qb quarter vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_o2 fb_ck qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u     ; 10 fF of PFD input
xmn_o2 fb_ck qb vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends div4
