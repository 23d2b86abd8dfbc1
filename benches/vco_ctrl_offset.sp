* vco_ctrl_offset: ring control current at one vctrl, one mismatch sample a run
.include spice/bias.spice
.include spice/vco_ctrl.spice

* vctrl, the ring's top node below vdd while it runs, and the nominal ring's
* tuning line at this corner near vctrl, f = f0_mhz + mhz_per_ua * ictl_ua
* (mhz_per_ua = 0 prints no frequency)
.param vctrl=0.35
.param top_drop=0.3
.param f0_mhz=0
.param mhz_per_ua=0

* supplies and enable, the bias's pump outputs into their real first devices
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_cp ib_vco ib_buf hold_bias vdd 0 bias
xmp_cp ib_cp ib_cp vdd vdd sg13_lv_pmos w=16u l=2u
xmp_buf ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u

* vco_ctrl running at vctrl
vrun run 0 0
vin vctrl 0 {vctrl}
xctrl vctrl ib_vco run pctl vdd 0 vco_ctrl

* Copies of the ring's control devices (xmp_c1 and xmp_c2 of both vco_core
* cells, one instance each so that each draws its own mismatch), drains held
* at the running ring's mean top-node voltage. A running ring has no
* operating point, and in reset these devices carry no current.
vtop top_src 0 {vdd - top_drop}
vmeas top_src top 0
xmp_c1a top pctl vdd vdd sg13_lv_pmos w=4.5u l=0.5u
xmp_c2a top pctl vdd vdd sg13_lv_pmos w=4.5u l=0.5u
xmp_c1b top pctl vdd vdd sg13_lv_pmos w=4.5u l=0.5u
xmp_c2b top pctl vdd vdd sg13_lv_pmos w=4.5u l=0.5u
xw_pctl pctl 0 cparasitic c=8f

* carry the tuning line into the control block
vscale scale 0 {mhz_per_ua}
vintercept intercept 0 {f0_mhz}

.control
set num_threads=1
op
let ictl_ua = -i(vmeas) * 1e6
let offset_mv = (v(xctrl.node_a) - v(vctrl)) * 1e3
echo "ictl_ua = $&ictl_ua"
echo "offset_mv = $&offset_mv"
let scale = v(scale)
if scale > 0
  let f_mhz = v(intercept) + scale * ictl_ua
  echo "f_mhz = $&f_mhz"
end
.endc
.end
