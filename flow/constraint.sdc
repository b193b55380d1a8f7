# sigvtm_dig at 256 MHz
current_design sigvtm_dig

set clk_period 3.906
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.05 [get_clocks CLK]

# 5% derate, early and late, on cells and nets
# The SDCs that ORFS writes between steps drop it, so derate.tcl repeats these lines at every step.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator outputs move 0.1 to about 2 ns after CLK rises at the macro pin, and EN and RST_N
# are given the same window. CLK reaches this block and the comparators from the same pin, so the
# delays count from the port and the clock tree's latency eats into hold.
set_input_delay -clock CLK -min 0.1 $inputs
set_input_delay -clock CLK -max 2.2 $inputs

set_output_delay -clock CLK -min 0.0 [all_outputs]
set_output_delay -clock CLK -max 1.0 [all_outputs]
