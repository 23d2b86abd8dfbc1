loop_pm_ac: filter impedance at vctrl and the vco_ctrl transfer to pctl
* corner, cells and the lock point vlock, written by tools/loop_pm.py
.include loop_pm_ac.inc

* supply, enable and bias
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_cp ib_vco ib_buf hold vdd 0 bias
vhi hi 0 {vdd}

* idle pump, filter and follower on vctrl
rup 0 up 1k
rupb hi upb 1k
rdn 0 dn 1k
rdnb hi dnb 1k
xcp up upb dn dnb ib_cp ib_buf en vctrl vdd 0 cp
xlpf vctrl en vdd 0 lpf

* The ring is held in reset as a load: a running ring has no DC operating point,
* and in reset its control devices are in triode, which loads pctl a little more.
xctrl vctrl ib_vco hold_low pctl vdd 0 vco_ctrl
xcore pctl vdd vco_ck clk_out vdd 0 vco_core
vhold hold_low 0 0
xw_vctrl vctrl 0 cparasitic c=10f
xw_pctl pctl 0 cparasitic c=8f

* DC level only: 1 GOhm is far above the filter impedance at 1 kHz
vlock lock 0 {vlock}
rlock lock vctrl 1e9
iac 0 vctrl dc 0 ac 1

* the follower alone, driven by a voltage
vdrive drive 0 dc {vlock} ac 1
xbias2 en ib_cp2 ib_vco2 ib_buf2 hold2 vdd 0 bias
xmp_cp2 ib_cp2 ib_cp2 vdd vdd sg13_lv_pmos w=16u l=2u
xmp_buf2 ib_buf2 ib_buf2 vdd vdd sg13_lv_pmos w=4u l=1u
xctrl2 drive ib_vco2 hold_low pctl2 vdd 0 vco_ctrl
xcore2 pctl2 vdd vco_ck2 clk_out2 vdd 0 vco_core
xw_pctl2 pctl2 0 cparasitic c=8f

.control
set num_threads=1
ac dec 50 1e3 1e9
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
let hr = real(v(pctl2))
let hi = imag(v(pctl2))
set wr_singlescale
set wr_vecnames
wrdata loop_pm_ac.dat zr zi hr hi
.endc
.end
