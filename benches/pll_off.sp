pll_off: whole macro disabled, reference running
.include spice/pll.spice
.include build/lockdet/lockdet.spice

* Nothing switches but the reference's edges, so the step may grow to 1 ns and
* reltol is eased to 1e-3, which halves the run at slow. The averaged currents
* then read about 1 nA high, from refbuf's edge charge.
.options reltol=1e-3

* supplies, each measured
vsup vsup 0 {vdd}
vidd vsup vdd 0
vsupd vsupd 0 {vdd}
viddd vsupd vddd 0

* 24 MHz reference through 50 ohm keeps running while en is low
vref ref_src 0 pulse(0 {vdd} 2n 1n 1n 19.833n 41.667n)
rref ref_src ref_in 50

* en held low through 1 kOhm; currents are averaged over three whole reference periods
ven en_src 0 0
ren en_src en 1k

xpll ref_in en clk_out ready vdd vddd 0 pll
xload clk_out 0 cparasitic c=100f
xload_ready ready 0 cparasitic c=100f

* Second copy of the top level, one supply ammeter a block, for the share table.
* Its sum is held against the whole macro's current above.
vb_bias vsup b_bias 0
vb_stop vsup b_stop 0
vb_refbuf vsup b_refbuf 0
vb_pfd vsup b_pfd 0
vb_cp vsup b_cp 0
vb_lpf vsup b_lpf 0
vb_ctrl vsup b_ctrl 0
vb_core vsup b_core 0
vb_div4 vsup b_div4 0
vb_pwr vsup b_pwr 0
vb_det vsupd b_det 0
rref2 ref_src c_ref_in 50
ren2 en_src c_en 1k
xc_bias c_run c_ib_cp c_ib_vco c_ib_buf c_hold_raw b_bias 0 bias
xc_stop c_en c_clk_out c_hold_raw c_hold c_run b_stop 0 stop
xc_refbuf c_ref_in c_en c_ref_ck b_refbuf 0 refbuf
xc_pfd c_ref_ck c_fb_ck c_hold c_up c_upb c_dn c_dnb b_pfd 0 pfd
xc_cp c_up c_upb c_dn c_dnb c_ib_cp c_ib_buf c_en c_vctrl b_cp 0 cp
xc_lpf c_vctrl c_en b_lpf 0 lpf
xc_ctrl c_vctrl c_ib_vco c_hold c_pctl b_ctrl 0 vco_ctrl
xc_core c_pctl c_hold c_vco_ck c_clk_out b_core 0 vco_core
xc_div4 c_vco_ck c_hold c_fb_ck b_div4 0 div4
xc_pwr c_en c_run c_ready_raw c_ready b_det c_vddd_sw b_pwr 0 lockdet_pwr
xc_load c_clk_out 0 cparasitic c=100f
xc_load_ready c_ready 0 cparasitic c=100f

.control
set num_threads=1
op
print all > nodes.txt
tran 0.2n 212n 0 1n
meas tran idd_a avg i(vidd) from=85.333n to=210.333n
meas tran iddd_a avg i(viddd) from=85.333n to=210.333n
let idd_off_na = (idd_a + iddd_a) * 1e9
let iddd_off_na = iddd_a * 1e9
print idd_off_na iddd_off_na

* share of each block; pwr is the isolation gate on vdd, det the header's leakage
* from vddd. The copy has no detector behind its header, to halve the run, because
* the main copy's vddd current already holds it.
let blocks_na = 0
let analog_na = 0
foreach block bias stop refbuf pfd cp lpf ctrl core div4 pwr det
  meas tran i_$block avg i(vb_$block) from=85.333n to=210.333n
  let share_na = i_$block * 1e9
  let blocks_na = blocks_na + share_na
  echo off_{$block}_na = $&share_na
end
let lockdet_na = (i_pwr + i_det) * 1e9
let analog_na = blocks_na - lockdet_na
echo "idd_off_analog_na = $&analog_na"
echo "idd_off_lockdet_na = $&lockdet_na"
print blocks_na
.endc
.end
