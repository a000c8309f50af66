* Behavioural stand-ins
* These replace blocks by name while the loop is brought up one block at a time.
* They are never part of a signed-off run.

.subckt bias_ref iref_dac iref_rx iref_aux vdd vss
i_dac vdd iref_dac 10u
i_rx vdd iref_rx 10u
i_aux vdd iref_aux 10u
.ends bias_ref

.subckt clk_rx inp inn en outp outn iref vdd vss
b_p drive_p vss v = v(en) > v(vdd)/2 ? v(vdd) - 0.15 + 0.15*tanh(12*(v(inp) - v(inn))) : v(vdd)
b_n drive_n vss v = v(en) > v(vdd)/2 ? v(vdd) - 0.15 - 0.15*tanh(12*(v(inp) - v(inn))) : v(vdd)
r_p drive_p outp 1k
r_n drive_n outn 1k
c_p outp vss 15f
c_n outn vss 15f
r_ref iref vss 30k
.ends clk_rx

.subckt clk_rx_quarter inp inn en outp outn iref vdd vss
b_p drive_p vss v = v(en) > v(vdd)/2 ? v(vdd) - 0.15 + 0.15*tanh(12*(v(inp) - v(inn))) : v(vdd)
b_n drive_n vss v = v(en) > v(vdd)/2 ? v(vdd) - 0.15 - 0.15*tanh(12*(v(inp) - v(inn))) : v(vdd)
r_p drive_p outp 1k
r_n drive_n outn 1k
c_p outp vss 15f
c_n outn vss 15f
r_ref iref vss 30k
.ends clk_rx_quarter

* DAC current (1024 + code) x 20 nA into iout
.subckt dac bin0 bin1 bin2 bin3 bin4 bin5 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 en iref iout vdd vss
b_out iout vss i = v(en) > v(vdd)/2 ? 20n*(1024 + (v(bin0) + 2*v(bin1) + 4*v(bin2) + 8*v(bin3) + 16*v(bin4) + 32*v(bin5) + 64*(v(therm0) + v(therm1) + v(therm2) + v(therm3) + v(therm4) + v(therm5) + v(therm6) + v(therm7) + v(therm8) + v(therm9) + v(therm10) + v(therm11) + v(therm12) + v(therm13) + v(therm14)))/v(vdd)) : 0
r_ref iref vss 30k
.ends dac

* vbn carries the DAC current as 10 mV per uA
.subckt line_bias iin en vbn vbp vdd vss
v_sense vdd sense 0
r_in sense iin 1k
b_bn vbn_drive vss v = v(en) > v(vdd)/2 ? i(v_sense)*1e4 : 0
r_bn vbn_drive vbn 1k
c_bn vbn vss 100f
b_bp vbp vss v = v(vdd) - 0.3
.ends line_bias

* Cell current is three times the DAC current, charging 10 fF per side over a 0.3 V swing
.subckt delay_cell inp inn outp outn vbn vbp vdd vss
b_p vdd outp i = (v(vdd) - v(outp))*3e-4*v(vbn)/0.3 - 3e-4*v(vbn)*(0.5 + 0.5*tanh(30*(v(inn) - v(inp))))
b_n vdd outn i = (v(vdd) - v(outn))*3e-4*v(vbn)/0.3 - 3e-4*v(vbn)*(0.5 + 0.5*tanh(30*(v(inp) - v(inn))))
c_p outp vdd 10f
c_n outn vdd 10f
r_p outp vdd 100k
r_n outn vdd 100k
.ends delay_cell

.subckt d2s inp inn en out vdd vss
b_out drive vss v = v(en) > v(vdd)/2 ? v(vdd)*(0.5 + 0.5*tanh(60*(v(inp) - v(inn)))) : 0
r_out drive out 1k
c_out out vss 8f
.ends d2s

.subckt out_drv in en out vdd vss
b_out drive vss v = v(vdd)*(0.5 + 0.5*tanh(40*(v(in) - v(vdd)/2)))
r_out drive out 100
c_out out vss 40f
.ends out_drv

.subckt out_drv_quarter in en out vdd vss
b_out drive vss v = v(vdd)*(0.5 + 0.5*tanh(40*(v(in) - v(vdd)/2)))
r_out drive out 400
c_out out vss 10f
.ends out_drv_quarter

