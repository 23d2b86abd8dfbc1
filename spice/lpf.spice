* lpf: second-order passive loop filter with discharge switches
.subckt lpf vctrl en vdd vss

* enable inverter
xmp_en enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; minimum, drives two small gates
xmn_en enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* series R and C1: zero at fc/4.6
xr1 vctrl nz vss rppd w=0.5u l=42.0u b=0      ; 22 kOhm at 260 Ohm/sq (84 sq plus heads)
xc1a nz vss cap_cmim w=63.25u l=63.25u        ; 4 x 6.0 pF = 24 pF
xc1b nz vss cap_cmim w=63.25u l=63.25u
xc1c nz vss cap_cmim w=63.25u l=63.25u
xc1d nz vss cap_cmim w=63.25u l=63.25u

* C2 on vctrl: b = C1/C2 = 20
xc2 vctrl vss cap_cmim w=28.28u l=28.28u      ; 1.2 pF

* discharge while en is low
xmn_dv vctrl enb vss vss sg13_lv_nmos w=0.5u l=0.5u   ; long L keeps leakage at 85 C far below Icp
xmn_dz nz enb vss vss sg13_lv_nmos w=0.5u l=0.5u
.ends lpf
