* Arbiter phase detector
.subckt arbiter_pd ref fb load late vdd vss

* buffer ref for the retiming clocks
nref_inv ref_n ref vss vss nmos_lvt nfin=1 $ light load on ref
npref_inv ref_n ref vdd vdd pmos_lvt nfin=1 $ light load on ref
nref_buf ref_buf ref_n vss vss nmos_lvt nfin=2 $ drives delay chain and output flop
npref_buf ref_buf ref_n vdd vdd pmos_lvt nfin=2 $ drives delay chain and output flop

* load fb like ref
nfb_inv fb_n fb vss vss nmos_lvt nfin=1 $ matches nref_inv
npfb_inv fb_n fb vdd vdd pmos_lvt nfin=1 $ matches npref_inv
nfb_dummy fb_dummy fb_n vss vss nmos_lvt nfin=3 $ gate load of ref_buf plus the flop's ref_n gates
npfb_dummy fb_dummy fb_n vdd vdd pmos_lvt nfin=3 $ gate load of ref_buf plus the flop's ref_n gates

* Grant the first rising edge. A grant is released only when both inputs are
* low, because a plain SR latch hands it to the loser when the winner falls first.
nref_grant grant_ref_n grant_fb_n ref_pull vss nmos_lvt nfin=2 $ cross-coupled, sets the resolve time
nref_set ref_pull ref vss vss nmos_lvt nfin=2 $ set input
nref_keep ref_pull fb ref_hold vss nmos_lvt nfin=1 $ holds the grant while fb is high
nref_hold ref_hold grant_ref vss vss nmos_lvt nfin=1 $ hold path only
npref_lock grant_ref_n grant_fb_n vdd vdd pmos_lvt nfin=1 $ locks out ref while fb holds the grant
npref_fb ref_free fb vdd vdd pmos_lvt nfin=4 $ release in a 5 ps both-low gap, on top so ref_free is charged
npref_free grant_ref_n ref ref_free vdd pmos_lvt nfin=4 $ release in a 5 ps both-low gap
npref_hold ref_free grant_ref vdd vdd pmos_lvt nfin=1 $ static pull-up when not granted

* grant fb
nfb_grant grant_fb_n grant_ref_n fb_pull vss nmos_lvt nfin=2 $ matches nref_grant
nfb_set fb_pull fb vss vss nmos_lvt nfin=2 $ matches nref_set
nfb_keep fb_pull ref fb_hold vss nmos_lvt nfin=1 $ matches nref_keep
nfb_hold fb_hold grant_fb vss vss nmos_lvt nfin=1 $ matches nref_hold
npfb_lock grant_fb_n grant_ref_n vdd vdd pmos_lvt nfin=1 $ matches npref_lock
npfb_ref fb_free ref vdd vdd pmos_lvt nfin=4 $ matches npref_fb
npfb_free grant_fb_n fb fb_free vdd pmos_lvt nfin=4 $ matches npref_free
npfb_hold fb_free grant_fb vdd vdd pmos_lvt nfin=1 $ matches npref_hold

* buffer the grants
ngrant_ref grant_ref grant_ref_n vss vss nmos_lvt nfin=1 $ minimum
npgrant_ref grant_ref grant_ref_n vdd vdd pmos_lvt nfin=1 $ minimum
ngrant_fb grant_fb grant_fb_n vss vss nmos_lvt nfin=1 $ matches ngrant_ref
npgrant_fb grant_fb grant_fb_n vdd vdd pmos_lvt nfin=1 $ matches npgrant_ref

* delay the retiming clock
ndelay1 delay1 ref_buf vss vss nmos_rvt nfin=1 $ slow minimum stage
npdelay1 delay1 ref_buf vdd vdd pmos_rvt nfin=1 $ slow minimum stage
ndelay2 delay2 delay1 vss vss nmos_rvt nfin=1 $ slow minimum stage
npdelay2 delay2 delay1 vdd vdd pmos_rvt nfin=1 $ slow minimum stage
ndelay3 delay3 delay2 vss vss nmos_rvt nfin=1 $ slow minimum stage
npdelay3 delay3 delay2 vdd vdd pmos_rvt nfin=1 $ slow minimum stage
ndelay4 ref_late delay3 vss vss nmos_rvt nfin=1 $ slow minimum stage
npdelay4 ref_late delay3 vdd vdd pmos_rvt nfin=1 $ slow minimum stage

* Load two stages to reach the sample time with few devices.
cdelay1 delay1 vss {1.1f*cscale}
cdelay3 delay3 vss {1.1f*cscale}

