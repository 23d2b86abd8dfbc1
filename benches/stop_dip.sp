stop_dip: supply dips below the lockout trip with en high, at six phases of clk_out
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

* Each dip drops quickly to just above the lockout's rising trip, then falls at
* 1 V/us through the trip to vbot and comes back. At this slope the lockout
* lags its trip by one to two hundred ns, which still leaves it well above vbot.
* The macro restarts by itself a fixed time after each dip, so each gap between
* dips is one step longer than the last, and the lockout's instant walks through
* a clk_out period. The ring restarts later at 1.08 V, so slow gets longer.
.param knee={vdd < 1.1 ? 1.036 : (vdd > 1.25 ? 0.877 : 0.944)}
.param vbot=0.6
.param t0=20n tknee=50n tbottom=50n trise=100n
.param tslope={(knee - vbot) * 1u}
.param tdip={tknee + tslope + tbottom + trise}
.param tfirst={vdd < 1.1 ? 450n : 300n}
.param tcycle={vdd < 1.1 ? 900n : (vdd > 1.25 ? 750n : 800n)}
.param step={vdd < 1.1 ? 6.5n : (vdd > 1.25 ? 3.5n : 4.5n)}
.param t1={tfirst}
.param t2={t1 + tcycle + 1 * step}
.param t3={t2 + tcycle + 2 * step}
.param t4={t3 + tcycle + 3 * step}
.param t5={t4 + tcycle + 4 * step}
.param t6={t5 + tcycle + 5 * step}
.param tend={t6 + tcycle + 6 * step}

vsup vdd 0 pwl(0 {vdd}
+ {t1} {vdd} {t1 + tknee} {knee} {t1 + tknee + tslope} {vbot} {t1 + tdip - trise} {vbot} {t1 + tdip} {vdd}
+ {t2} {vdd} {t2 + tknee} {knee} {t2 + tknee + tslope} {vbot} {t2 + tdip - trise} {vbot} {t2 + tdip} {vdd}
+ {t3} {vdd} {t3 + tknee} {knee} {t3 + tknee + tslope} {vbot} {t3 + tdip - trise} {vbot} {t3 + tdip} {vdd}
+ {t4} {vdd} {t4 + tknee} {knee} {t4 + tknee + tslope} {vbot} {t4 + tdip - trise} {vbot} {t4 + tdip} {vdd}
+ {t5} {vdd} {t5 + tknee} {knee} {t5 + tknee + tslope} {vbot} {t5 + tdip - trise} {vbot} {t5 + tdip} {vdd}
+ {t6} {vdd} {t6 + tknee} {knee} {t6 + tknee + tslope} {vbot} {t6 + tdip - trise} {vbot} {t6 + tdip} {vdd})

* en rises once and stays high, through 1 kOhm with a 1 ns edge, and follows
* the supply as the chip's logic would
ben en_src 0 v = v(en_pwl) * v(vdd)
ven en_pwl 0 pwl(0 0 {t0} 0 {t0 + 1n} 1)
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
save v(clk_out) v(en) v(hold) v(hold_raw) v(run) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata stop.dat v(clk_out) v(en) v(hold) v(hold_raw) v(run) v(vdd)
.endc
.end
