VCO core alone: clk_out duty cycle with a fixed control current
.include spice/vco_core.spice
.include spice/div4.spice

* 6.4 uA, four times that in the ring, runs the extracted core near 96 MHz at
* typical
.param iref=6.4u

* supply
vdd vdd 0 {vdd}

* control current: a sink with 1 MOhm across it into a copy of one ring control
* device, loaded like the vco_ctrl output (250 fF compensation cap)
iref pctl 0 {iref}
rref pctl 0 1meg
xmp_ref pctl pctl vdd vdd sg13_lv_pmos w=4.5u l=0.5u
xc_pctl pctl 0 cap_cmim w=13u l=13u

* hold releases the ring at 20 ns through 1 kOhm, 200 ps edge
vhold holdsrc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
rhold holdsrc hold 1k

* core with its real loads: div4 on vco_ck, 100 fF on clk_out
xcore pctl hold vco_ck clk_out vdd 0 vco_core
xdiv vco_ck hold fb_ck vdd 0 div4
xcfb fb_ck 0 cparasitic c=10f
xcout clk_out 0 cparasitic c=100f

.control
set num_threads=1
save v(vco_ck) v(clk_out) v(pctl) v(vdd)

* reset state: both outputs low, control node biased
op
let half_vdd = v(vdd) / 2
let reset_ok = v(vco_ck) lt 0.1 and v(clk_out) lt 0.1 and v(pctl) gt 0.2 and v(pctl) lt v(vdd) - 0.2
set vhalf = "$&half_vdd"
set reset_good = "$&reset_ok"
if reset_ok eq 0
  echo "vco_core_duty: the operating point is not the reset state"
end

tran 20p 350n

* A failed measure keeps its old value, so each one starts from -1 and is checked.
let bad = 1 - $reset_good
let tper = -1
meas tran tper trig v(vco_ck) val=$vhalf td=150n rise=1 targ v(vco_ck) val=$vhalf td=150n rise=13
if tper le 0
  let bad = 1
end
let high = 0
let first = -1
let last = -1
meas tran first when v(clk_out)=$vhalf td=150n rise=1
meas tran last when v(clk_out)=$vhalf td=150n rise=7
if first le 0 or last le first
  let bad = 1
end
foreach k 1 2 3 4 5 6
  let trise = -1
  let tfall = -1
  meas tran trise when v(clk_out)=$vhalf td=150n rise=$k
  meas tran tfall when v(clk_out)=$vhalf td=$&trise fall=1
  if trise le 0 or tfall le trise
    let bad = 1
  end
  let high = high + tfall - trise
end

if bad eq 0
  let f_vco_mhz = 12 / tper / 1e6
  let duty_pct = 100 * high / (last - first)
  echo "f_vco_mhz = $&f_vco_mhz"
  echo "duty_pct = $&duty_pct"
else
  echo "vco_core_duty: a measure failed, no figure"
end
.endc
.end
