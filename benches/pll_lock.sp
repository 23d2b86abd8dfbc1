pll_lock: whole macro from enable, filter discharged
* corner, cells, the top level, the detector as logic and t_enable, run and ramp, written by tools/pll_lock.py
* ramp = 0: settled supply, en rises at t_enable; ramp > 0: supply ramps from 0 V with en tied high
.include pll_lock.inc

* reltol eased from the include's 1e-4, a quarter off the run with the figures
* unchanged. The 50 ps step limit stays: at 100 ps the run stopped with
* 'timestep too small' at fast.
.options reltol=1e-3

* supply, measured on vdd only
vsup vsup 0 pwl(0 {ramp > 0 ? 0 : vdd} {ramp > 0 ? ramp : 1n} {vdd})
vidd vsup vdd 0
rsup vdd vdd_pin 0.5
vddd vddd 0 {vdd}

* 24 MHz bench reference through 50 ohm, 1 ns edges
vref ref_src 0 pulse(0 {vdd} 2n 1n 1n 19.8333n 41.6667n)
rref ref_src ref_in 50

* en through 1 kOhm, from its own edge or from the supply
ven en_src 0 pulse(0 {vdd} {t_enable} 1n 1n 1 2)
ren en_src en {ramp > 0 ? 1e12 : 1k}
rtie vdd_pin en {ramp > 0 ? 1k : 1e12}

xpll ref_in en clk_out ready vdd_pin vddd 0 pll
xload clk_out 0 cparasitic c=100f
xload_ready ready 0 cparasitic c=100f

.save v(clk_out) v(ready) v(en) v(vdd) v(xpll.vctrl) i(vidd)
.tran 50p {ramp + t_enable + run}
.control
set filetype=binary
* The detector's bridges would lower trtol from 7 to 1 for the whole circuit
* and slow the run; the analog time-step control stays as without them.
set xtrtol=7
run
write pll_lock.raw v(clk_out) v(ready) v(en) v(vdd) v(xpll.vctrl) i(vidd)
.endc
.end
