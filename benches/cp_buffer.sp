* cp_buffer: loop gain of the pump's dummy-node buffer, and the pump current
.include spice/cp.spice
.include spice/bias.spice
.include spice/lpf.spice

* supplies and enable
vsup vdd 0 {vdd}
ven en 0 {vdd}

* pump switch drives, through a gate-like source impedance
vlow low 0 0
vhigh high 0 {vdd}
rup up low 1k
rupb upb high 1k
rdn dn low 1k
rdnb dnb high 1k

* buffer with its loop broken between the output and the inverting input
* The pump is idle (up and dn low), so both sources stay on the dummy node as in lock.
xbias en ib_cp ib_vco ib_buf hold vdd 0 bias
xmp_vco ib_vco ib_vco vdd vdd sg13_lv_pmos w=2u l=1u
xpump up upb dn dnb ib_cp en vctrl dummy vdd 0 cp_pump
xbuf vctrl feedback dummy ib_buf en vdd 0 cp_ota
lbreak dummy feedback 1e6
cbreak feedback drive 1e3
vdrive drive 0 dc 0 ac 1

* vctrl held at 0.6 V through the loop filter
vhold hold 0 0.6
rhold hold vctrl 1meg
xlpf vctrl en vdd 0 lpf
xwire vctrl 0 cparasitic c=20f

* whole pump with up, then dn, held on into vctrl = 0.6 V
xbias_up en ib_cp_up ib_vco_up ib_buf_up hold_up vdd 0 bias
xmp_vco_up ib_vco_up ib_vco_up vdd vdd sg13_lv_pmos w=2u l=1u
xcp_up high low low high ib_cp_up ib_buf_up en vctrl_up vdd 0 cp
vmeas_up vctrl_up hold 0
xbias_dn en ib_cp_dn ib_vco_dn ib_buf_dn hold_dn vdd 0 bias
xmp_vco_dn ib_vco_dn ib_vco_dn vdd vdd sg13_lv_pmos w=2u l=1u
xcp_dn low high high low ib_cp_dn ib_buf_dn en vctrl_dn vdd 0 cp
vmeas_dn vctrl_dn hold 0

.control
set num_threads=1
save v(dummy) v(feedback) v(vctrl) i(vmeas_up) i(vmeas_dn)

* pump current
op
let icp_up = i(vmeas_up)*1e6
let icp_dn = -i(vmeas_dn)*1e6
echo "icp_up_ua = $&icp_up"
echo "icp_dn_ua = $&icp_dn"

* loop gain
ac dec 50 1e3 10e9
let loop = -v(dummy)/v(feedback)
let mag = db(loop)
let ph = 180/pi*cph(loop)
meas ac ugf when mag=0 fall=1
meas ac phase find ph at=ugf
let pm = 180 + phase
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
