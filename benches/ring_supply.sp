ring_supply: lowest supply at which the ring on its floor current runs and both dividers toggle

* The run at fast stopped with "timestep too small" at 271 ns. A 1 TOhm shunt on
* every node, 1 pA at 1 V against the lockout's 100 nA, lets it through.
.options rshunt=1e12
.include spice/bias.spice
.include spice/cp.spice
.include spice/lpf.spice
.include spice/vco_ctrl.spice
.include spice/vco_core.spice
.include spice/div4.spice

* The ring, vco_ctrl and div4 sit on their own stepped supply (vring). The bias that
* feeds ib_vco runs from the corner's supply, because its lockout would keep hold
* high below its trip, and the ring is released by its own hold edge instead.
.param vring={vdd}
.param tramp=100u

* corner supply and enable
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
xbias en ib_cp ib_vco ib_buf hold_bias vdd 0 bias
xw_hold_bias hold_bias 0 cparasitic c=40f

* pump with its buffer on the other two outputs, idle at 0.55 V
vlow low 0 0
vhigh high 0 {vdd}
xcp low high low high ib_cp ib_buf en vcp vdd 0 cp
vcp_set vcp_src 0 0.55
rcp_set vcp_src vcp 100k
xlpf_cp vcp en vdd 0 lpf

* ring supply, vctrl held at vss through the discharged filter
vring vring 0 {vring}
rvctrl vctrl 0 10k
xlpf vctrl en vdd 0 lpf

* the ring's hold falls at 20 ns through 1 kOhm
vhold hold_src 0 pwl(0 {vring} 20n {vring} 21n 0)
rhold hold_src hold 1k
xctl vctrl ib_vco hold pctl vring 0 vco_ctrl
xcore pctl hold vco_ck clk_out vring 0 vco_core
xdiv vco_ck hold fb_ck vring 0 div4
xw_hold hold 0 cparasitic c=15f
xw_pctl pctl 0 cparasitic c=8f
xw_vco_ck vco_ck 0 cparasitic c=5f
xw_fb_ck fb_ck 0 cparasitic c=15f
xw_clk_out clk_out 0 cparasitic c=100f

* Second bias with en high on a 100 us ramp from a discharged state, for the
* supply at which its own hold falls. It idles at 0 V during the ring runs.
vramp vramp 0 pwl(0 0 {tramp} {vdd})
rramp vramp vdd_ramp 1
rramp_en vdd_ramp en_ramp 1k
xbias_ramp en_ramp ib_cp_ramp ib_vco_ramp ib_buf_ramp hold_ramp vdd_ramp 0 bias
xmp_cp_ramp ib_cp_ramp ib_cp_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=16u l=2u
xmp_buf_ramp ib_buf_ramp ib_buf_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=4u l=1u
xmp_vco_ramp ib_vco_ramp ib_vco_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=2u l=1u
xw_hold_ramp hold_ramp 0 cparasitic c=40f

.control
set num_threads=1
save v(vco_ck) v(fb_ck) v(clk_out) v(vring) v(hold_ramp) v(vdd_ramp)

* Each supply is tried on a short run first and on a long one if the dividers
* have not toggled twice yet. The long run covers the slow corner, where the ring
* runs at its floor frequency well below 1 MHz near its lowest supply.
set step = 0.5n

* at the corner's supply, for the floor frequency
alterparam tramp=1
set ok = 0
foreach span 1.02u 3.02u
  if $ok = 0
    reset
    tran $step $span 0 $step
    linearize v(vco_ck) v(fb_ck) v(clk_out) v(vring)
    let vhalf = v(vring)[0] / 2
    let ticks = length(time)
    let vco_hi = v(vco_ck) gt vhalf
    let fb_hi = v(fb_ck) gt vhalf
    let out_hi = v(clk_out) gt vhalf
    let vco_rises = mean((vco_hi[1, ticks - 1] - vco_hi[0, ticks - 2]) gt 0) * (ticks - 1)
    let fb_rises = mean((fb_hi[1, ticks - 1] - fb_hi[0, ticks - 2]) gt 0) * (ticks - 1)
    let out_rises = mean((out_hi[1, ticks - 1] - out_hi[0, ticks - 2]) gt 0) * (ticks - 1)
    if fb_rises >= 2 and out_rises >= 2
      set ok = 1
    end
  end
end
if $ok = 0
  echo "ring: dividers idle at the corner's supply"
  quit
end

* floor frequency over the last eight vco_ck periods
let rises = 0
let first = 0
let last = 0
let index = ticks - 2
while index > 0
  if vco_hi[index + 1] > vco_hi[index]
    let rises = rises + 1
    if rises = 1
      let last = time[index]
    end
    if rises = 9
      let first = time[index]
      break
    end
  end
  let index = index - 1
end
if rises < 9
  echo "ring: fewer than nine vco_ck edges at the corner's supply"
  quit
end
let f_floor_mhz = 8 / (last - first) / 1e6
echo "f_floor_mhz = $&f_floor_mhz"

* lockout on the ramp, with the ring held off
alterparam vring=0
alterparam tramp=100u
reset
tran 20n 102u 0 20n uic
let vhalf_ramp = v(vdd_ramp) / 2
let released = v(hold_ramp) lt vhalf_ramp
let last = length(released) - 1
if released[last] = 0
  echo "ramp: hold never fell"
  quit
end

* the last fall of hold
let index = last
while index > 0
  if released[index - 1] = 0
    break
  end
  let index = index - 1
end
let vdd_release_v = v(vdd_ramp)[index]
echo "vdd_release_v = $&vdd_release_v"
set release = "$&vdd_release_v"

* Bisection between vmin and vmax, five points, 12.5 mV resolution. A supply
* passes when fb_ck and clk_out each rise at least twice.
alterparam tramp=1
set low = 0.6
set high = 1.0
repeat 5
  let mid = ($low + $high) / 2
  set mid = "$&mid"
  alterparam vring=$mid
  set ok = 0
  foreach span 1.02u 3.02u
    if $ok = 0
      reset
      tran $step $span 0 $step
      linearize v(fb_ck) v(clk_out)
      let vhalf = $mid / 2
      let ticks = length(time)
      let fb_hi = v(fb_ck) gt vhalf
      let out_hi = v(clk_out) gt vhalf
      let fb_rises = mean((fb_hi[1, ticks - 1] - fb_hi[0, ticks - 2]) gt 0) * (ticks - 1)
      let out_rises = mean((out_hi[1, ticks - 1] - out_hi[0, ticks - 2]) gt 0) * (ticks - 1)
      if fb_rises >= 2 and out_rises >= 2
        set ok = 1
      end
    end
  end
  echo "ring at $mid V: fb_ck $&fb_rises, clk_out $&out_rises"
  if $ok = 1
    set high = $mid
  else
    set low = $mid
  end
end
let ring_min_v = $high
echo "ring_min_v = $&ring_min_v"
let release_margin_v = $release - $high
echo "release_margin_v = $&release_margin_v"
.endc
.end
