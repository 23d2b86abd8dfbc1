* lpf: second-order passive loop filter with discharge switches
.subckt lpf vctrl en vdd vss

* enable inverter
xmp_en enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; minimum, drives two small gates
xmn_en enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* series R and C1, zero near fc/5
xr1 vctrl nz vss rppd w=0.5u l=27u b=0        ; 14 kOhm at 260 Ohm/sq (53 sq plus heads)
xc1a nz vss cap_cmim w=68.3u l=68.3u          ; 4 x 7.0 pF = 28 pF
xc1b nz vss cap_cmim w=68.3u l=68.3u
xc1c nz vss cap_cmim w=68.3u l=68.3u
xc1d nz vss cap_cmim w=68.3u l=68.3u

* C2 on vctrl, C1/C2 = 28
xc2 vctrl vss cap_cmim w=25.8u l=25.8u        ; 1.0 pF

* discharge while en is low
xmn_dv vctrl enb vss vss sg13_lv_nmos w=0.5u l=0.5u   ; long L keeps leakage at 85 C far below Icp
xmn_dz nz enb vss vss sg13_lv_nmos w=0.5u l=0.5u
.ends lpf
