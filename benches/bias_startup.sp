bias_startup: bias block with en high on a 100 us supply ramp from a discharged state
.include spice/bias.spice
.include spice/cp.spice
.include spice/lpf.spice
.include spice/vco_ctrl.spice

* Runs, chosen by alterparam: the 100 us ramp (the rows' run), a slow fall for the
* lockout's falling trip, the ramp with the core forced to zero and to a tenth of its
* current, and en rising on a supply settled inside the hysteresis band.
.param vtop={vdd} tramp=100u tdown=1 vbottom={vdd}
.param rtie=1k rstep=1e12 ten=1
.param rforce=1e12 irep=1p

* The slow corner's supply tops out at exactly 1.08 V, so v(vdd) is taken at the
* source. Behind the 1 ohm the block sits 30 uV lower and would never cross 1.08 V.
vsup vdd 0 pwl(0 0 {tramp} {vtop} {tramp + tdown} {vbottom})
rsup vdd vdd_bias 1

* en tied high through 1 kOhm, or stepped on a settled supply
ren vdd_bias en {rtie}
ven en_src 0 pwl(0 0 {ten} 0 {ten + 1n} {vtop})
rstep en_src en {rstep}

xbias en ib_cp ib_vco ib_buf hold vdd_bias 0 bias
xw_hold hold 0 cparasitic c=40f

* The pump and its buffer take ib_cp and ib_buf through their own input devices,
* idle, with vctrl held near the lock point through the filter. ib_cp is measured
* at the pump's pin.
vsense ib_cp_pump ib_cp 0
vlow low 0 0
rup up low 1k
rdn dn low 1k
rupb upb vdd_bias 1k
rdnb dnb vdd_bias 1k
xcp up upb dn dnb ib_cp_pump ib_buf en vctrl vdd_bias 0 cp
vset set_src 0 pwl(0 0 {tramp} {0.46 * vtop})
rset set_src vctrl 100k
xlpf vctrl en vdd_bias 0 lpf

* vco_ctrl takes ib_vco, released by hold, with the four ring control gates on pctl
xctl vctrl ib_vco hold pctl vdd_bias 0 vco_ctrl
xring1 0 pctl vdd_bias vdd_bias sg13_lv_pmos w=4.5u l=0.5u
xring2 0 pctl vdd_bias vdd_bias sg13_lv_pmos w=4.5u l=0.5u
xring3 0 pctl vdd_bias vdd_bias sg13_lv_pmos w=4.5u l=0.5u
xring4 0 pctl vdd_bias vdd_bias sg13_lv_pmos w=4.5u l=0.5u

* Core forcing, open in the rows' run. The core's gate line is driven through 1 ohm to
* a copy of the core's PMOS carrying irep: about 1 pA for a core held at zero, 0.25 uA
* for a tenth of its 2.5 uA.
xmp_replica replica replica vdd_bias vdd_bias sg13_lv_pmos w=5u l=1u
irep replica 0 {irep}
eforce force 0 replica 0 1
rforce force xbias.pgate {rforce}

.control
set num_threads=1
save v(en) v(vdd) v(hold) i(vsense) v(xbias.supply_ok)

* rows' run: every node starts at 0 V
tran 20n 102u 0 20n uic
if time[length(time) - 1] < 101.9u
  echo "ramp run stopped early"
  quit
end
let ib = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata bias.dat v(en) v(vdd) v(hold) ib

* supply at the last rise of supply_ok
let ok = v(xbias.supply_ok) gt (v(vdd) / 2)
let index = length(ok) - 1
if ok[index] = 0
  echo "supply_ok low at the end of the ramp"
  quit
end
while index > 0
  if ok[index - 1] = 0
    break
  end
  let index = index - 1
end
let vdd_ok_v = v(vdd)[index]
echo "vdd_ok_v = $&vdd_ok_v"
set rise = "$&vdd_ok_v"

* Falling trip, from 1.2 V down to 0.5 V in 100 us. The way up takes 100 us as well,
* because a faster ramp through the trip stalls ngspice at the snap in some samples.
alterparam vtop=1.2
alterparam tdown=100u
alterparam vbottom=0.5
reset
tran 20n 202u 0 20n uic
if time[length(time) - 1] < 201.9u
  echo "falling run stopped early"
  quit
end
let ok = v(xbias.supply_ok) gt (v(vdd) / 2)
let index = length(ok) - 1
if ok[index] = 1
  echo "supply_ok still high at 0.5 V"
  quit
end
while index > 0
  if ok[index - 1] = 1
    break
  end
  let index = index - 1
end
let vdd_fall_v = v(vdd)[index]
echo "vdd_fall_v = $&vdd_fall_v"
let hysteresis_mv = ($rise - vdd_fall_v) * 1000
echo "hysteresis_mv = $&hysteresis_mv"
set fall = "$&vdd_fall_v"

* the ramp with the core forced to zero, then to a tenth
alterparam vtop={vdd}
alterparam tdown=1
alterparam vbottom={vdd}
alterparam rforce=1
foreach current 1p 0.25u
  alterparam irep=$current
  reset
  tran 20n 102u 0 20n uic
  if time[length(time) - 1] < 101.9u
    echo "forced-core run stopped early"
    quit
  end
  let ok = v(xbias.supply_ok) gt (v(vdd) / 2)
  let index = length(ok) - 1
  let trip = 0
  if ok[index] = 1
    while index > 0
      if ok[index - 1] = 0
        break
      end
      let index = index - 1
    end
    let trip = v(vdd)[index]
  end
  if $current = 1p
    echo "vdd_ok_zero_core_v = $&trip"
    set zero = "$&trip"
  else
    echo "vdd_ok_low_core_v = $&trip"
    set low = "$&trip"
  end
end
let core_shift_mv = 1000 * max(abs($zero - $rise), abs($low - $rise))
echo "core_shift_mv = $&core_shift_mv"

* en rising on a supply settled halfway into the hysteresis band
let band = ($rise + $fall) / 2
set band = "$&band"
alterparam rforce=1e12
alterparam irep=1p
alterparam vtop=$band
alterparam vbottom=$band
alterparam tramp=1u
alterparam rtie=1e12
alterparam rstep=1k
alterparam ten=3u
reset
tran 1n 5u 0 1n uic
if time[length(time) - 1] < 4.99u
  echo "in-band run stopped early"
  quit
end
let after = time gt 3u
let fell = after * (v(hold) lt (v(vdd) / 2))
let inband_release = vecmax(fell)
echo "vdd_inband_v = $band"
echo "inband_release = $&inband_release"
.endc
.end
