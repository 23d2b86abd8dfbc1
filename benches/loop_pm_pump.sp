loop_pm_pump: pump up and down current at the lock point and either side of it
* corner, cells, the lock point vlock and the offset headroom either side of it,
* written by tools/loop_pm.py
.include loop_pm_pump.inc

* supplies and enable
vsup vdd 0 {vdd}
vhi hi 0 {vdd}
ven en 0 {vdd}

* up on in one pump, down on in the other, each with its own bias
xbias_u en ib_cp_u ib_vco_u ib_buf_u hold_u vdd 0 bias
xbias_d en ib_cp_d ib_vco_d ib_buf_d hold_d vdd 0 bias
xmp_vco_u ib_vco_u ib_vco_u vdd vdd sg13_lv_pmos w=2u l=1u
xmp_vco_d ib_vco_d ib_vco_d vdd vdd sg13_lv_pmos w=2u l=1u
rup_u hi up_u 1k
rupb_u 0 upb_u 1k
rdn_u 0 dn_u 1k
rdnb_u hi dnb_u 1k
rup_d 0 up_d 1k
rupb_d hi upb_d 1k
rdn_d hi dn_d 1k
rdnb_d 0 dnb_d 1k
xcp_u up_u upb_u dn_u dnb_u ib_cp_u ib_buf_u en vctrl_u vdd 0 cp
xcp_d up_d upb_d dn_d dnb_d ib_cp_d ib_buf_d en vctrl_d vdd 0 cp

* vctrl forced at vlock, then headroom below and above it
vlock lock 0 {vlock}
vside side 0 0
eoffset force lock side 0 {headroom}
vmeas_u force vctrl_u 0
vmeas_d force vctrl_d 0

.control
set num_threads=1
dc vside -1 1 1
let up = -i(vmeas_u)
let down = i(vmeas_d)
let icp_up_low_a = up[0]
let icp_up_a = up[1]
let icp_up_high_a = up[2]
let icp_dn_low_a = down[0]
let icp_dn_a = down[1]
let icp_dn_high_a = down[2]
print icp_up_low_a icp_up_a icp_up_high_a icp_dn_low_a icp_dn_a icp_dn_high_a
.endc
.end
