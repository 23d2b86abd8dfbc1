lockdet_disable: ready through full disables at four clk_out phases and a short en pulse
.include spice/stop.spice
.include spice/lockdet_pwr.spice

* The detector's output cell sits on the switched rail with its inputs tied to
* it, so ready_raw is high whenever the rail is up, whatever the detector's
* reset does. That is the worst case for the isolation gate.

.param period=20.8333n
.param t0={12*period + 0.5n + 0.05*period}
.param cycle={10*period + period/4}
.param toff=80n
.param tpulse={0.5n + 55.5*period + 1.5n}

* supplies: vddd feeds the header, vddi the stop block and the isolation gate
vsupd vddd 0 {vdd}
vsupi vddi 0 {vdd}

* clk_out from the ring's driver: 50 ps source edges through about the last
* stage's on-resistance into the pin load
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p {period/2 - 50p} {period})
rclk clk_src clk_out 400
xw_clk_out clk_out 0 cparasitic c=5f
xload_clk clk_out 0 cparasitic c=100f

* en through 1 kOhm, 1 ns edges: wake at 5 ns, four full disables a quarter
* period apart in phase, then en low for 15 ns inside one clk_out period, from
* 2 ns after a fall of clk_out
ven en_src 0 pwl(0 0 5n 0 6n {vdd}
+ {t0} {vdd} {t0+1n} 0 {t0+toff} 0 {t0+toff+1n} {vdd}
+ {t0+cycle} {vdd} {t0+cycle+1n} 0 {t0+cycle+toff} 0 {t0+cycle+toff+1n} {vdd}
+ {t0+2*cycle} {vdd} {t0+2*cycle+1n} 0 {t0+2*cycle+toff} 0 {t0+2*cycle+toff+1n} {vdd}
+ {t0+3*cycle} {vdd} {t0+3*cycle+1n} 0 {t0+3*cycle+toff} 0 {t0+3*cycle+toff+1n} {vdd}
+ {tpulse} {vdd} {tpulse+1n} 0 {tpulse+15n} 0 {tpulse+16n} {vdd})
ren en_src en 1k
xw_en en 0 cparasitic c=8f

* hold_raw as the bias gives it: high in sleep, up 40 ns after run falls, down
* 100 ns after a wake
vhr hold_raw_src 0 pwl(0 {vdd} 100n {vdd} 101n 0
+ {t0+40n} 0 {t0+41n} {vdd} {t0+toff+100n} {vdd} {t0+toff+101n} 0
+ {t0+cycle+40n} 0 {t0+cycle+41n} {vdd} {t0+cycle+toff+100n} {vdd} {t0+cycle+toff+101n} 0
+ {t0+2*cycle+40n} 0 {t0+2*cycle+41n} {vdd} {t0+2*cycle+toff+100n} {vdd} {t0+2*cycle+toff+101n} 0
+ {t0+3*cycle+40n} 0 {t0+3*cycle+41n} {vdd} {t0+3*cycle+toff+100n} {vdd} {t0+3*cycle+toff+101n} 0)
rhr hold_raw_src hold_raw 1k
xw_hold_raw hold_raw 0 cparasitic c=3f

xstop en clk_out hold_raw hold run vddi 0 stop
xpwr en run ready_raw ready vddd vddd_sw vddi 0 lockdet_pwr
xlast ready_raw vddd_sw vddd_sw vddd_sw 0 sg13g2_and2_1

* the detector's cells on the rail: their capacitance, and their 23 uA while
* counting as a resistor, so the current falls with the rail
xw_cells vddd_sw 0 cparasitic c=1p
rcells vddd_sw 0 {vdd/23u}

xw_run run 0 cparasitic c=3f
xw_hold hold 0 cparasitic c=18f
xw_raw ready_raw 0 cparasitic c=3f
xload ready 0 cparasitic c=100f

.tran 0.1n {tpulse+200n}
.control
set num_threads=1
save v(en) v(clk_out) v(hold) v(run) v(vddd) v(vddd_sw) v(ready)
run

let vdd_v = v(vddd)[0]
let half = vdd_v / 2
let low = 0.1 * vdd_v
let bad = 0

