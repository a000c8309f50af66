* vastdeskew analog top
.subckt vastdeskew_top ck_t ck_c bin0 bin1 bin2 bin3 bin4 bin5 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 en_dac en_line en_conv en_out wake dll_clk upd_clk late vdd vss

* pads
cpad_t ck_t vss {150f*cscale}
cpad_c ck_c vss {150f*cscale}

* bias
xbias iref_dac iref_rx iref_aux vdd_bias vss bias_ref

* receiver, DAC and line
xrx ck_t ck_c wake rxp rxn iref_rx vdd_rx vss clk_rx
xdac bin0 bin1 bin2 bin3 bin4 bin5 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 en_dac iref_dac idac vdd_dac vss dac
xline_bias idac en_line vbn vbp vdd_line_bias vss line_bias
xline rxp rxn linep linen vbn vbp vdd_line vss delay_line

* output path
xd2s linep linen en_conv d2s_out vdd_d2s vss d2s
xdrv d2s_out en_out drv_out vdd_drv vss out_drv

* Four splitters carry dll_clk so the output sees the replica splitter's delay at four times its load.
xsplit_out1 drv_out dll_clk split_spare1 vdd_split_out1 vss splitter
xsplit_out2 drv_out dll_clk split_spare2 vdd_split_out2 vss splitter
xsplit_out3 drv_out dll_clk split_spare3 vdd_split_out3 vss splitter
xsplit_out4 drv_out dll_clk split_spare4 vdd_split_out4 vss splitter

* replica branch
xd2s_r linep linen en_conv d2s_r_out vdd_d2s_r vss d2s
xdrv_r d2s_r_out en_conv drv_r_out vdd_drv_r vss out_drv_quarter
xsplit_r drv_r_out pad_t pad_c vdd_split_r vss splitter
xpad pad_t pad_c en_conv emu_p emu_n vdd_pad vss pad_emu
xrx_r emu_p emu_n en_conv rx_r_p rx_r_n iref_aux vdd_rx_r vss clk_rx_quarter

* phase detector inputs
xd2s_ref rxp rxn wake ref vdd_d2s_ref vss d2s
xd2s_fb rx_r_p rx_r_n en_conv fb vdd_d2s_fb vss d2s
xarb ref fb load late vdd_arb vss arbiter_pd

* update clock buffer and its equal dummy on fb
nbuf1_p ref_b ref vdd_buf vdd_buf pmos_lvt nfin=2 $ smallest that keeps the divider's edge under 20 ps
nbuf1_n ref_b ref vss vss nmos_lvt nfin=1
nbuf2_p div_clk ref_b vdd_buf vdd_buf pmos_lvt nfin=4 $ drives div4's first TSPC stage
nbuf2_n div_clk ref_b vss vss nmos_lvt nfin=2
ndum_p fb_b fb vdd_buf vdd_buf pmos_lvt nfin=2 $ same load on fb as on ref
ndum_n fb_b fb vss vss nmos_lvt nfin=1
nwake_p wake_n wake vdd_buf vdd_buf pmos_lvt nfin=1 $ minimum, static
nwake_n wake_n wake vss vss nmos_lvt nfin=1
xdiv div_clk wake_n upd_clk load vdd_div vss div4

* Supply meters, one 0 V source a block, so that a bench can read each block's current
vm_arb vdd vdd_arb 0
vm_bias vdd vdd_bias 0
vm_buf vdd vdd_buf 0
vm_d2s vdd vdd_d2s 0
vm_d2s_fb vdd vdd_d2s_fb 0
vm_d2s_r vdd vdd_d2s_r 0
vm_d2s_ref vdd vdd_d2s_ref 0
vm_dac vdd vdd_dac 0
vm_div vdd vdd_div 0
vm_drv vdd vdd_drv 0
vm_drv_r vdd vdd_drv_r 0
vm_line vdd vdd_line 0
vm_line_bias vdd vdd_line_bias 0
vm_pad vdd vdd_pad 0
vm_rx vdd vdd_rx 0
vm_rx_r vdd vdd_rx_r 0
vm_split_out1 vdd vdd_split_out1 0
vm_split_out2 vdd vdd_split_out2 0
vm_split_out3 vdd vdd_split_out3 0
vm_split_out4 vdd vdd_split_out4 0
vm_split_r vdd vdd_split_r 0

* wire loads
cw_rxp rxp vss {cwire}
cw_rxn rxn vss {cwire}
cw_idac idac vss {cwire}
cw_vbn vbn vss {cwire}
cw_vbp vbp vss {cwire}
cw_linep linep vss {cwire}
cw_linen linen vss {cwire}
cw_d2s_out d2s_out vss {cwire}
cw_drv_out drv_out vss {cwire}
cw_d2s_r_out d2s_r_out vss {cwire}
cw_drv_r_out drv_r_out vss {cwire}
cw_pad_t pad_t vss {cwire}
cw_pad_c pad_c vss {cwire}
cw_emu_p emu_p vss {cwire}
cw_emu_n emu_n vss {cwire}
cw_rx_r_p rx_r_p vss {cwire}
cw_rx_r_n rx_r_n vss {cwire}
cw_ref ref vss {cwire}
cw_fb fb vss {cwire}
cw_ref_b ref_b vss {cwire}
cw_fb_b fb_b vss {cwire}
cw_div_clk div_clk vss {cwire}
cw_wake_n wake_n vss {cwire}
cw_load load vss {cwire}
cw_iref_dac iref_dac vss {cwire}
cw_iref_rx iref_rx vss {cwire}
cw_iref_aux iref_aux vss {cwire}
.ends vastdeskew_top
