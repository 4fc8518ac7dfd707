# Carvox controller, 2.048 MHz
current_design carvox_ctrl

# Clock
# Flops on both edges make most register paths half a period long.
set period [expr {1000.0 / 2.048}]
set half [expr {$period / 2.0}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# The comparators strobe on the falling edge that starts Q4 and settle within about 80 ns, so their
# budget counts from that edge.
set_input_delay -clock clk -clock_fall -max 120 [get_ports {cmphi cmplo}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {cmphi cmplo}]

# rst_n is released from a register on the rising edge.
set_input_delay -clock clk -max [expr {0.2 * $half}] [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

# The phase driver and the code reader get a fifth of a quarter.
set_output_delay -clock clk -max [expr {0.2 * $half}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
