VCO tuning point with the loop filter holding vctrl
.include spice/lpf.spice
.include spice/vco_ctrl.spice
.include spice/vco_core.spice
.include spice/div4.spice
.include spice/bias.spice

* reltol eased to 1e-3 and the step allowed to 100 ps, since the ring's edges
* set the step anyway; the frequencies move by less than 0.4 MHz
.options reltol=1e-3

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

* Every run pauses at these times and ends at the first pause with enough edges
* after the 120 ns the ring takes to settle: nine vco_ck rises for the frequency,
* and five clk_out rises for the duty cycle and the supply current, each with one
* to spare in case the first straddles 120 ns.
set pauses = ( 140n 150n 160n 170n 180n 190n 200n 215n 230n 250n 275n 300n 350n 400n 450n 500n 550n )

* Point 0 is vctrl itself. The run at 0.85 V goes on to four more points up to
* vdd, and the figure is the smallest rise between neighbours, so a dip anywhere
* in the top of the range shows as a negative step.
set sweep = 1
set min_step = "1e6"
foreach point 0 1 2 3 4
  if $sweep = 1
    alterparam point=$point
    reset
    foreach pause $pauses
      stop when time = $pause
    end
    tran 50p 600n 0 100p

    let segment = 0
    while segment < 18
      let vhalf = mean(v(vdd)) / 2
      let ticks = length(time)
      let late = time[1, ticks - 1] gt 120n
      let vco_hi = v(vco_ck) gt vhalf
      let out_hi = v(clk_out) gt vhalf
      let vco_rises = mean(late * ((vco_hi[1, ticks - 1] - vco_hi[0, ticks - 2]) gt 0)) * (ticks - 1)
      let out_rises = mean(late * ((out_hi[1, ticks - 1] - out_hi[0, ticks - 2]) gt 0)) * (ticks - 1)
      let enough = (vco_rises gt 9.5) and ((out_rises gt 5.5) or ($point gt 0))
      if enough
        break
      end
      if time[ticks - 1] gt 599n
        break
      end
      resume
      let segment = segment + 1
    end
    if enough = 0
      echo "ring stopped or slow at point $point: vco_ck $&vco_rises, clk_out $&out_rises rises after 120 ns"
      quit
    end

    meas tran tper trig v(vco_ck) val=$&vhalf td=120n rise=1 targ v(vco_ck) val=$&vhalf td=120n rise=9
    let f_now = 8 / tper / 1e6
    if $point = 0
      let swept = v(flag)[0]
      if swept lt 0.5
        set sweep = 0
      end

      * duty cycle and supply current over four clk_out periods
      meas tran tstart when v(clk_out)=$&vhalf td=120n rise=1
      meas tran tstop when v(clk_out)=$&vhalf td=120n rise=5
      let high = 0
      foreach k 1 2 3 4
        meas tran trise when v(clk_out)=$&vhalf td=120n rise=$k
        meas tran tfall when v(clk_out)=$&vhalf td=$&trise fall=1
        let high = high + tfall - trise
      end
      let duty_pct = 100 * high / (tstop - tstart)
      meas tran isup avg i(vdd) from=$&tstart to=$&tstop
      let idd_ua = -isup * 1e6
      echo "f_mhz = $&f_now"
      echo "duty_pct = $&duty_pct"
      echo "idd_ua = $&idd_ua"
    else
      echo "f_step$point = $&f_now"
      let rise = f_now - $f_last
      let lower = rise lt $min_step
      if lower
        set min_step = "$&rise"
      end
    end
    set f_last = "$&f_now"
  end
end
if $sweep = 1
  echo "f_top_mhz = $f_last"
  echo "min_step_mhz = $min_step"
end
.endc
.end
