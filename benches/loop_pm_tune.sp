loop_pm_tune: VCO frequency on a four-level vctrl staircase
* corner, cells, the levels level0 to level3 and their times t0 and step,
* written by tools/loop_pm.py
.include loop_pm_tune.inc

* eased from the include's reltol; the edges still set the step below 100 ps
.options reltol=1e-3

* supply and enable, the bias running from the operating point
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
xbias en ib_cp ib_vco ib_buf hold_bias vdd 0 bias

* hold releases the ring from its reset state at 20 ns
vhold hold_src 0 pwl(0 {vdd} 20n {vdd} 21n 0)
rhold hold_src hold 1k
xw_hold hold 0 cparasitic c=15f

* pump inputs of the bias into their real first devices
xmp_cp ib_cp ib_cp vdd vdd sg13_lv_pmos w=16u l=2u
xmp_buf ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u

* staircase: level0 lasts through the ring's start and first cycles, each
* later level holds for one step. vctrl sees gates only, so 1 kOhm
* settles each step in nanoseconds.
vstair stair 0 pwl(0 {level0} {t0} {level0} {t0+1n} {level1}
+ {t0+step} {level1} {t0+step+1n} {level2}
+ {t0+2*step} {level2} {t0+2*step+1n} {level3})
rstair stair vctrl 1k

* ring with its real loads
xctrl vctrl ib_vco hold pctl vdd 0 vco_ctrl
xcore pctl hold vco_ck clk_out vdd 0 vco_core
xdiv vco_ck hold fb_ck vdd 0 div4
xw_vco_ck vco_ck 0 cparasitic c=5f
xw_pctl pctl 0 cparasitic c=8f
xload clk_out 0 cparasitic c=100f
xw_fb fb_ck 0 cparasitic c=10f

.tran 50p {t0+3*step} 0 100p

.control
set num_threads=1
set filetype=binary
save v(vco_ck)
run
write loop_pm_tune.raw v(vco_ck)
.endc
.end
