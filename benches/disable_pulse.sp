disable_pulse: shortest clk_out pulse with en dropped at nine phases of clk_out
.include spice/bias.spice
.include spice/stop.spice
.include spice/pfd.spice
.include spice/vco_ctrl.spice
.include spice/vco_core.spice
.include spice/div4.spice

* Every cycle wakes the macro from sleep and the restart repeats, so delaying
* each disable by one more step walks it through more than a clk_out period.
* The ring starts later at 1.08 V, so the slow corner gets a longer on time.
.param t0=20n twarm=60n step=3.2n toff=100n
.param ton={vdd < 1.1 ? 290n : 140n}
.param t1={t0+twarm+ton+toff+9*step}
.param tc={ton+toff+9*step}

vsup vdd 0 {vdd}

* en through 1 kOhm, 1 ns edges
ven en_src 0 pwl(0 0 {t0} 0
+ {t0+1n} {vdd} {t0+twarm+ton} {vdd}
+ {t0+twarm+ton+1n} 0 {t1+0*tc} 0
+ {t1+0*tc+1n} {vdd} {t1+0*tc+ton+1*step} {vdd}
+ {t1+0*tc+ton+1*step+1n} 0 {t1+1*tc} 0
+ {t1+1*tc+1n} {vdd} {t1+1*tc+ton+2*step} {vdd}
+ {t1+1*tc+ton+2*step+1n} 0 {t1+2*tc} 0
+ {t1+2*tc+1n} {vdd} {t1+2*tc+ton+3*step} {vdd}
+ {t1+2*tc+ton+3*step+1n} 0 {t1+3*tc} 0
+ {t1+3*tc+1n} {vdd} {t1+3*tc+ton+4*step} {vdd}
+ {t1+3*tc+ton+4*step+1n} 0 {t1+4*tc} 0
+ {t1+4*tc+1n} {vdd} {t1+4*tc+ton+5*step} {vdd}
+ {t1+4*tc+ton+5*step+1n} 0 {t1+5*tc} 0
+ {t1+5*tc+1n} {vdd} {t1+5*tc+ton+6*step} {vdd}
+ {t1+5*tc+ton+6*step+1n} 0 {t1+6*tc} 0
+ {t1+6*tc+1n} {vdd} {t1+6*tc+ton+7*step} {vdd}
+ {t1+6*tc+ton+7*step+1n} 0 {t1+7*tc} 0
+ {t1+7*tc+1n} {vdd} {t1+7*tc+ton+8*step} {vdd}
+ {t1+7*tc+ton+8*step+1n} 0)
ren en_src en 1k

* blocks as wired in pll.spice, less refbuf and the pump
xbias run ib_cp ib_vco ib_buf hold_raw vdd 0 bias
xstop en clk_out hold_raw hold run vdd 0 stop
xpfd ref_ck fb_ck hold up upb dn dnb vdd 0 pfd
xvco_ctrl vctrl ib_vco hold pctl vdd 0 vco_ctrl
xvco_core pctl hold vco_ck clk_out vdd 0 vco_core
xdiv4 vco_ck hold fb_ck vdd 0 div4

* vctrl near the lock point on the filter's C2 alone. It rises before the first
* enable, so the operating point has the filter discharged.
vlock vlock_src 0 pwl(0 0 2n 0 3n 0.55)
rlock vlock_src vctrl 1k
xc2 vctrl 0 cap_cmim w=25.8u l=25.8u

* ref_ck idles low as refbuf's does with en low, the pump's switches and
* reference diodes load the PFD and the bias
rref ref_ck 0 1k
xmp_upb_load vdd upb vdd vdd sg13_lv_pmos w=2u l=0.13u
xmp_up_load vdd up vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_dn_load 0 dn 0 0 sg13_lv_nmos w=2u l=0.13u
xmn_dnb_load 0 dnb 0 0 sg13_lv_nmos w=2u l=0.13u
xmp_ib_cp ib_cp ib_cp vdd vdd sg13_lv_pmos w=16u l=2u
xmp_ib_buf ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u

* wire loads as in pll.spice, and the output load
xw_en en 0 cparasitic c=8f
xw_run run 0 cparasitic c=3f
xw_hold_raw hold_raw 0 cparasitic c=3f
xw_hold hold 0 cparasitic c=15f
xw_fb_ck fb_ck 0 cparasitic c=5f
xw_pctl pctl 0 cparasitic c=8f
xw_vco_ck vco_ck 0 cparasitic c=5f
xw_ib_vco ib_vco 0 cparasitic c=5f
xw_clk_out clk_out 0 cparasitic c=5f
xload clk_out 0 cparasitic c=100f

.tran 0.5n {t1+8*tc} 0 1n
.control
set num_threads=1
op
print all > nodes.txt
save v(clk_out) v(en) v(hold) v(run) v(vdd)
run

let vdd_v = v(vdd)[0]
let vh = vdd_v / 2
let bad = 0

* clk_out edges at mid-rail
let nmax = 400
let rises = unitvec(nmax) * 0
let falls = unitvec(nmax) * 0
let nr = 0
let more = 1
while more > 0
  let next = nr + 1
  let t = -1
  meas tran t when v(clk_out)=$&vh rise=$&next
  if t < 0
    let more = 0
  else
    let rises[nr] = t
    let nr = nr + 1
    if nr >= nmax
      let more = 0
      let bad = 1
    end
  end
