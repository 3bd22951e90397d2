# vt_seq constraints

current_design vt_seq

# clock, 1 MHz
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# derate, 5% each way
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Budget q at 600 ns after a clock edge, the comparators' decision time. The
# code register takes q two clocks after the strobe, so this check is the harder one.
set_input_delay -max 600 -clock clk [get_ports {q[*]}]
set_input_delay -min 0 -clock clk [get_ports {q[*]}]

# pd is asynchronous and trim static. A fifth of the period still bounds
# recovery, removal and the trim paths.
set_input_delay -max 200 -clock clk [get_ports {pd trim[*]}]
set_input_delay -min 0 -clock clk [get_ports {pd trim[*]}]

# outputs drive level shifters and the code pins
set_output_delay -max 200 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
