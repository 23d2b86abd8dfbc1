cp_match: pump up and down current of one mismatch sample at vctrl = 0.55 V
.include spice/cp.spice
.include spice/bias.spice

* vctrl is held at 0.55 V, the typical corner's lock point (loop_pm prints 0.549 V)
.param vhold=0.55

* supplies and enable
vsup vdd 0 {vdd}
ven en 0 {vdd}

* switch drives through a gate-like source impedance, up first
vup up_src 0 {vdd}
vupb upb_src 0 0
vdn dn_src 0 0
vdnb dnb_src 0 {vdd}
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k

* real bias block, its other outputs into their real first devices
xbias en ib_cp ib_vco ib_buf hold vdd 0 bias
xmp_vco ib_vco ib_vco vdd vdd sg13_lv_pmos w=2u l=1u
xcp up upb dn dnb ib_cp ib_buf en vctrl vdd 0 cp
vforce force 0 {vhold}
vmeas force vctrl 0

.control
set num_threads=1
op
let icp_up = -i(vmeas)
alter vup dc = 0
alter vupb dc = v(vdd)
alter vdn dc = v(vdd)
alter vdnb dc = 0
op
let icp_dn = i(vmeas)
let icp_up = op1.icp_up
let mean = (icp_up + icp_dn) / 2
let mismatch_pct = 100 * (icp_up - icp_dn) / mean
let icp_up_ua = icp_up * 1e6
let icp_dn_ua = icp_dn * 1e6
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
