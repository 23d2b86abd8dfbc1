lockdet_pwr: detector rail switched on, detector leaving reset and counting
.include spice/refbuf.spice
.include spice/lockdet_pwr.spice
.include build/lockdet/lockdet.spice

* reltol eased from 1e-4 for this deck: a quarter fewer time points at slow, with
* the drop, rail-up and power-up figures moving by 0.02 mV, 0.01 ns and 0.005 mV.
* 1e-3, or a maximum step of 0.5 or 1 ns, ended the run with a time step too small.
.options reltol=3e-4

* supplies: vddd feeds the header, vddi the isolation gate, vdd the clock drivers
vsupd vddd 0 {vdd}
vsupi vddi 0 {vdd}
vsup vdd 0 {vdd}

* en rises at 5 ns. hold falls 40 ns later, before the 100 ns or more that the bias
* and stop blocks take, so that the run reaches the counting phase sooner.
ven en_src 0 pwl(0 0 5n 0 6n {vdd})
ren en_src en 1k
vhold hold_src 0 pwl(0 {vdd} 45n {vdd} 46n 0)
rhold hold_src hold 1k

* reference and a feedback clock 3 ns later, each through 50 ohm and a refbuf
vref ref_src 0 pulse(0 {vdd} 2n 1n 1n 19.833n 41.667n)
rref ref_src ref_in 50
xref ref_in en ref_ck vdd 0 refbuf
vfb fb_src 0 pulse(0 {vdd} 5n 1n 1n 19.833n 41.667n)
rfb fb_src fb_in 50
xfb fb_in en fb_ck vdd 0 refbuf

* run tied to en: the header follows en here as it follows run in the macro
xpwr en en ready_raw ready vddd vddd_sw vddi 0 lockdet_pwr
xdet ref_ck fb_ck hold en ready_raw vddd_sw 0 lockdet
xw_ref ref_ck 0 cparasitic c=8f
xw_fb fb_ck 0 cparasitic c=8f
xw_hold hold 0 cparasitic c=18f
xw_raw ready_raw 0 cparasitic c=3f
xload ready 0 cparasitic c=100f

.control
set num_threads=1
save v(en) v(hold) v(vddd) v(vddd_sw) v(ready) v(xdet.ref_toggle) i(vsupd)
op
tran 0.2n 280n

let vdd_v = v(vddd)[0]
let half = vdd_v / 2
let rail_level = 0.95 * vdd_v
let drop = v(vddd) - v(vddd_sw)

* rail up, from en at half supply
meas tran t_en when v(en)=$&half rise=1
meas tran t_rail when v(vddd_sw)=$&rail_level rise=1
let rail_up_ns = (t_rail - t_en) * 1e9
echo "rail_up_ns = $&rail_up_ns"

* ready stays low while the rail comes up and hold is high
meas tran ready_up max v(ready) from=0 to=45n
echo "ready_powerup_v = $&ready_up"

* The ref domain leaves reset on the second falling ref_ck edge after hold falls
* (106 ns); ref_toggle then rises on every second falling edge.
meas tran t_counting when v(xdet.ref_toggle)=$&half rise=2 from=100n
let counting_ns = (t_counting - 45e-9) * 1e9
echo "counting_ns = $&counting_ns"

* drop and current averaged over each of four reference periods from 110 ns
let period = 41.667e-9
let drop_max = -1
let current_max = -1
let current_sum = 0
let k = 0
while k < 4
  let t_from = 110e-9 + k * period
  let t_to = t_from + period
  let drop_k = -1
  let current_k = 1
  meas tran drop_k avg drop from=$&t_from to=$&t_to
  meas tran current_k avg i(vsupd) from=$&t_from to=$&t_to
  if drop_k < 0
    echo "error: no drop in period $&k"
    quit 1
  end
  if current_k > 0
    echo "error: no supply current in period $&k"
    quit 1
  end
  if drop_k > drop_max
    let drop_max = drop_k
  end
  if -current_k > current_max
    let current_max = -current_k
  end
  let current_sum = current_sum - current_k
  let k = k + 1
end
let drop_mv = drop_max * 1000
let i_peak_ua = current_max * 1e6
let i_avg_ua = current_sum / 4 * 1e6
meas tran droop_max max drop from=110n to=276.668n
let droop_mv = droop_max * 1000
echo "drop_mv = $&drop_mv"
echo "droop_mv = $&droop_mv"
echo "i_peak_ua = $&i_peak_ua"
echo "i_avg_ua = $&i_avg_ua"
.endc
.end
