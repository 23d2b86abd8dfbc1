model_tune: VCO frequency on a eight-level vctrl staircase for the model's tuning table
* corner, cells, the levels level0 to level6 and their times t0, t1, t2 and step,
* written by tools/pll_lock.py
.include model_tune.inc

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

* level0 lasts until t0 and starts the ring quickly. level1 lasts until t1 and
* level2 until t2, each long enough for a period and a half near the floor
* current at slow. Each later level holds for one step. vctrl sees gates only,
* so 1 kOhm settles each step in nanoseconds.
vstair stair 0 pwl(0 {level0} {t0} {level0} {t0+1n} {level1}
+ {t1} {level1} {t1+1n} {level2}
+ {t2} {level2} {t2+1n} {level3}
+ {t2+step} {level3} {t2+step+1n} {level4}
+ {t2+2*step} {level4} {t2+2*step+1n} {level5}
+ {t2+3*step} {level5} {t2+3*step+1n} {level6})
rstair stair vctrl 1k

* ring with its real loads
xctrl vctrl ib_vco hold pctl vdd 0 vco_ctrl
xcore pctl hold vco_ck clk_out vdd 0 vco_core
xdiv vco_ck hold fb_ck vdd 0 div4
xw_vco_ck vco_ck 0 cparasitic c=5f
xw_pctl pctl 0 cparasitic c=8f
xload clk_out 0 cparasitic c=100f
xw_fb fb_ck 0 cparasitic c=10f

.tran 50p {t2+4*step} 0 100p

.control
set num_threads=1
set filetype=binary
save v(vco_ck)
run
write model_tune.raw v(vco_ck)
.endc
.end
