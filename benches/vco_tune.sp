VCO tuning point with the loop filter holding vctrl
.include spice/lpf.spice
.include spice/vco_ctrl.spice
.include spice/vco_core.spice
.include spice/div4.spice
.include spice/bias.spice

* The run at 0.85 V goes on to step vctrl to vdd in four steps (the vco_top row)
.param vctrl=0.6
.param point=0
.param sweep={abs(vctrl - 0.85) < 0.001 ? 1 : 0}
.param shift={point == 0 ? 0 : point * (vdd - 0.85) / 4}
.param level={vctrl + shift}
vflag flag 0 {sweep}
rflag flag 0 1meg

* supply and enable
vdd vdd 0 {vdd}
ven ensrc 0 {vdd}
ren ensrc en 1k

* control voltage through the filter, both filter nodes start at the level
vset basesrc 0 {vctrl}
vshift setsrc basesrc {shift}
rset setsrc vctrl 100k
xlpf vctrl en vdd 0 lpf
.ic v(vctrl)={level} v(xlpf.nz)={level}

* floor current from the bias block, its other outputs into diode loads
xbias en ib_cp ib_vco ib_buf hold_bias vdd 0 bias
xmp_cp ib_cp ib_cp vdd vdd sg13_lv_pmos w=16u l=2u
xmp_buf ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u

* hold releases the ring at 20 ns
vhold holdsrc 0 pwl(0 {vdd} 20n {vdd} 21n 0)
rhold holdsrc hold 1k

xctl vctrl ib_vco hold pctl vdd 0 vco_ctrl
xcore pctl hold vco_ck clk_out vdd 0 vco_core
xdiv vco_ck hold fb_ck vdd 0 div4
xcout clk_out 0 cparasitic c=100f
xcfb fb_ck 0 cparasitic c=10f

.control
set num_threads=1
save v(vco_ck) v(clk_out) v(vdd) i(vdd) v(flag)

* vctrl itself, with duty and supply current
tran 50p 600n
let swept = v(flag)[0]
let vhalf = mean(v(vdd)) / 2
meas tran tper trig v(vco_ck) val=$&vhalf td=120n rise=1 targ v(vco_ck) val=$&vhalf td=120n rise=9
let f_mhz = 8 / tper / 1e6
meas tran tstart when v(clk_out)=$&vhalf td=120n rise=1
meas tran tstop when v(clk_out)=$&vhalf td=120n rise=5
let high = 0
foreach k 1 2 3 4
  meas tran trise when v(clk_out)=$&vhalf td=120n rise=$k
  meas tran tfall when v(clk_out)=$&vhalf td=$&trise fall=1
  let high = high + tfall - trise
end
let duty_pct = 100 * high / (tstop - tstart)
meas tran isup avg i(vdd) from=120n to=600n
let idd_ua = -isup * 1e6
echo "f_mhz = $&f_mhz"
echo "duty_pct = $&duty_pct"
echo "idd_ua = $&idd_ua"

* Four more points from 0.85 V to vdd; the figure is the smallest rise between
* neighbours, so a dip anywhere in the top of the range shows as a negative step.
* Each point is its own run, and a stopped ring fails its measure.
if swept gt 0.5
  set min_step = "1e6"
  set f_last = "$&f_mhz"
  foreach k 1 2 3 4
    alterparam point=$k
    reset
    tran 100p 250n
    let vhalf = mean(v(vdd)) / 2
    meas tran tstep trig v(vco_ck) val=$&vhalf td=120n rise=1 targ v(vco_ck) val=$&vhalf td=120n rise=9
    let f_now = 8 / tstep / 1e6
    echo "f_step$k = $&f_now"
    let rise = f_now - $f_last
    let lower = rise lt $min_step
    if lower
      set min_step = "$&rise"
    end
    set f_last = "$&f_now"
  end
  echo "f_top_mhz = $f_last"
  echo "min_step_mhz = $min_step"
end
.endc
.end
