lockdet_pwr_leak: detector rail switched off, en low
.include spice/refbuf.spice
.include spice/lockdet_pwr.spice
.include build/lockdet/lockdet.spice

* supplies: vddd feeds the header, vddi the isolation gate, vdd the clock drivers
vsupd vddd 0 {vdd}
vsupi vddi 0 {vdd}
vsup vdd 0 {vdd}

* en and hold as the macro holds them in sleep, the reference running into refbuf
ven en_src 0 0
ren en_src en 1k
vhold hold_src 0 {vdd}
rhold hold_src hold 1k
vref ref_src 0 pulse(0 {vdd} 2n 1n 1n 19.833n 41.667n)
rref ref_src ref_in 50
xref ref_in en ref_ck vdd 0 refbuf
vfb fb_src 0 0
rfb fb_src fb_in 50
xfb fb_in en fb_ck vdd 0 refbuf

xpwr en en ready_raw ready vddd vddd_sw vddi 0 lockdet_pwr
xdet ref_ck fb_ck hold en ready_raw vddd_sw 0 lockdet
xw_ref ref_ck 0 cparasitic c=8f
xw_fb fb_ck 0 cparasitic c=8f
xw_hold hold 0 cparasitic c=18f
xw_raw ready_raw 0 cparasitic c=3f
xload ready 0 cparasitic c=100f

.control
set num_threads=1
save v(vddd_sw) v(ready) v(ready_raw) i(vsupd) i(vsupi)
op
tran 0.2n 46n

* switch and isolation current over one reference period
meas tran rail_a avg i(vsupd) from=4n to=45.667n
meas tran iso_a avg i(vsupi) from=4n to=45.667n
let leak_na = -(rail_a + iso_a) * 1e9
let leak_rail_na = -rail_a * 1e9
echo "leak_na = $&leak_na"
echo "leak_rail_na = $&leak_rail_na"

* rail and outputs at vss
meas tran rail_max max v(vddd_sw) from=4n to=45.667n
meas tran raw_max max v(ready_raw) from=4n to=45.667n
meas tran ready_max max v(ready) from=4n to=45.667n
let rail_off_mv = rail_max * 1000
let ready_off_mv = ready_max * 1000
if raw_max > ready_max
  let ready_off_mv = raw_max * 1000
end
echo "rail_off_mv = $&rail_off_mv"
echo "ready_off_mv = $&ready_off_mv"
.endc
.end
