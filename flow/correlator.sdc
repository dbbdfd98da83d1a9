current_design correlator

set clk_period 15625
set io_delay [expr {$clk_period * 0.2}]

create_clock -name clock -period $clk_period [get_ports clock]
set_input_delay $io_delay -clock clock [all_inputs -no_clocks]
set_output_delay $io_delay -clock clock [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
