* TSPC divide-by-4
.subckt div4 clk rst out load vdd vss

* invert reset
nrst_inv rst_n rst vss vss nmos_lvt nfin=1 $ minimum, static
nprst_inv rst_n rst vdd vdd pmos_lvt nfin=1 $ minimum, static

* sample reset on the rising edge
npfirst_d first_top rst_n vdd vdd pmos_lvt nfin=1 $ minimum TSPC
npfirst_clk first_x clk first_top vdd pmos_lvt nfin=1 $ minimum TSPC
nfirst_d first_x rst_n vss vss nmos_lvt nfin=1 $ minimum TSPC
npfirst_pre first_y clk vdd vdd pmos_lvt nfin=1 $ minimum TSPC
nfirst_eval first_y first_x first_y_stack vss nmos_lvt nfin=1 $ minimum TSPC
nfirst_clk first_y_stack clk vss vss nmos_lvt nfin=1 $ minimum TSPC
npfirst_out reset_sample first_y vdd vdd pmos_lvt nfin=1 $ minimum TSPC
nfirst_out reset_sample clk first_q_stack vss nmos_lvt nfin=1 $ minimum TSPC
nfirst_foot first_q_stack first_y vss vss nmos_lvt nfin=1 $ minimum TSPC

* Hold the sample high while rst is high. Without it the node floats once the
* input clock stops in standby.
npsample_set reset_sample rst_n vdd vdd pmos_lvt nfin=1 $ only holds a floating node

* resample on the falling edge
nsecond_d second_bottom reset_sample vss vss nmos_lvt nfin=1 $ minimum TSPC
nsecond_clk second_x clk second_bottom vss nmos_lvt nfin=1 $ minimum TSPC
npsecond_d second_x reset_sample vdd vdd pmos_lvt nfin=1 $ minimum TSPC
nsecond_pre second_y clk vss vss nmos_lvt nfin=1 $ minimum TSPC
npsecond_eval second_y second_x second_y_stack vdd pmos_lvt nfin=1 $ minimum TSPC
npsecond_clk second_y_stack clk vdd vdd pmos_lvt nfin=1 $ minimum TSPC
nsecond_out enable second_y vss vss nmos_lvt nfin=1 $ minimum TSPC
npsecond_out enable clk second_q_stack vdd pmos_lvt nfin=1 $ minimum TSPC
npsecond_foot second_q_stack second_y vdd vdd pmos_lvt nfin=1 $ minimum TSPC

* Clear enable at once on rst. The first device keeps enable low while the
* clock is stopped, the second covers a clock still high.
nsecond_clear second_x rst vss vss nmos_lvt nfin=1 $ only holds a floating node
nenable_clear enable rst vss vss nmos_lvt nfin=2 $ overrides the output stack for half a cycle

* Gate the clock. enable only rises while clk is low, so no runt reaches the divider.
ngate_clk clock_gated_n clk gate_stack vss nmos_lvt nfin=2 $ series pair, twice minimum
ngate_enable gate_stack enable vss vss nmos_lvt nfin=2 $ series pair, twice minimum
npgate_clk clock_gated_n clk vdd vdd pmos_lvt nfin=1 $ minimum
npgate_enable clock_gated_n enable vdd vdd pmos_lvt nfin=1 $ minimum
nclock_gated clock_gated clock_gated_n vss vss nmos_lvt nfin=2 $ drives four clock gates of the first stage
npclock_gated clock_gated clock_gated_n vdd vdd pmos_lvt nfin=2 $ drives four clock gates of the first stage
nenable_inv enable_n enable vss vss nmos_lvt nfin=1 $ minimum, static
npenable_inv enable_n enable vdd vdd pmos_lvt nfin=1 $ minimum, static

* Divide by two. half is cleared low and quarter_n set high, so the first gated
* edge raises out and the first pulse is a whole one.
nphalf_d half_top half vdd vdd pmos_lvt nfin=1 $ minimum TSPC, fast enough at ss
nphalf_clk half_x clock_gated half_top vdd pmos_lvt nfin=1 $ minimum TSPC, fast enough at ss
nhalf_d half_x half vss vss nmos_lvt nfin=1 $ minimum TSPC, fast enough at ss
nphalf_pre half_y clock_gated vdd vdd pmos_lvt nfin=1 $ minimum TSPC, fast enough at ss
nhalf_eval half_y half_x half_y_stack vss nmos_lvt nfin=1 $ minimum TSPC, fast enough at ss
nhalf_clk half_y_stack clock_gated vss vss nmos_lvt nfin=1 $ minimum TSPC, fast enough at ss
nphalf_out half half_y vdd vdd pmos_lvt nfin=1 $ minimum TSPC, fast enough at ss
nhalf_out half clock_gated half_q_stack vss nmos_lvt nfin=1 $ minimum TSPC, fast enough at ss
nhalf_foot half_q_stack half_y vss vss nmos_lvt nfin=1 $ minimum TSPC, fast enough at ss
nhalf_clear half enable_n vss vss nmos_lvt nfin=1 $ only holds a floating node

