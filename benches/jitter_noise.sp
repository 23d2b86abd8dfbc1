jitter_noise: one ring delay cell at its switching point, noise current into its output
* corner, cells, the delay cell as jitter_cell and the lock point vlock, written by tools/jitter.py
.include jitter_noise.inc

* More Newton iterations before gmin stepping. At slow the bisection's first
* point (0.74 V) fell back to a transient op when the lock point moved by 0.1 mV.
.options itl1=1000

* supply, enable and bias
vsup vdd 0 {vdd}
ven en 0 {vdd}
vlow low 0 0
xbias en ib_cp ib_vco ib_buf hold_bias vdd 0 bias
xmp_cp ib_cp ib_cp vdd vdd sg13_lv_pmos w=16u l=2u
xmp_buf ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u

* pctl at the lock point, the ring in reset as its load (as in loop_pm_ac)
vctl vctrl 0 {vlock}
xctrl vctrl ib_vco low pctl vdd 0 vco_ctrl
xcore pctl vdd vco_ck clk_out vdd 0 vco_core
xw_pctl pctl 0 cparasitic c=8f

* a running copy of the ring on a held copy of that pctl, released from reset at
* 1 ns, for the lock point's control current a cell
vpctl pctl_held 0 0.5
vhold_run hold_run 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
vholdb_run holdb_run 0 pwl(0 0 1n 0 1.2n {vdd})
vrun vdd run_vdd 0
xrun1 run2p run2n run1p run1n pctl_held hold_run holdb_run vdd run_vdd 0 jitter_cell
xrun2 run1n run1p run2p run2n pctl_held hold_run holdb_run holdb_run run_vdd 0 jitter_cell

* measured cell, its supply through an ammeter, loaded by the next cell
vswitch switch 0 0.5
vcell vdd cell_vdd 0
xcell switch switch outp outn pctl_held low vdd vdd cell_vdd 0 jitter_cell
xnext outn outp nextp nextn pctl_held low vdd vdd vdd 0 jitter_cell
iinject 0 outp dc 0 ac 1

* kit resistors for the noise check, 4kTR against .noise
xr_ppd ppd 0 0 rppd w=0.5u l=20u b=0
iinject_ppd 0 ppd dc 0 ac 1
xr_sil sil 0 0 rsil w=0.5u l=20u b=0
iinject_sil 0 sil dc 0 ac 1

.control
set num_threads=1

* Carry pctl onto the held copy and run the ring. The measured cell's inputs are
* then held equal, at the level where the cell carries the running ring's current.
* Shell variables keep the figures, since every analysis starts a plot of its own.
op
let pctl_v = v(pctl)
let vdd_v = v(vdd)
set pctl_v = "$&pctl_v"
set vdd_v = "$&vdd_v"
alter vpctl = $&pctl_v
tran 0.05n 60n
meas tran run_a avg i(vrun) from=20n to=60n
let running_ua = run_a / 2 * 1e6
set running_ua = "$&running_ua"
let target_a = run_a / 2
set target_a = "$&target_a"
* Bisection by operating points rather than a DC sweep, which lost
* convergence at slow. The cell current rises with the input level.
set low_v = 0.4
set high_v = $vdd_v
repeat 14
  let middle = ($low_v + $high_v) / 2
  set middle = "$&middle"
  alter vswitch = $middle
  op
  let now_a = i(vcell)
  if now_a lt $target_a
    set low_v = $middle
  else
    set high_v = $middle
  end
end
let gap = $high_v - $low_v
if gap gt 0.001
  echo "error: the held cell never carries the running ring's current"
  quit 1
end
set switch_v = $middle
let cell_spread_v = abs(v(outp) - v(outn))
let cell_ua = i(vcell) * 1e6
echo "pctl_v = $pctl_v"
echo "running_ua = $running_ua"
echo "switch_v = $switch_v"
echo "cell_spread_v = $&cell_spread_v"
echo "cell_ua = $&cell_ua"

* noise current into outp; the spectrum is the plot before the integrated one
noise v(outp) iinject dec 20 1k 1g
setplot previous
set wr_singlescale
set wr_vecnames
wrdata jitter_noise.dat inoise_spectrum

* resistor noise, input current to output voltage gives R
noise v(ppd) iinject_ppd dec 10 1k 1meg
setplot previous
wrdata jitter_rppd.dat onoise_spectrum inoise_spectrum
noise v(sil) iinject_sil dec 10 1k 1meg
setplot previous
wrdata jitter_rsil.dat onoise_spectrum inoise_spectrum

.endc
.end
