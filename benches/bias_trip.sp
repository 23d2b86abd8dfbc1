bias_trip: supply at which hold falls, bias block with en high on a 100 us supply ramp
.include spice/bias.spice
.include spice/cp.spice
.include spice/lpf.spice
.include spice/vco_ctrl.spice

* The slow corner's supply tops out at exactly 1.08 V, so v(vdd) is taken at the
* source. Behind the 1 ohm the block sits 30 uV lower and would never cross 1.08 V.
vsup vdd 0 pwl(0 0 100u {vdd})
rsup vdd vdd_bias 1

ren vdd_bias en 1k
xbias en ib_cp ib_vco ib_buf hold vdd_bias 0 bias
xw_hold hold 0 cparasitic c=40f

* pump and buffer idle on their own input devices, vctrl near the lock point
vsense ib_cp_pump ib_cp 0
vlow low 0 0
rup up low 1k
rdn dn low 1k
rupb upb vdd_bias 1k
rdnb dnb vdd_bias 1k
xcp up upb dn dnb ib_cp_pump ib_buf en vctrl vdd_bias 0 cp
vset set_src 0 pwl(0 0 100u {0.46 * vdd})
rset set_src vctrl 100k
xlpf vctrl en vdd_bias 0 lpf

* vco_ctrl on ib_vco, the four ring control gates on pctl
xctl vctrl ib_vco hold pctl vdd_bias 0 vco_ctrl
xring1 0 pctl vdd_bias vdd_bias sg13_lv_pmos w=4.5u l=0.5u
xring2 0 pctl vdd_bias vdd_bias sg13_lv_pmos w=4.5u l=0.5u
xring3 0 pctl vdd_bias vdd_bias sg13_lv_pmos w=4.5u l=0.5u
xring4 0 pctl vdd_bias vdd_bias sg13_lv_pmos w=4.5u l=0.5u

.control
set num_threads=1
save v(en) v(vdd) v(hold) i(vsense)

tran 20n 102u 0 20n uic
if time[length(time) - 1] < 101.9u
  echo "ramp run stopped early"
  quit
end
let ib = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata bias.dat v(en) v(vdd) v(hold) ib
.endc
.end
