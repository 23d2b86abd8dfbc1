lockdet_pulse: the detector as logic through a short en pulse while locked
* corner, cells and the detector's includes, written by tools/lockdet_pulse.py
.include lockdet_pulse.inc

* A short pulse leaves hold low, so the detector must clear itself on en and
* count five good windows again before ready returns.

.param period=20.8333n
.param tpulse={0.5n + 115.5*period + 1.5n}

* supplies: vddd feeds the header, vddi the stop block and the isolation gate
vsupd vddd 0 {vdd}
vsupi vddi 0 {vdd}

* ideal locked clocks: ref_ck and fb_ck at 24 MHz, fb_ck 200 ps late, and
* clk_out at 48 MHz through about its driver's on-resistance
vref ref_ck 0 pulse(0 {vdd} 2n 100p 100p {period - 100p} {2*period})
vfb fb_ck 0 pulse(0 {vdd} 2.2n 100p 100p {period - 100p} {2*period})
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p {period/2 - 50p} {period})
rclk clk_src clk_out 400
xw_clk_out clk_out 0 cparasitic c=5f
xload_clk clk_out 0 cparasitic c=100f

* en through 1 kOhm, 1 ns edges: wake at 5 ns, then low for 15 ns from 2 ns
* after a fall of clk_out, once ready is up
ven en_src 0 pwl(0 0 5n 0 6n {vdd} {tpulse} {vdd} {tpulse+1n} 0 {tpulse+15n} 0 {tpulse+16n} {vdd})
ren en_src en 1k
xw_en en 0 cparasitic c=8f

* hold_raw as the bias gives it after a wake
vhr hold_raw_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rhr hold_raw_src hold_raw 1k
xw_hold_raw hold_raw 0 cparasitic c=3f

xstop en clk_out hold_raw hold run vddi 0 stop
xpwr en run ready_raw ready vddd vddd_sw vddi 0 lockdet_pwr
xdet ref_ck fb_ck hold en ready_raw vddd_sw 0 lockdet

* the detector's cells on the rail, as in lockdet_disable
xw_cells vddd_sw 0 cparasitic c=1p
rcells vddd_sw 0 {vdd/23u}

xw_run run 0 cparasitic c=3f
xw_hold hold 0 cparasitic c=18f
xw_raw ready_raw 0 cparasitic c=3f
xload ready 0 cparasitic c=100f

.tran 0.1n {tpulse+2.6u}
.control
set num_threads=1
* as in pll_lock: the bridges would lower trtol for the whole circuit
set xtrtol=7
save v(vddd) v(en) v(hold) v(ready)
run

let vdd_v = v(vddd)[0]
let half = vdd_v / 2
let low = 0.1 * vdd_v

* the pulse, from en's fall through half supply until it starts to rise
let tf = -1
let tr = -1
let te = -1
meas tran tf when v(en)=$&half fall=1
meas tran tr when v(en)=$&half rise=1 td=$&tf
meas tran te when v(en)=$&low rise=1 td=$&tf

* ready up before the pulse, low through it, and up again only after
* five windows of eight reference cycles
let t_up = -1
let before = -1
let t_before = tf - 1e-9
let t_from = tf + 1e-9
meas tran t_up when v(ready)=$&half rise=1
meas tran before find v(ready) at=$&t_before
let peak = -1
let hold_peak = -1
let t_again = -1
meas tran peak max v(ready) from=$&t_from to=$&te
meas tran t_again when v(ready)=$&half rise=1 td=$&tf
meas tran hold_peak max v(hold) from=$&tf to=$&t_again
if t_up < 0 or t_up > tf or before < 0.9 * vdd_v
  echo "error: ready is not high before the pulse"
end
if t_again < tr
  echo "error: ready does not rise again after the pulse"
end
let ready_rise_us = t_up * 1e6
let pulse_ready_mv = peak * 1000
let pulse_hold_mv = hold_peak * 1000
let ready_low_us = (t_again - tr) * 1e6
echo "ready_rise_us = $&ready_rise_us"
echo "pulse_ready_mv = $&pulse_ready_mv"
echo "pulse_hold_mv = $&pulse_hold_mv"
echo "ready_low_us = $&ready_low_us"
.endc
.end
