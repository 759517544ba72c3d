current_design snaptherm_counter

set ref_period 50.0
set osc_period 25.0

# CLOCKS
# osc is given its fastest rate with margin, 40 MHz.
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name osc -period $osc_period [get_ports osc]
set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# REFERENCE DOMAIN OUTPUTS
set_output_delay -clock clk_ref -max [expr {0.2 * $ref_period}] [get_ports {count[*] done count_site site_sel}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {count[*] done count_site site_sel}]

# TEST CLOCK OUTPUT
# clk_test is divider[1] of the osc domain, and a tester only counts its
# edges. It is timed as an osc output with a fifth of the period outside.
set_output_delay -clock osc -max [expr {0.2 * $osc_period}] [get_ports clk_test]
set_output_delay -clock osc -min 0.0 [get_ports clk_test]

# ASYNCHRONOUS INPUTS
# rst_n, test_force, site, alternate and test_clkout may change at any time
# and each enters through a two-register synchroniser (rst_n into both
# domains). Each is clocked by its destination, bounded by one period of it
# and has no hold check.
set_input_delay -clock osc 0.0 [get_ports {rst_n test_clkout}]
set_input_delay -clock clk_ref 0.0 [get_ports {test_force site alternate}]
set_max_delay $osc_period -ignore_clock_latency -from [get_ports {rst_n test_clkout}]
set_max_delay $ref_period -ignore_clock_latency -from [get_ports {test_force site alternate}]
set_false_path -hold -from [get_ports {rst_n test_force site alternate test_clkout}]

# CLOCK DOMAIN CROSSINGS
# gate into the oscillator domain, synchronised by gate_pipe
set_max_delay $osc_period -ignore_clock_latency -from [get_cells {gate$*}] -to [get_cells {gate_pipe[0]*}]
set_false_path -hold -from [get_cells {gate$*}] -to [get_cells {gate_pipe[0]*}]

# acknowledge back into the reference domain, synchronised by ack_pipe
set_max_delay $ref_period -ignore_clock_latency -from [get_cells {gate_pipe[1]*}] -to [get_cells {ack_pipe[0]*}]
set_false_path -hold -from [get_cells {gate_pipe[1]*}] -to [get_cells {ack_pipe[0]*}]

# edges is copied into captured on the fall of ack, two clk_ref edges after
# counting stopped, and holds until the next window starts. One reference
# period bounds the bits' skew, and a hold check has nothing to protect.
set_max_delay $ref_period -ignore_clock_latency -from [get_cells {edges*}] -to [get_cells {captured*}]
set_false_path -hold -from [get_cells {edges*}] -to [get_cells {captured*}]
