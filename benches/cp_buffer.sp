* cp_buffer: loop gain of the pump's dummy-node buffer over vctrl, and how well it tracks
.include spice/cp.spice
.include spice/bias.spice
.include spice/lpf.spice

* supplies and enable
vsup vdd 0 {vdd}
ven en 0 {vdd}

* pump switch drives, through a gate-like source impedance
vlow low 0 0
vhigh high 0 {vdd}
rup up low 1k
rupb upb high 1k
rdn dn low 1k
rdnb dnb high 1k

* buffer with its loop broken between the output and the inverting input
* The pump is idle (up and dn low), so both sources stay on the dummy node as in lock.
xbias en ib_cp ib_vco ib_buf hold_bias vdd 0 bias
xmp_vco ib_vco ib_vco vdd vdd sg13_lv_pmos w=2u l=1u
xpump up upb dn dnb ib_cp en vctrl dummy vdd 0 cp_pump
xbuf vctrl feedback dummy ib_buf en vdd 0 cp_ota
lbreak dummy feedback 1e6
cbreak feedback drive 1e3
vdrive drive 0 dc 0 ac 1

* vctrl held through the loop filter, level stepped by the control block
vset set 0 0.6
rset set vctrl 1meg
xlpf vctrl en vdd 0 lpf
xwire vctrl 0 cparasitic c=20f

* Tracking: a closed buffer with its own pump and bias, the pump idle as in lock,
* vctrl swept from 0 to vdd as the fraction frac of the supply
vfrac frac 0 0
btrack track 0 v = v(frac) * {vdd}
xbias_t en ib_cp_t ib_vco_t ib_buf_t hold_t vdd 0 bias
xmp_vco_t ib_vco_t ib_vco_t vdd vdd sg13_lv_pmos w=2u l=1u
xcp_t low high low high ib_cp_t ib_buf_t en track vdd 0 cp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* loop gain at each vctrl, one file a level for tools/loopgain.py
foreach level 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85
  alter vset dc = $level
  ac dec 50 1e3 10e9
  let loop = -v(dummy)/v(feedback)
  let lr = real(loop)
  let li = imag(loop)
  wrdata cp_buffer_loop_{$level}.dat lr li
end

* dummy node against vctrl over the supply
dc vfrac 0 1 0.005
let vctrl = v(track)
let error_idle = v(xcp_t.dummy) - v(track)
wrdata cp_buffer_track.dat vctrl error_idle
.endc
.end