* sample the grant on the late clock
npretime_d retime_top grant_ref vdd vdd pmos_lvt nfin=1 $ minimum TSPC
npretime_clk retime_first ref_late retime_top vdd pmos_lvt nfin=1 $ minimum TSPC
nretime_d retime_first grant_ref vss vss nmos_lvt nfin=1 $ minimum TSPC
npretime_pre retime_second ref_late vdd vdd pmos_lvt nfin=1 $ minimum TSPC
nretime_eval retime_second retime_first retime_stack vss nmos_lvt nfin=1 $ minimum TSPC
nretime_clk retime_stack ref_late vss vss nmos_lvt nfin=1 $ minimum TSPC
npretime_out decision_n retime_second vdd vdd pmos_lvt nfin=1 $ minimum TSPC
nretime_out decision_n ref_late decision_stack vss nmos_lvt nfin=1 $ minimum TSPC
nretime_foot decision_stack retime_second vss vss nmos_lvt nfin=1 $ minimum TSPC

* Pick the new decision only in the ref period that load marks, else recirculate late.
* load changes a divider clock-to-q after ref rises, once the master below has shut.
nload_inv load_n load vss vss nmos_lvt nfin=1 $ minimum, static
npload_inv load_n load vdd vdd pmos_lvt nfin=1 $ minimum, static
nlate_hold late_hold late vss vss nmos_lvt nfin=1 $ minimum, keeps the hold path static
nplate_hold late_hold late vdd vdd pmos_lvt nfin=1 $ minimum, keeps the hold path static
npick_new sample load decision_n vss nmos_lvt nfin=1 $ minimum transmission gate into one C2MOS gate pair
nppick_new sample load_n decision_n vdd pmos_lvt nfin=1 $ minimum transmission gate into one C2MOS gate pair
npick_old sample load_n late_hold vss nmos_lvt nfin=1 $ minimum transmission gate into one C2MOS gate pair
nppick_old sample load late_hold vdd pmos_lvt nfin=1 $ minimum transmission gate into one C2MOS gate pair

* register on the next ref edge
npmaster_d master_top sample vdd vdd pmos_lvt nfin=1 $ minimum C2MOS, glitch free
npmaster_clk master ref_buf master_top vdd pmos_lvt nfin=1 $ minimum C2MOS, glitch free
nmaster_clk master ref_n master_bottom vss nmos_lvt nfin=1 $ minimum C2MOS, glitch free
nmaster_d master_bottom sample vss vss nmos_lvt nfin=1 $ minimum C2MOS, glitch free
npslave_d slave_top master vdd vdd pmos_lvt nfin=1 $ minimum C2MOS, glitch free
npslave_clk slave ref_n slave_top vdd pmos_lvt nfin=1 $ minimum C2MOS, glitch free
nslave_clk slave ref_buf slave_bottom vss nmos_lvt nfin=1 $ minimum C2MOS, glitch free
nslave_d slave_bottom master vss vss nmos_lvt nfin=1 $ minimum C2MOS, glitch free
nlate late slave vss vss nmos_lvt nfin=2 $ drives the controller input
nplate late slave vdd vdd pmos_lvt nfin=2 $ drives the controller input

* wire loads
cw_ref_n ref_n vss {cwire}
cw_ref_buf ref_buf vss {cwire}
cw_fb_n fb_n vss {cwire}
cw_fb_dummy fb_dummy vss {cwire}
cw_grant_ref_n grant_ref_n vss {cwire}
cw_grant_fb_n grant_fb_n vss {cwire}
cw_ref_pull ref_pull vss {cwire}
cw_fb_pull fb_pull vss {cwire}
cw_ref_hold ref_hold vss {cwire}
cw_fb_hold fb_hold vss {cwire}
cw_ref_free ref_free vss {cwire}
cw_fb_free fb_free vss {cwire}
cw_grant_ref grant_ref vss {cwire}
cw_grant_fb grant_fb vss {cwire}
cw_delay1 delay1 vss {cwire}
cw_delay2 delay2 vss {cwire}
cw_delay3 delay3 vss {cwire}
cw_ref_late ref_late vss {cwire}
cw_retime_top retime_top vss {cwire}
cw_retime_first retime_first vss {cwire}
cw_retime_second retime_second vss {cwire}
cw_retime_stack retime_stack vss {cwire}
cw_decision_n decision_n vss {cwire}
cw_decision_stack decision_stack vss {cwire}
cw_load_n load_n vss {cwire}
cw_late_hold late_hold vss {cwire}
cw_sample sample vss {cwire}
cw_master_top master_top vss {cwire}
cw_master master vss {cwire}
cw_master_bottom master_bottom vss {cwire}
cw_slave_top slave_top vss {cwire}
cw_slave slave vss {cwire}
cw_slave_bottom slave_bottom vss {cwire}
cw_late late vss {cwire}

.ends arbiter_pd