* divide by two again
npquarter_d quarter_top quarter_n vdd vdd pmos_lvt nfin=1 $ minimum TSPC
npquarter_clk quarter_x half quarter_top vdd pmos_lvt nfin=1 $ minimum TSPC
nquarter_d quarter_x quarter_n vss vss nmos_lvt nfin=1 $ minimum TSPC
npquarter_pre quarter_y half vdd vdd pmos_lvt nfin=1 $ minimum TSPC
nquarter_eval quarter_y quarter_x quarter_y_stack vss nmos_lvt nfin=1 $ minimum TSPC
nquarter_clk quarter_y_stack half vss vss nmos_lvt nfin=1 $ minimum TSPC
npquarter_out quarter_n quarter_y vdd vdd pmos_lvt nfin=1 $ minimum TSPC
nquarter_out quarter_n half quarter_q_stack vss nmos_lvt nfin=1 $ minimum TSPC
nquarter_foot quarter_q_stack quarter_y vss vss nmos_lvt nfin=1 $ minimum TSPC
npquarter_set quarter_n enable vdd vdd pmos_lvt nfin=1 $ only holds a floating node

* drive the update clock
nout out quarter_n vss vss nmos_lvt nfin=2 $ 2 fF clock input plus wire
npout out quarter_n vdd vdd pmos_lvt nfin=2 $ 2 fF clock input plus wire

* Mark the ref period before each rising edge of out, where half and quarter_n are both high.
* Just after out rises, half leads quarter_n's fall and load pulses for one TSPC delay.
* ref is high then, so the arbiter's master is shut and ignores it.
nload_a load_n half load_stack vss nmos_lvt nfin=1 $ minimum NAND, light load on the TSPC outputs
nload_b load_stack quarter_n vss vss nmos_lvt nfin=1 $ minimum NAND, light load on the TSPC outputs
npload_a load_n half vdd vdd pmos_lvt nfin=1 $ minimum NAND, light load on the TSPC outputs
npload_b load_n quarter_n vdd vdd pmos_lvt nfin=1 $ minimum NAND, light load on the TSPC outputs
nload load load_n vss vss nmos_lvt nfin=1 $ drives two gate pairs in the arbiter
npload load load_n vdd vdd pmos_lvt nfin=1 $ drives two gate pairs in the arbiter

* wire loads
cw_rst_n rst_n vss {cwire}
cw_first_top first_top vss {cwire}
cw_first_x first_x vss {cwire}
cw_first_y first_y vss {cwire}
cw_first_y_stack first_y_stack vss {cwire}
cw_first_q_stack first_q_stack vss {cwire}
cw_reset_sample reset_sample vss {cwire}
cw_second_bottom second_bottom vss {cwire}
cw_second_x second_x vss {cwire}
cw_second_y second_y vss {cwire}
cw_second_y_stack second_y_stack vss {cwire}
cw_second_q_stack second_q_stack vss {cwire}
cw_enable enable vss {cwire}
cw_enable_n enable_n vss {cwire}
cw_gate_stack gate_stack vss {cwire}
cw_clock_gated_n clock_gated_n vss {cwire}
cw_clock_gated clock_gated vss {cwire}
cw_half_top half_top vss {cwire}
cw_half_x half_x vss {cwire}
cw_half_y half_y vss {cwire}
cw_half_y_stack half_y_stack vss {cwire}
cw_half_q_stack half_q_stack vss {cwire}
cw_half half vss {cwire}
cw_quarter_top quarter_top vss {cwire}
cw_quarter_x quarter_x vss {cwire}
cw_quarter_y quarter_y vss {cwire}
cw_quarter_y_stack quarter_y_stack vss {cwire}
cw_quarter_q_stack quarter_q_stack vss {cwire}
cw_quarter_n quarter_n vss {cwire}
cw_out out vss {cwire}
cw_load_n load_n vss {cwire}
cw_load_stack load_stack vss {cwire}
cw_load load vss {cwire}

.ends div4
