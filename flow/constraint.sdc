# DLL controller constraints

current_design dll_ctrl

# Update clock at 800 MHz and input clock at 3.2 GHz (ps)
# The flow reads the first clk_period for synthesis, so it stays a literal.
set clk_period 1250
set ref_period [expr {$clk_period / 4.0}]

# Declare ref as a virtual clock
# The controller has no ref pin.
create_clock -name ref -period $ref_period

# Declare upd_clk at a quarter of ref
# A generated clock needs its master's source pin, which a virtual clock
# lacks. upd_clk is therefore declared with four times the period and its
# rising edge on a ref rising edge, and the two clocks stay related.
create_clock -name upd_clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2.0}]] [get_ports upd_clk]

# Drive and load the ports (fF)
set bus_inputs [get_ports {rst_n stby reg_addr* reg_wdata* reg_we reg_re}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# Budget the ports
# The outside logic takes 20% of the period on each side. Hold is judged with
# no outside delay, so an input may change right at the clock edge.
set port_budget [expr {0.2 * $clk_period}]
set_input_delay  -clock upd_clk -max $port_budget $bus_inputs
set_input_delay  -clock upd_clk -min 0 $bus_inputs
set_output_delay -clock upd_clk -max $port_budget [all_outputs]
set_output_delay -clock upd_clk -min 0 [all_outputs]

# Time late against ref
# The arbiter's last flop launches late on the ref edge one period before the
# update edge, so the closest ref-to-upd_clk pair gives it one ref period. Its
# flop and wire take 20% of that period. Hold is judged at the ref edge that
# makes the update edge, three periods before late can change, which costs a
# few hold buffers on late.
set late_budget [expr {0.2 * $ref_period}]
set_input_delay -clock ref -max $late_budget [get_ports late]
set_input_delay -clock ref -min 0 [get_ports late]

# Derate cells and nets
set_timing_derate -late 1.05
set_timing_derate -early 0.95
