pll_off: whole macro disabled, reference running
.include spice/pll.spice

* supplies, each measured
vsup vsup 0 {vdd}
vidd vsup vdd 0
vsupd vsupd 0 {vdd}
viddd vsupd vddd 0

* 24 MHz reference through 50 ohm keeps running while en is low
vref ref_src 0 pulse(0 {vdd} 2n 1n 1n 19.833n 41.667n)
rref ref_src ref_in 50

* en held low through 1 kOhm; currents are averaged over nine whole reference periods
ven en_src 0 0
ren en_src en 1k

xpll ref_in en clk_out vdd vddd 0 pll
xload clk_out 0 cparasitic c=100f

.control
set num_threads=1
op
print all > nodes.txt
tran 50p 500n
meas tran idd_a avg i(vidd) from=85.333n to=460.333n
meas tran iddd_a avg i(viddd) from=85.333n to=460.333n
let idd_off_na = (idd_a + iddd_a) * 1e9
let iddd_off_na = iddd_a * 1e9
print idd_off_na iddd_off_na
.endc
.end
