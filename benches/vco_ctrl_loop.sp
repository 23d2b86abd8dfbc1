* vco_ctrl_loop: loop gain of the V-to-I amplifier with the ring's control gates as its load
.include spice/bias.spice
.include spice/vco_ctrl.spice
.include spice/vco_core.spice

* supplies and enable, the bias's pump outputs into their real first devices
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_cp ib_vco ib_buf hold_bias vdd 0 bias
xmp_cp ib_cp ib_cp vdd vdd sg13_lv_pmos w=16u l=2u
xmp_buf ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u

* vco_ctrl running, the ring held in reset as its load. A running ring has no DC
* operating point, and in reset its control devices are in triode, which loads
* pctl a little more.
vrun run 0 0
vreset reset 0 {vdd}
vin vctrl 0 dc 0.55 ac 1
xctrl vctrl ib_vco run pctl vdd 0 vco_ctrl
xcore pctl reset vco_ck clk_out vdd 0 vco_core
xw_pctl pctl 0 cparasitic c=8f
xload clk_out 0 cparasitic c=100f

* The loop runs from the amplifier through pctl and the reference device to
* node_a, the amplifier's other input, and has no net of its own to break. While
* vctrl alone drives the first input (above the floor and inside the input
* range), T = node_a / vctrl is L / (1 + L), so tools/loopgain.py takes the loop
* gain as T / (1 - T) and refuses levels where T at DC is not a follower's.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 0.3 0.35 0.45 0.55 0.65 0.75 0.85 0.95
  alter vin dc = $level
  ac dec 50 1e4 10e9
  let ratio = v(xctrl.node_a) / v(vctrl)
  let lr = real(ratio)
  let li = imag(ratio)
  wrdata vco_ctrl_loop_{$level}.dat lr li
end
.endc
.end
