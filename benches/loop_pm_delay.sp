loop_pm_delay: feedback edge through div4, PFD and pump to the down current
* corner, cells, the lock point vlock and the run length tstop, written by
* tools/loop_pm.py
.include loop_pm_delay.inc

* supply and enable, the bias running from the operating point
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
xbias en ib_cp ib_vco ib_buf hold_bias vdd 0 bias
xmp_vco ib_vco ib_vco vdd vdd sg13_lv_pmos w=2u l=1u

* hold releases the PFD and div4 from reset at 20 ns
vhold hold_src 0 pwl(0 {vdd} 20n {vdd} 21n 0)
rhold hold_src hold 1k
xw_hold hold 0 cparasitic c=15f

* 24 MHz reference through 50 ohm and the reference buffer
vref ref_src 0 pulse(0 {vdd} 2n 1n 1n 19.833n 41.667n)
rref ref_src ref_in 50
xrefbuf ref_in en ref_ck vdd 0 refbuf
xw_ref_ck ref_ck 0 cparasitic c=5f

* The VCO stand-in runs 5% fast (100.8 MHz), so fb_ck walks through the phases
* of ref_ck and every feedback edge starts a down pulse.
vvco vco_src 0 pulse(0 {vdd} 0 100p 100p 4.86n 9.921n)
rvco vco_src vco_ck 50
xw_vco_ck vco_ck 0 cparasitic c=5f
xdiv vco_ck hold fb_ck vdd 0 div4
xw_fb_ck fb_ck 0 cparasitic c=5f
xpfd ref_ck fb_ck hold up upb dn dnb vdd 0 pfd
xw_up up 0 cparasitic c=3f
xw_upb upb 0 cparasitic c=3f
xw_dn dn 0 cparasitic c=3f
xw_dnb dnb 0 cparasitic c=3f
xcp up upb dn dnb ib_cp ib_buf en vctrl vdd 0 cp

* vctrl forced at the lock point, the pump current read through vmeas
vforce vctrl_f 0 {vlock}
vmeas vctrl_f vctrl 0

.tran 50p {tstop}

.control
set num_threads=1
set filetype=binary
save v(vco_ck) v(fb_ck) i(vmeas)
run
write loop_pm_delay.raw v(vco_ck) v(fb_ck) i(vmeas)
.endc
.end