* en's low spans, split into full disables (over two clk_out periods) and
* short pulses (under one)
let nmax = 20
let tfall = unitvec(nmax) * 0
let trise = unitvec(nmax) * 0
let tend = unitvec(nmax) * 0
let nlow = 0
let more = 1
while more > 0
  let next = nlow + 1
  let t = -1
  meas tran t when v(en)=$&half fall=$&next
  if t < 0
    let more = 0
  else
    let tfall[nlow] = t
    let tr = -1
    let te = -1
    meas tran tr when v(en)=$&half rise=1 td=$&t
    meas tran te when v(en)=$&low rise=1 td=$&t
    if tr < 0 or te < 0
      echo "error: en does not rise after its fall at $&t"
      let bad = 1
      let more = 0
    end
    let trise[nlow] = tr
    let tend[nlow] = te
    let nlow = nlow + 1
    if nlow >= nmax
      let more = 0
    end
  end
end

* clk_out's period from its rises, for the phase of each disable
let tclk1 = -1
let tclk2 = -1
meas tran tclk1 when v(clk_out)=$&half rise=2
meas tran tclk2 when v(clk_out)=$&half rise=12
if tclk1 < 0 or tclk2 < 0
  echo "error: clk_out does not run"
  let bad = 1
end
let tclk = (tclk2 - tclk1) / 10

* Each span: ready must be high 1 ns before en falls, and its highest level
* from 1 ns after the fall until en starts to rise is the figure.
let ready_off_v = -1
let ready_collapse_v = -1
let pulse_ready_v = -1
let pulse_rail_min_pct = 1000
let pulse_hold_v = -1
let disable_rail_mv = -1
let ndisable = 0
let npulse = 0
let k = 0
while k < nlow
  let tf = tfall[k]
  let width = trise[k] - tf
  let t_before = tf - 1e-9
  let t_from = tf + 1e-9
  let t_to = tend[k]
  let before = -1
  let peak = -1
  meas tran before find v(ready) at=$&t_before
  meas tran peak max v(ready) from=$&t_from to=$&t_to
  if before < 0.9 * vdd_v
    echo "error: ready at $&before V, not high, before en falls at $&tf"
    let bad = 1
  end
  if peak < -0.5
    let bad = 1
  end
  if width > 2 * tclk
    let ndisable = ndisable + 1
    if peak > ready_off_v
      let ready_off_v = peak
    end

    * the rail must be down before en rises, or the case is no full disable
    let rail = -1
    meas tran rail find v(vddd_sw) at=$&t_to
    if rail > disable_rail_mv / 1000
      let disable_rail_mv = rail * 1000
    end

    * ready while the rail collapses, from run's fall
    let t_run = -1
    let late = -1
    meas tran t_run when v(run)=$&half fall=1 td=$&tf
    meas tran late max v(ready) from=$&t_run to=$&t_to
    if t_run < 0 or late < -0.5
      let bad = 1
    end
    if late > ready_collapse_v
      let ready_collapse_v = late
    end
    let clk_rise = -1
    meas tran clk_rise when v(clk_out)=$&half rise=1 td=$&tf
    let phase = 100 * (1 - (clk_rise - tf) / tclk)
    echo "disable $&ndisable: en falls at $&phase % of clk_out's period after its rise, ready $&peak V"
  else
    if width > tclk
      echo "error: en low for $&width s, neither a full disable nor a short pulse"
      let bad = 1
    end
    let npulse = npulse + 1
    if peak > pulse_ready_v
      let pulse_ready_v = peak
    end

    * rail and hold during the pulse and for 100 ns after it
    let t_after = trise[k] + 100e-9
    let rail = 1000
    let hold_peak = -1
    meas tran rail min v(vddd_sw) from=$&tf to=$&t_after
    meas tran hold_peak max v(hold) from=$&tf to=$&t_after
    if rail < -0.5 or hold_peak < -0.5
      let bad = 1
    end
    let share = 100 * rail / vdd_v
    if share < pulse_rail_min_pct
      let pulse_rail_min_pct = share
    end
    if hold_peak > pulse_hold_v
      let pulse_hold_v = hold_peak
    end
  end
  let k = k + 1
end
if ndisable < 4 or npulse < 1
  echo "error: $&ndisable full disables and $&npulse short pulses, 4 and 1 expected"
  let bad = 1
end

* A bench that went wrong reads as the worst level, never as a pass.
if bad > 0
  let ready_off_v = vdd_v
  let ready_collapse_v = vdd_v
  let pulse_ready_v = vdd_v
  let pulse_hold_v = vdd_v
  let pulse_rail_min_pct = 0
end
echo "ready_off_v = $&ready_off_v"
echo "ready_collapse_v = $&ready_collapse_v"
echo "disable_rail_mv = $&disable_rail_mv"
echo "pulse_ready_v = $&pulse_ready_v"
echo "pulse_rail_min_pct = $&pulse_rail_min_pct"
echo "pulse_hold_v = $&pulse_hold_v"
.endc
.end
