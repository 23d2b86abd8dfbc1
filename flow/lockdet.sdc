# Lock detector constraints, 24 MHz reference
set clk_period 41.667

# At lock the PFD aligns fb_ck's rising edges with ref_ck's, so fb_ck is given
# ref_ck's waveform. The Gray count launched on fb_ck's rise is then timed
# against its capture on ref_ck's fall, half a period later, and so are the
# two other crossings.
create_clock -name ref_ck -period $clk_period [get_ports ref_ck]
create_clock -name fb_ck -period $clk_period [get_ports fb_ck]
set_clock_uncertainty 0.2 [all_clocks]

# hold is asynchronous and enters through a reset synchroniser in each domain
set_false_path -from [get_ports hold]
set_input_transition 1.0 [get_ports hold]

# ready goes to the isolation gate within a period
set_output_delay 0 -clock ref_ck [get_ports ready]
set_load 0.1 [get_ports ready]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
