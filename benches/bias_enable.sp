bias_enable: bias block enabled on a settled supply
.include spice/bias.spice

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 1

* en low for 200 ns, then a 1 ns edge through 1 kOhm
ven en_src 0 pwl(0 0 200n 0 201n {vdd})
ren en_src en 1k

xbias en ib_cp ib_vco ib_buf hold vdd 0 bias

* consumer diodes, ib_cp through the ammeter
vsense vdd load_cp 0
xload_cp ib_cp ib_cp load_cp vdd sg13_lv_pmos w=2u l=1u
xload_buf ib_buf ib_buf vdd vdd sg13_lv_pmos w=2u l=1u
xload_vco ib_vco ib_vco vdd vdd sg13_lv_pmos w=2u l=1u
xload_hold hold 0 cparasitic c=40f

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
