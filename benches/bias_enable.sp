bias_enable: bias block enabled on a settled supply
.include spice/bias.spice
.include spice/cp.spice
.include spice/lpf.spice
.include spice/vco_ctrl.spice

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 1

* en low for 200 ns, then a 1 ns edge through 1 kOhm
ven en_src 0 pwl(0 0 200n 0 201n {vdd})
ren en_src en 1k

xbias en ib_cp ib_vco ib_buf hold vdd 0 bias
xw_hold hold 0 cparasitic c=40f

* The pump and its buffer take ib_cp and ib_buf through their own input devices,
* idle, with vctrl held near the lock point through the filter. ib_cp is measured
* at the pump's pin.
vsense ib_cp_pump ib_cp 0
vlow low 0 0
rup up low 1k
rdn dn low 1k
rupb upb vdd 1k
rdnb dnb vdd 1k
xcp up upb dn dnb ib_cp_pump ib_buf en vctrl vdd 0 cp
vset set_src 0 {0.46 * vdd}
rset set_src vctrl 100k
xlpf vctrl en vdd 0 lpf

* vco_ctrl takes ib_vco, released by hold, with the four ring control gates on pctl
xctl vctrl ib_vco hold pctl vdd 0 vco_ctrl
xring1 0 pctl vdd vdd sg13_lv_pmos w=4.5u l=0.5u
xring2 0 pctl vdd vdd sg13_lv_pmos w=4.5u l=0.5u
xring3 0 pctl vdd vdd sg13_lv_pmos w=4.5u l=0.5u
xring4 0 pctl vdd vdd sg13_lv_pmos w=4.5u l=0.5u

.control
set num_threads=1
save v(en) v(vdd) v(hold) i(vsense) @n.xbias.xmn_start.nsg13_lv_nmos[ids] @n.xbias.xmn_2.nsg13_lv_nmos[ids]
tran 0.5n 1.5u

* start-up branch against the core branch at the end of the run
let start_a = @n.xbias.xmn_start.nsg13_lv_nmos[ids]
let core_a = @n.xbias.xmn_2.nsg13_lv_nmos[ids]
let residue = start_a[length(start_a) - 1] / core_a[length(core_a) - 1] * 100
echo "startup_residue_pct = $&residue"

let ib = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata bias.dat v(en) v(vdd) v(hold) ib
.endc
.end
