bias_startup: bias block with en high on a 100 us supply ramp from a discharged state
.include spice/bias.spice

* The slow corner's supply tops out at exactly 1.08 V, so v(vdd) is taken at the
* source. Behind the 1 ohm the block sits 30 uV lower and would never cross 1.08 V.
vsup vdd 0 pwl(0 0 100u {vdd})
rsup vdd vdd_bias 1

* en tied high through 1 kOhm
ren vdd_bias en 1k

xbias en ib_cp ib_vco ib_buf hold vdd_bias 0 bias

* consumer diodes, ib_cp through the ammeter
vsense vdd_bias load_cp 0
xload_cp ib_cp ib_cp load_cp vdd_bias sg13_lv_pmos w=2u l=1u
xload_buf ib_buf ib_buf vdd_bias vdd_bias sg13_lv_pmos w=2u l=1u
xload_vco ib_vco ib_vco vdd_bias vdd_bias sg13_lv_pmos w=2u l=1u
xload_hold hold 0 cparasitic c=40f

.control
set num_threads=1
save v(en) v(vdd) v(hold) i(vsense)

* every node starts at 0 V
tran 20n 102u 0 20n uic
let ib = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata bias.dat v(en) v(vdd) v(hold) ib
.endc
.end
