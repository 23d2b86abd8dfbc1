* pll: fast-wake 48 MHz clock multiplier, top level
.subckt pll ref_in en clk_out ready vdd vddd vss

* blocks
xbias run ib_cp ib_vco ib_buf hold_raw vdd vss bias
xstop en clk_out hold_raw hold run vdd vss stop
xrefbuf ref_in en ref_ck vdd vss refbuf
xpfd ref_ck fb_ck hold up upb dn dnb vdd vss pfd
xcp up upb dn dnb ib_cp ib_buf en vctrl vdd vss cp
xlpf vctrl en vdd vss lpf
xvco_ctrl vctrl ib_vco hold pctl vdd vss vco_ctrl
xvco_core pctl hold vco_ck clk_out vdd vss vco_core
xdiv4 vco_ck hold fb_ck vdd vss div4

* lock detector on its switched rail; subckt lockdet comes from the bench
* (logic for long runs, stdcell transistors for the off current)
xlockdet_pwr en run ready_raw ready vddd vddd_sw vdd vss lockdet_pwr
xlockdet ref_ck fb_ck hold en ready_raw vddd_sw vss lockdet

* estimated wire loads between blocks
xw_en en vss cparasitic c=8f          ; pin to four blocks
xw_run run vss cparasitic c=5f          ; stop to bias and the rail header
xw_hold_raw hold_raw vss cparasitic c=3f
xw_hold hold vss cparasitic c=18f     ; runs to pfd, ring, dividers, detector
xw_ref_ck ref_ck vss cparasitic c=8f   ; pfd and detector
xw_fb_ck fb_ck vss cparasitic c=8f     ; pfd and detector
xw_up up vss cparasitic c=3f
xw_upb upb vss cparasitic c=3f
xw_dn dn vss cparasitic c=3f
xw_dnb dnb vss cparasitic c=3f
xw_vctrl vctrl vss cparasitic c=10f   ; pump, filter and follower gate
xw_pctl pctl vss cparasitic c=8f
xw_vco_ck vco_ck vss cparasitic c=5f
xw_clk_out clk_out vss cparasitic c=5f
xw_ib_cp ib_cp vss cparasitic c=5f
xw_ib_buf ib_buf vss cparasitic c=5f
xw_ib_vco ib_vco vss cparasitic c=5f
xw_ready_raw ready_raw vss cparasitic c=3f
.ends pll
