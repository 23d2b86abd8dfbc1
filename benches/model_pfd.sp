model_pfd: charge of the up and down currents with ref_ck and fb_ck aligned
* corner, cells, the lock point vlock and the run length tstop, written by
* tools/pll_lock.py
.include model_pfd.inc

* supply and enable, one bias for each pump as in loop_pm_pump
vsup vdd 0 {vdd}
vhi hi 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
xbias_u en ib_cp_u ib_vco_u ib_buf_u hold_u vdd 0 bias
xbias_d en ib_cp_d ib_vco_d ib_buf_d hold_d vdd 0 bias
xmp_vco_u ib_vco_u ib_vco_u vdd vdd sg13_lv_pmos w=2u l=1u
xmp_vco_d ib_vco_d ib_vco_d vdd vdd sg13_lv_pmos w=2u l=1u

* hold releases the PFD from reset at 20 ns
vhold hold_src 0 pwl(0 {vdd} 20n {vdd} 21n 0)
rhold hold_src hold 1k
xw_hold hold 0 cparasitic c=15f

* one 24 MHz source through 50 ohm into two reference buffers, so both PFD
* inputs get real edges at the same time, the first at 25 ns
vref ref_src 0 pulse(0 {vdd} 25n 1n 1n 19.833n 41.667n)
rref ref_src ref_in 50
xrefbuf ref_in en ref_ck vdd 0 refbuf
xfbbuf ref_in en fb_ck vdd 0 refbuf
xw_ref_ck ref_ck 0 cparasitic c=5f
xw_fb_ck fb_ck 0 cparasitic c=5f
xpfd ref_ck fb_ck hold up upb dn dnb vdd 0 pfd
xw_up up 0 cparasitic c=3f
xw_upb upb 0 cparasitic c=3f
xw_dn dn 0 cparasitic c=3f
xw_dnb dnb 0 cparasitic c=3f

* Each PFD output drives the switches of its own pump, the other side of that
* pump held off, so the two currents are read apart.
rdn_u 0 dn_u 1k
rdnb_u hi dnb_u 1k
rup_d 0 up_d 1k
rupb_d hi upb_d 1k
xcp_u up upb dn_u dnb_u ib_cp_u ib_buf_u en vctrl_u vdd 0 cp
xcp_d up_d upb_d dn dnb ib_cp_d ib_buf_d en vctrl_d vdd 0 cp

* vctrl forced at the lock point, each current read through its own source
vforce force 0 {vlock}
vmeas_u force vctrl_u 0
vmeas_d force vctrl_d 0

.tran 50p {tstop}

.control
set num_threads=1
set filetype=binary
save i(vmeas_u) i(vmeas_d) v(ref_ck)
run
write model_pfd.raw i(vmeas_u) i(vmeas_d) v(ref_ck)
.endc
.end