end
let nf = 0
let more = 1
while more > 0
  let next = nf + 1
  let t = -1
  meas tran t when v(clk_out)=$&vh fall=$&next
  if t < 0
    let more = 0
  else
    let falls[nf] = t
    let nf = nf + 1
    if nf >= nmax
      let more = 0
      let bad = 1
    end
  end
end

* Runts: a pulse that misses a fifth or four fifths of the rail changes the
* edge counts there.
let runts = 0
foreach level 0.2 0.8
  let lv = $level * vdd_v
  foreach dir rise fall
    let count = 0
    let more = 1
    while more > 0
      let next = count + 1
      let t = -1
      meas tran t when v(clk_out)=$&lv $dir=$&next
      if t < 0
        let more = 0
      else
        let count = count + 1
        if count >= nmax
          let more = 0
        end
      end
    end
    let runts = runts + abs(count - nr)
  end
end

* disables and wakes
let ncycle = 9
let tdis = unitvec(ncycle) * 0
let twake = unitvec(ncycle) * 0
let k = 0
while k < ncycle
  let next = k + 1
  let t = -1
  meas tran t when v(en)=$&vh fall=$&next
  if t < 0
    let bad = 1
  end
  let tdis[k] = t
  let t = -1
  meas tran t when v(en)=$&vh rise=$&next
  if t < 0
    let bad = 1
  end
  let twake[k] = t
  let k = k + 1
end

* Running period from the last three periods before the first disable. vctrl is
* 0.55 V at every corner, not each corner's lock point, so pulses are taken as a
* share of the period the ring runs at here rather than of 20.833 ns.
let last = -1
let i = 0
while i < nr
  if rises[i] < tdis[0]
    let last = i
  end
  let i = i + 1
end
if last < 3
  let bad = 1
  let last = 3
end
let period = (rises[last] - rises[last - 3]) / 3

* shortest pulse ending after the first disable
if nf > nr
  let bad = 1
end
let shortest = 1
let shortest_end = 0
let i = 0
while i < nr
  if i < nf
    if falls[i] <= rises[i]
      let bad = 1
    end
    let width = falls[i] - rises[i]
    if falls[i] > tdis[0] and width < shortest
      let shortest = width
      let shortest_end = falls[i]
    end
    if i + 1 < nr
      if rises[i + 1] <= falls[i]
        let bad = 1
      end
      let width = rises[i + 1] - falls[i]
      if rises[i + 1] > tdis[0] and width < shortest
        let shortest = width
        let shortest_end = rises[i + 1]
      end
    end
  end
  let i = i + 1
end
let min_pulse_pct = 100 * shortest / period
if runts > 0
  let min_pulse_pct = 0
end

* state just before each wake, and at the end
let idle_high = 0
let k = 0
while k < ncycle
  if k + 1 < ncycle
    let tcheck = twake[k + 1] - 2e-9
  else
    let tcheck = time[length(time) - 1] - 1e-9
  end
  let c_clk = -100
  let c_hold = -100
  let c_run = -100
  meas tran c_clk find v(clk_out) at=$&tcheck
  meas tran c_hold find v(hold) at=$&tcheck
  meas tran c_run find v(run) at=$&tcheck
  if c_clk < -10 or c_hold < -10 or c_run < -10
    let bad = 1
  end
  if c_clk > 0.1 * vdd_v
    let idle_high = idle_high + 1
  else
    if c_hold < 0.9 * vdd_v
      let idle_high = idle_high + 1
    else
      if c_run > 0.1 * vdd_v
        let idle_high = idle_high + 1
      end
    end
  end
  let k = k + 1
end

* phase of each disable after the last rise, and the widest gap between them
let phase = unitvec(ncycle) * 0
let k = 0
while k < ncycle
  let rlast = -1
  let i = 0
  while i < nr
    if rises[i] < tdis[k]
      let rlast = rises[i]
    end
    let i = i + 1
  end
  if rlast < 0
    let bad = 1
  end
  let cycles = (tdis[k] - rlast) / period
  let phase[k] = 100 * (cycles - floor(cycles))
  let k = k + 1
end
let phase_gap_pct = 0
let k = 0
while k < ncycle
  let gap = 100
  let j = 0
  while j < ncycle
    if j <> k
      let ahead = phase[j] - phase[k]
      if ahead < 0
        let ahead = ahead + 100
      end
      if ahead < gap
        let gap = ahead
      end
    end
    let j = j + 1
  end
  if gap > phase_gap_pct
    let phase_gap_pct = gap
  end
  let k = k + 1
end

let period_ns = period * 1e9
echo edges $&nr runts $&runts phases $&phase
echo shortest pulse ends at $&shortest_end s
if bad > 0
  echo disable_pulse: clk_out edges or en edges could not be read, no figures
else
  echo min_pulse_pct = $&min_pulse_pct
  echo idle_high = $&idle_high
  echo phase_gap_pct = $&phase_gap_pct
  echo period_ns = $&period_ns
end
.endc
.end
