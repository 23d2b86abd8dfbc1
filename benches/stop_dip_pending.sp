stop_dip_pending: en dropped just before a supply dip's lockout, with the stop waiting for clk_out
* As in ring_supply, a 1 TOhm shunt on every node and a 10 pA absolute current
* tolerance keep ngspice off "timestep too small" at en and other nodes that
* sit at a rail with almost no current.
.options rshunt=1e12 abstol=1e-11
.include spice/bias.spice
.include spice/stop.spice
.include spice/pfd.spice
.include spice/vco_ctrl.spice
.include spice/vco_core.spice
.include spice/div4.spice

* Four cycles, each a wake from sleep, a dip through the lockout's trip as in
* stop_dip, and a sleep. The dips start one more step after their wake each
* time, so the lockout meets clk_out at four phases. A first pass drops en at
* the dip's bottom, after the lockout, and finds the lockout instant and the
* last clk_out fall before it. Up to en's fall the second pass is the same
* circuit, so en is then dropped inside that window, at 0.2 to 0.8 of its
* width, and the stop is still waiting for a clk_out fall when the lockout
* asserts.
.param knee={vdd < 1.1 ? 1.036 : (vdd > 1.25 ? 0.877 : 0.944)}
.param vbot=0.6
.param t0=60n tknee=50n tbottom=50n trise=100n tafter=250n
.param tslope={(knee - vbot) * 1u}
.param tdip={tknee + tslope + tbottom + trise}
.param ton={vdd < 1.1 ? 450n : 300n}
.param step={vdd < 1.1 ? 9n : (vdd > 1.25 ? 5n : 7n)}
.param tc={ton + tdip + tafter + 4 * step}
.param w1={t0} w2={t0 + tc} w3={t0 + 2 * tc} w4={t0 + 3 * tc}
.param s1={w1 + ton + 1 * step} s2={w2 + ton + 2 * step} s3={w3 + ton + 3 * step} s4={w4 + ton + 4 * step}
.param e1={s1 + tknee + tslope + tbottom / 2} e2={s2 + tknee + tslope + tbottom / 2}
.param e3={s3 + tknee + tslope + tbottom / 2} e4={s4 + tknee + tslope + tbottom / 2}
.param tend={t0 + 4 * tc}

* supply through an ammeter
vsup vsup 0 pwl(0 {vdd}
+ {s1} {vdd} {s1 + tknee} {knee} {s1 + tknee + tslope} {vbot} {s1 + tdip - trise} {vbot} {s1 + tdip} {vdd}
+ {s2} {vdd} {s2 + tknee} {knee} {s2 + tknee + tslope} {vbot} {s2 + tdip - trise} {vbot} {s2 + tdip} {vdd}
+ {s3} {vdd} {s3 + tknee} {knee} {s3 + tknee + tslope} {vbot} {s3 + tdip - trise} {vbot} {s3 + tdip} {vdd}
+ {s4} {vdd} {s4 + tknee} {knee} {s4 + tknee + tslope} {vbot} {s4 + tdip - trise} {vbot} {s4 + tdip} {vdd})
vidd vsup vdd 0

* en through 1 kOhm with 1 ns edges; it follows the supply while high
ben en_src 0 v = v(en_pwl) * v(vdd)
ven en_pwl 0 pwl(0 0
+ {w1} 0 {w1 + 1n} 1 {e1} 1 {e1 + 1n} 0
+ {w2} 0 {w2 + 1n} 1 {e2} 1 {e2 + 1n} 0
+ {w3} 0 {w3 + 1n} 1 {e3} 1 {e3 + 1n} 0
+ {w4} 0 {w4 + 1n} 1 {e4} 1 {e4 + 1n} 0)
ren en_src en 1k

* blocks as wired in pll.spice, less refbuf and the pump
xbias run ib_cp ib_vco ib_buf hold_raw vdd 0 bias
xstop en clk_out hold_raw hold run vdd 0 stop
xpfd ref_ck fb_ck hold up upb dn dnb vdd 0 pfd
xvco_ctrl vctrl ib_vco hold pctl vdd 0 vco_ctrl
xvco_core pctl hold vco_ck clk_out vdd 0 vco_core
xdiv4 vco_ck hold fb_ck vdd 0 div4

* vctrl near the lock point on the filter's C2 alone
vlock vlock_src 0 pwl(0 0 2n 0 3n 0.55)
rlock vlock_src vctrl 1k
xc2 vctrl 0 cap_cmim w=25.8u l=25.8u

* ref_ck idles low, the pump's switches and reference diodes load the PFD and the bias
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

.tran 0.5n {tend} 0 1n
.control
set num_threads=1
op
* Edges are read at a quarter of the nominal supply, since en, hold_raw and
* clk_out follow the supply down to 0.6 V when high.
let vq = v(vdd) / 4
set vq = "$&vq"
let vdip = 0.95 * v(vdd)
set vdip = "$&vdip"

* first pass: the lockout instant and the last clk_out fall before it, and the
* sleep current before the first wake
save v(clk_out) v(en) v(hold_raw) v(vdd) i(vidd)
run
let idd_start = -1
meas tran idd_start avg i(vidd) from=10n to=55n
let sleep_start_na = idd_start * 1e9
set sleep_start_na = "$&sleep_start_na"
let tend = time[length(time) - 1]
set tend = "$&tend"
foreach k 1 2 3 4
  let tdip = -1
  let thr = -1
  meas tran tdip when v(vdd)=$vdip fall=$k
  meas tran thr when v(hold_raw)=$vq rise=1 td=$&tdip
  if tdip < 0 or thr < tdip
    echo "stop_dip_pending: no lockout in dip $k, no figures"
    quit
  end
  let ten = -1
  meas tran ten when v(en)=$vq fall=$k
  if ten < thr
    echo "stop_dip_pending: en fell before the lockout in the first pass of dip $k, no figures"
    quit
  end
  let last = -1
  let from = thr - 100e-9
  let more = 1
  let count = 0
  while more > 0
    let tfall = -1
    meas tran tfall when v(clk_out)=$vq fall=1 td=$&from
    let count = count + 1
    if tfall > 0 and tfall < thr and count < 40
      let last = tfall
      let from = tfall + 1e-9
    else
      let more = 0
    end
  end
  if last < 0
    echo "stop_dip_pending: no clk_out fall before the lockout in dip $k, no figures"
    quit
  end
  let drop = last + (0.2 + 0.2 * ($k - 1)) * (thr - last)
  set drop$k = "$&drop"
  echo dip $k lockout at $&thr, last fall at $&last, en falls at $&drop
end

* second pass, en dropped inside each window
alterparam e1=$drop1
alterparam e2=$drop2
alterparam e3=$drop3
alterparam e4=$drop4
reset
delete all
save v(clk_out) v(en) v(hold) v(hold_raw) v(run) v(vdd) i(vidd)
tran 0.5n $tend 0 1n
set wr_singlescale
set wr_vecnames
wrdata stop.dat v(clk_out) v(en) v(hold) v(hold_raw) v(run) v(vdd)

* sleep current at the end against that before the first wake
let tlast = time[length(time) - 1]
let tfrom = tlast - 50e-9
let idd_end = -1
meas tran idd_end avg i(vidd) from=$&tfrom to=$&tlast
let sleep_end_na = idd_end * 1e9
let sleep_rise_na = sleep_end_na - $sleep_start_na
echo "sleep_start_na = $sleep_start_na"
echo "sleep_end_na = $&sleep_end_na"
echo "sleep_rise_na = $&sleep_rise_na"
.endc
.end
