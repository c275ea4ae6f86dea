current_design calib4

set period 100.0
create_clock -name ck -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks ck]

# Signs settle long before the edge, and outputs drive kit buffers and switches.
set_input_delay [expr {0.2 * $period}] -clock ck [get_ports {sign1 sign2 sign3 sign4}]
set_output_delay [expr {0.2 * $period}] -clock ck [all_outputs]

# en and ok reset at once and are released through the synchroniser, so no edge times them
set_false_path -from [get_ports {en ok}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
