# DLL controller constraints

current_design dll_ctrl

# Update clock at 800 MHz (ps)
set clk_period 1250
create_clock -name upd_clk -period $clk_period [get_ports upd_clk]

# Drive and load the ports (fF)
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# Budget the ports
# The outside logic takes 20% of the period on each side. Hold is judged with
# no outside delay, so an input may change right at the clock edge.
set port_budget [expr {0.2 * $clk_period}]
set_input_delay  -clock upd_clk -max $port_budget $data_inputs
set_input_delay  -clock upd_clk -min 0 $data_inputs
set_output_delay -clock upd_clk -max $port_budget [all_outputs]
set_output_delay -clock upd_clk -min 0 [all_outputs]

# Derate cells and nets
set_timing_derate -late 1.05
set_timing_derate -early 0.95
