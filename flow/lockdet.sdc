# Lock detector constraints, 24 MHz reference
set clk_period 41.667

# At lock the PFD aligns fb_ck's rising edges with ref_ck's, so fb_ck is given
# ref_ck's waveform. The Gray count launched on fb_ck's rise is then timed
# against its capture on ref_ck's fall, half a period later, and so is the
# reference toggle from ref_ck's fall to fb_ck's rise. ref_ok, launched on
# fb_ck's fall into the ref_ck domain's synchroniser, gets a whole period.
create_clock -name ref_ck -period $clk_period [get_ports ref_ck]
create_clock -name fb_ck -period $clk_period [get_ports fb_ck]
set_clock_uncertainty 0.2 [all_clocks]

# The reference watchdog's first stage is caught on fb_ck's rise and read on its
# fall, and whatever is left of that half period is the time it has to resolve.
# Its paths are held to 3 ns, so at least 17 ns of it stay for resolution.
set_max_delay 3.0 -from [get_cells {ref_sample*}]

# hold and en are asynchronous and enter through a reset synchroniser in each domain
set_false_path -from [get_ports {hold en}]
set_input_transition 1.0 [get_ports {hold en}]

# ready goes to the isolation gate within a period
set_output_delay 0 -clock ref_ck [get_ports ready]
set_load 0.1 [get_ports ready]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
