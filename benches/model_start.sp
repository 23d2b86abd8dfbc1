model_start: en rising to hold falling and to the ring's first edge on its floor current
* corner, cells and the run length tstop, written by tools/pll_lock.py
.include model_start.inc

* eased from the include's reltol; the edges still set the step below 100 ps
.options reltol=1e-3

* supply; en rises at 20 ns through 1 kOhm with a 1 ns edge
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en 1k
xw_en en 0 cparasitic c=8f

* bias, stop and ring as in the macro
xbias run ib_cp ib_vco ib_buf hold_raw vdd 0 bias
xstop en clk_out hold_raw hold run vdd 0 stop
xctrl vctrl ib_vco hold pctl vdd 0 vco_ctrl
xcore pctl hold vco_ck clk_out vdd 0 vco_core
xdiv vco_ck hold fb_ck vdd 0 div4
xw_run run 0 cparasitic c=3f
xw_hold_raw hold_raw 0 cparasitic c=3f
xw_hold hold 0 cparasitic c=15f
xw_vco_ck vco_ck 0 cparasitic c=5f
xw_pctl pctl 0 cparasitic c=8f
xload clk_out 0 cparasitic c=100f
xw_fb fb_ck 0 cparasitic c=10f
xw_ib_vco ib_vco 0 cparasitic c=5f

* the filter is discharged at enable and the pump's first pulses stay below
* the floor's knee, so vctrl is held at vss
rctrl vctrl 0 1k

* pump inputs of the bias into their real first devices
xmp_cp ib_cp ib_cp vdd vdd sg13_lv_pmos w=16u l=2u
xmp_buf ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u

.tran 50p {tstop} 0 100p

.control
set num_threads=1
set filetype=binary
save v(en) v(hold) v(vco_ck)
run
write model_start.raw v(en) v(hold) v(vco_ck)
.endc
.end
