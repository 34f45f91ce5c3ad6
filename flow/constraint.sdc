current_design wescaf_cal

create_clock -name clk -period 125.0 [get_ports clk]

# osc_sq runs below 5 MHz; both of its edges clock counters
create_clock -name osc_sq -period 100.0 [get_ports osc_sq]

# The count crosses into clk 16 cycles after its counters stop, and their
# clear is released while the gate is low, so the domains are not timed
# against each other.
set_clock_groups -asynchronous -group {clk} -group {osc_sq}

# reset release passes a synchroniser
set_false_path -from [get_ports rst_n]

set_input_delay 25.0 -clock clk [get_ports target*]
set_output_delay 25.0 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
