ring_supply: lowest supply at which the ring on its floor current runs and both dividers toggle

* Ring runs stopped with "timestep too small" at nodes that sit at a rail with
* almost no current (en, xbias.enb), at fast and, once vco_ctrl had grown, at tt,
* slow and fast_wcs, each time at another instant. A 1 TOhm shunt on every node
* (1 pA at 1 V against the lockout's 100 nA) and a 10 pA absolute current
* tolerance let every such case through.
.options rshunt=1e12 abstol=1e-11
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
.param tramp=100u tknee=5u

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
* supply at which its own hold falls. It idles at 0 V during the ring runs. The
* ramp reaches 0.5 V in 5 us, well below the lowest trip at any corner (0.74 V at
* fast_wcs), and rises at the 100 us ramp's rate from there.
vramp vramp 0 pwl(0 0 {tknee} 0.5 {tknee + (vdd - 0.5) * tramp / vdd} {vdd})
rramp vramp vdd_ramp 1
rramp_en vdd_ramp en_ramp 1k
xbias_ramp en_ramp ib_cp_ramp ib_vco_ramp ib_buf_ramp hold_ramp vdd_ramp 0 bias
xmp_cp_ramp ib_cp_ramp ib_cp_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=16u l=2u
xmp_buf_ramp ib_buf_ramp ib_buf_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=4u l=1u
xmp_vco_ramp ib_vco_ramp ib_vco_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=2u l=1u
xw_hold_ramp hold_ramp 0 cparasitic c=40f

.control
set num_threads=1

* A ring run pauses at each of these times and ends at the first pause where both
* dividers have risen twice, and at the corner's supply vco_ck nine times. It
* goes on to 3 us for the slow corner, where the ring runs well below 1 MHz near
* its lowest supply. The 2 ns step limit only matters while the ring is idle.
set pauses = ( 0.2u 0.25u 0.3u 0.35u 0.4u 0.45u 0.5u 0.55u 0.6u 0.65u 0.7u 0.75u 0.8u 0.9u 1.0u 1.25u 1.5u 2.0u 2.5u )

* Run 0 is at the corner's supply, for the floor frequency. Runs 1 to 5 bisect
* between 0.6 and 1.0 V to 12.5 mV. Loop state is kept in set variables, because
* vectors do not outlive the plot of the run that made them.
alterparam tramp=1
alterparam tknee=1
set low = 0.6
set high = 1.0
foreach run 0 1 2 3 4 5
  if $run > 0
    let mid = ($low + $high) / 2
    set mid = "$&mid"
    alterparam vring=$mid
  end
  delete all
  save v(vco_ck) v(fb_ck) v(clk_out) v(vring)
  reset
  foreach pause $pauses
    stop when time = $pause
  end
  tran 0.5n 3.02u 0 2n

  let ok = 0
  let segment = 0
  while segment < 20
    let vhalf = v(vring)[0] / 2
    let ticks = length(time)
    let vco_hi = v(vco_ck) gt vhalf
    let fb_hi = v(fb_ck) gt vhalf
    let out_hi = v(clk_out) gt vhalf
    let vco_rises = mean((vco_hi[1, ticks - 1] - vco_hi[0, ticks - 2]) gt 0) * (ticks - 1)
    let fb_rises = mean((fb_hi[1, ticks - 1] - fb_hi[0, ticks - 2]) gt 0) * (ticks - 1)
    let out_rises = mean((out_hi[1, ticks - 1] - out_hi[0, ticks - 2]) gt 0) * (ticks - 1)
    let toggled = (fb_rises gt 1.5) and (out_rises gt 1.5)
    if $run = 0
      let toggled = toggled and (vco_rises gt 8.5)
    end
    if toggled
      let ok = 1
      break
    end
    if time[ticks - 1] gt 3.01u
      break
    end
    resume
    let segment = segment + 1
  end
  let stopped_us = time[ticks - 1] * 1e6
  if ok = 0 and stopped_us lt 3.01
    echo "ring run stopped early at $&stopped_us us"
    quit
  end

  if $run = 0
    if ok = 0
      echo "ring: dividers idle at the corner's supply"
      quit
    end

    * Floor frequency over the last four vco_ck periods. The first four are
    * skipped, because at slow they run up to 15% long while pctl settles.
    let rises = 0
    let first = 0
    let last = 0
    let index = ticks - 2
    while index >= 0
      if vco_hi[index + 1] > vco_hi[index]
        let rises = rises + 1
        let vco_a = v(vco_ck)[index]
        let vco_b = v(vco_ck)[index + 1]
        let crossing = time[index] + (time[index + 1] - time[index]) * (vhalf - vco_a) / (vco_b - vco_a)
        if rises = 1
          let last = crossing
        end
        if rises = 5
          let first = crossing
          break
        end
      end
      let index = index - 1
    end
    let f_floor_mhz = 4 / (last - first) / 1e6
    echo "f_floor_mhz = $&f_floor_mhz"
    let ramp_end = 7u + (1 - 0.5 / (2 * vhalf)) * 100u
    set ramp_end = "$&ramp_end"
  else
    echo "ring at $mid V: fb_ck $&fb_rises, clk_out $&out_rises at $&stopped_us us"
    if ok = 1
      set high = $mid
    else
      set low = $mid
    end
  end
end
echo "ring_min_v = $high"

* Lockout on the ramp, with the ring held off. Keep the 20 ns step limit: with
* 100 ns ngspice stalled at the lockout's snap at slow.
delete all
save v(hold_ramp) v(vdd_ramp)
alterparam vring=0
alterparam tramp=100u
alterparam tknee=5u
reset
tran 20n $ramp_end 0 20n uic
let ramp_short = time[length(time) - 1] lt ($ramp_end - 0.1u)
if ramp_short
  echo "ramp run stopped early"
  quit
end
let margin_ramp = v(hold_ramp) - v(vdd_ramp) / 2
let last = length(margin_ramp) - 1
if margin_ramp[last] ge 0
  echo "ramp: hold never fell"
  quit
end

* the last fall of hold
let index = last
while index > 0
  if margin_ramp[index - 1] ge 0
    break
  end
  let index = index - 1
end
let share = margin_ramp[index - 1] / (margin_ramp[index - 1] - margin_ramp[index])
let vdd_release_v = v(vdd_ramp)[index - 1] + share * (v(vdd_ramp)[index] - v(vdd_ramp)[index - 1])
echo "vdd_release_v = $&vdd_release_v"
let release_margin_v = vdd_release_v - $high
echo "release_margin_v = $&release_margin_v"
.endc
.end
