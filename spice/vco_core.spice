* vco_core: two-cell differential ring, output buffers, divide-by-two and clk_out driver

* delay cell
.subckt vco_core_cell inp inn outp outn pctl hold holdb park vdd vss
xmn_p outn inp tail vss sg13_lv_nmos w=1u l=0.13u       ; pulls down against the top control current
xmn_n outp inn tail vss sg13_lv_nmos w=1u l=0.13u
xmn_foot tail holdb vss vss sg13_lv_nmos w=2u l=0.13u   ; switch only, keeps the tail near vss

* In reset the second cell's pending pull-down device is on with its drain
* held high, which would leave its tail one threshold below vdd in sleep. The
* park device holds that tail at vdd, and the first cell carries an idle copy.
xmp_park tail park vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; minimum, equal load in both cells
xmp_c1 top pctl vdd vdd sg13_lv_pmos w=4.5u l=0.5u      ; same L as the reference in vco_ctrl
xmp_c2 top pctl vdd vdd sg13_lv_pmos w=4.5u l=0.5u
xmp_xp outp outn top vdd sg13_lv_pmos w=1u l=0.13u      ; steers the control current to the rising side
xmp_xn outn outp top vdd sg13_lv_pmos w=1u l=0.13u
xcap_p outp vss cap_cmim w=3.1u l=3.1u                  ; 15 fF plus about 12 fF of drawn wiring sets the delay, keeps f linear in current at slow
xcap_n outn vss cap_cmim w=3.1u l=3.1u
xmn_rst outp hold vss vss sg13_lv_nmos w=0.3u l=0.13u   ; reset holds outp low
xmp_rst outn holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; and outn high
.ends vco_core_cell

* ring output buffer
.subckt vco_core_buf in out vdd vss
xmp1 mid in vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; small, equal load on every ring node
xmn1 mid in vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u         ; drives div2 and div4
xmn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u
.ends vco_core_buf

* TSPC toggle stage, q low while hold is high
* Near-minimum devices, fast enough to toggle at 96 MHz at the slow corner.
.subckt vco_core_tff clk q hold holdb vdd vss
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
.ends vco_core_tff

.subckt vco_core pctl hold vco_ck clk_out vdd vss

* hold inverter
xmp_h holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u     ; drives eight clear and footer gates
xmn_h holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u

* ring with cross-over
xcell1 ring2p ring2n ring1p ring1n pctl hold holdb vdd vdd vss vco_core_cell
xcell2 ring1n ring1p ring2p ring2n pctl hold holdb holdb vdd vss vco_core_cell

* four equal buffers, vco_ck low while hold is high
xbuf1p ring1p vco_ck vdd vss vco_core_buf
xbuf1n ring1n dummy1n vdd vss vco_core_buf
xbuf2p ring2p dummy2p vdd vss vco_core_buf
xbuf2n ring2n dummy2n vdd vss vco_core_buf

* divide by two
xdiv2 vco_ck half hold holdb vdd vss vco_core_tff

* clk_out driver, four stages so that clk_out follows half and idles low
xmp_d1 d1 half vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; small load on the dynamic div2 node
xmn_d1 d1 half vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_d2 d2 d1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; taper of about 2.2
xmn_d2 d2 d1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmp_d3 d3 d2 vdd vdd sg13_lv_pmos w=2.8u l=0.13u
xmn_d3 d3 d2 vss vss sg13_lv_nmos w=1.4u l=0.13u
xmp_d4 clk_out d3 vdd vdd sg13_lv_pmos w=6u l=0.13u    ; 100 fF in about 100 ps
xmn_d4 clk_out d3 vss vss sg13_lv_nmos w=3u l=0.13u
.ends vco_core