.subckt splitter in outt outc vdd vss
b_t drive_t vss v = v(vdd)*(0.5 + 0.5*tanh(40*(v(in) - v(vdd)/2)))
b_c drive_c vss v = v(vdd)*(0.5 - 0.5*tanh(40*(v(in) - v(vdd)/2)))
r_t drive_t outt 100
r_c drive_c outc 100
c_t outt vss 5f
c_c outc vss 5f
.ends splitter

.subckt pad_emu int inc en outp outn vdd vss
r_tp int outp 1780
r_tv outp vdd 1400
r_cp inc outn 1780
r_cv outn vdd 1400
c_p outp vss 9.4f
c_n outn vss 9.4f
.ends pad_emu

* late is fb sampled low at ref's rising edge, registered again on the next one where load is high
.subckt arbiter_pd ref fb load late vdd vss
a_in [ref fb load] [d_ref d_fb d_load] arbiter_in
.model arbiter_in adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
a_inv d_fb d_fb_n arbiter_inv
a_load_inv d_load d_load_n arbiter_inv
.model arbiter_inv d_inverter rise_delay=1p fall_delay=1p
a_sample d_fb_n d_ref null null d_first d_first_n arbiter_flop
a_pick_new [d_first d_load] d_new arbiter_and
a_pick_old [d_late d_load_n] d_old arbiter_and
.model arbiter_and d_and rise_delay=1p fall_delay=1p
a_pick [d_new d_old] d_next arbiter_or
.model arbiter_or d_or rise_delay=1p fall_delay=1p
a_retime d_next d_ref null null d_late d_late_n arbiter_flop
.model arbiter_flop d_dff clk_delay=20p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
a_out [d_late] [late] arbiter_out
.model arbiter_out dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p
.ends arbiter_pd

.subckt div4 clk rst out load vdd vss
a_in [clk rst] [d_clk d_rst] div_in
.model div_in adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
a_half d_half_n d_clk null d_rst d_half d_half_n div_flop
a_quarter d_quarter_n d_half null d_rst d_quarter d_quarter_n div_flop
.model div_flop d_dff clk_delay=10p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
a_load [d_half d_quarter_n] d_load div_and
.model div_and d_and rise_delay=1p fall_delay=1p
a_out [d_quarter d_load] [out load] div_out
.model div_out dac_bridge out_low=0 out_high=0.7 t_rise=20p t_fall=20p
.ends div4

.subckt delay_line inp inn outp outn vbn vbp vdd vss
r_inp inp n0p 1
r_inn inn n0n 1
x0 n0p n0n n1p n1n vbn vbp vdd vss delay_cell
x1 n1p n1n n2p n2n vbn vbp vdd vss delay_cell
x2 n2p n2n n3p n3n vbn vbp vdd vss delay_cell
x3 n3p n3n n4p n4n vbn vbp vdd vss delay_cell
x4 n4p n4n n5p n5n vbn vbp vdd vss delay_cell
x5 n5p n5n n6p n6n vbn vbp vdd vss delay_cell
x6 n6p n6n n7p n7n vbn vbp vdd vss delay_cell
x7 n7p n7n n8p n8n vbn vbp vdd vss delay_cell
x8 n8p n8n n9p n9n vbn vbp vdd vss delay_cell
x9 n9p n9n n10p n10n vbn vbp vdd vss delay_cell
x10 n10p n10n n11p n11n vbn vbp vdd vss delay_cell
x11 n11p n11n n12p n12n vbn vbp vdd vss delay_cell
x12 n12p n12n n13p n13n vbn vbp vdd vss delay_cell
x13 n13p n13n n14p n14n vbn vbp vdd vss delay_cell
x14 n14p n14n n15p n15n vbn vbp vdd vss delay_cell
x15 n15p n15n n16p n16n vbn vbp vdd vss delay_cell
x16 n16p n16n n17p n17n vbn vbp vdd vss delay_cell
x17 n17p n17n n18p n18n vbn vbp vdd vss delay_cell
x18 n18p n18n n19p n19n vbn vbp vdd vss delay_cell
x19 n19p n19n n20p n20n vbn vbp vdd vss delay_cell
x20 n20p n20n n21p n21n vbn vbp vdd vss delay_cell
x21 n21p n21n n22p n22n vbn vbp vdd vss delay_cell
x22 n22p n22n n23p n23n vbn vbp vdd vss delay_cell
x23 n23p n23n n24p n24n vbn vbp vdd vss delay_cell
r_outp n24p outp 1
r_outn n24n outn 1
.ends delay_line
