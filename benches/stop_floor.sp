stop_floor: en dropped at nine phases of clk_out with the ring on its floor current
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

* As in disable_pulse, every cycle wakes the macro from sleep and the restart
* repeats, so each disable one step later walks en's fall through a clk_out
* period. With vctrl at 0 clk_out runs near 10 MHz at tt and 7.5 MHz at slow.
* ton leaves four clk_out periods after the ring's first edge, and toff covers
* the late path's 250 ns at slow.
.param t0=20n
.param ton={vdd < 1.1 ? 850n : 600n}
.param toff={vdd < 1.1 ? 350n : 300n}
.param step={vdd < 1.1 ? 15n : (vdd > 1.25 ? 6n : 11n)}
.param tc={ton + toff + 9 * step}
.param w1={t0 + 0 * tc} w2={t0 + 1 * tc} w3={t0 + 2 * tc} w4={t0 + 3 * tc} w5={t0 + 4 * tc}
.param w6={t0 + 5 * tc} w7={t0 + 6 * tc} w8={t0 + 7 * tc} w9={t0 + 8 * tc}
.param d1={w1 + ton + 1 * step} d2={w2 + ton + 2 * step} d3={w3 + ton + 3 * step} d4={w4 + ton + 4 * step} d5={w5 + ton + 5 * step}
.param d6={w6 + ton + 6 * step} d7={w7 + ton + 7 * step} d8={w8 + ton + 8 * step} d9={w9 + ton + 9 * step}
.param tend={t0 + 9 * tc}

vsup vdd 0 {vdd}

* en through 1 kOhm, 1 ns edges
ven en_src 0 pwl(0 0
+ {w1} 0 {w1 + 1n} {vdd} {d1} {vdd} {d1 + 1n} 0
+ {w2} 0 {w2 + 1n} {vdd} {d2} {vdd} {d2 + 1n} 0
+ {w3} 0 {w3 + 1n} {vdd} {d3} {vdd} {d3 + 1n} 0
+ {w4} 0 {w4 + 1n} {vdd} {d4} {vdd} {d4 + 1n} 0
+ {w5} 0 {w5 + 1n} {vdd} {d5} {vdd} {d5 + 1n} 0
+ {w6} 0 {w6 + 1n} {vdd} {d6} {vdd} {d6 + 1n} 0
+ {w7} 0 {w7 + 1n} {vdd} {d7} {vdd} {d7 + 1n} 0
+ {w8} 0 {w8 + 1n} {vdd} {d8} {vdd} {d8 + 1n} 0
+ {w9} 0 {w9 + 1n} {vdd} {d9} {vdd} {d9 + 1n} 0)
ren en_src en 1k

* blocks as wired in pll.spice, less refbuf and the pump
xbias run ib_cp ib_vco ib_buf hold_raw vdd 0 bias
xstop en clk_out hold_raw hold run vdd 0 stop
xpfd ref_ck fb_ck hold up upb dn dnb vdd 0 pfd
xvco_ctrl vctrl ib_vco hold pctl vdd 0 vco_ctrl
xvco_core pctl hold vco_ck clk_out vdd 0 vco_core
xdiv4 vco_ck hold fb_ck vdd 0 div4

* vctrl held at vss on the filter's C2, so the ring runs on its floor current
rfloor vctrl 0 1k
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

.tran 0.5n {tend} 0 0.5n
.control
set num_threads=1
op
save v(clk_out) v(en) v(hold) v(hold_raw) v(run) v(vdd) v(xstop.stopped) v(xstop.late)
run
set wr_singlescale
set wr_vecnames
wrdata stop.dat v(clk_out) v(en) v(hold) v(hold_raw) v(run) v(vdd) v(xstop.stopped) v(xstop.late)
.endc
.end
