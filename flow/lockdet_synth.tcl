# yosys -c flow/lockdet_synth.tcl: rtl/lockdet.sv to build/lockdet/lockdet_synth.v
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out [expr {[info exists ::env(LOCKDET_OUT)] ? $::env(LOCKDET_OUT) : "build/lockdet"}]
file mkdir $out

read_liberty -lib $liberty
read_slang rtl/lockdet.sv
hierarchy -check -top lockdet
synth -top lockdet -flatten

dfflibmap -liberty $liberty
opt
abc -liberty $liberty
opt_clean -purge

# constants come from tie cells and no port is a bare assign
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

tee -o $out/lockdet_synth.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/lockdet_synth.v
