* Output driver for the replica
.subckt out_drv_quarter in en out vdd vss

* invert the clock for the gate latch
np1 in_b in vdd vdd pmos_lvt nfin=1 $ minimum, latch clock only
nn1 in_b in vss vss nmos_lvt nfin=1 $ minimum, latch clock only

* sample en on the rising edge
np2 a1_p en vdd vdd pmos_lvt nfin=1 $ minimum, not timing critical
np3 a1 in a1_p vdd pmos_lvt nfin=1 $ minimum
nn2 a1 en vss vss nmos_lvt nfin=1 $ minimum
np4 b1 in vdd vdd pmos_lvt nfin=1 $ minimum precharge
nn3 b1 a1 b1_n vss nmos_lvt nfin=1 $ minimum
nn4 b1_n in vss vss nmos_lvt nfin=1 $ minimum
np5 q1_b b1 vdd vdd pmos_lvt nfin=1 $ minimum
nn5 q1_b in q1_n vss nmos_lvt nfin=2 $ stack overpowers the rvt keeper np7
nn6 q1_n b1 vss vss nmos_lvt nfin=2 $ stack overpowers the rvt keeper np7

* The clock stops low in standby, which leaves q1_b and sync floating.
* Keep their disabled levels with weak feedback, so that a restarted
* clock can't pass a stale enable through the open latch.
np6 q1 q1_b vdd vdd pmos_lvt nfin=1 $ minimum
nn7 q1 q1_b vss vss nmos_lvt nfin=1 $ minimum
np7 q1_b q1 vdd vdd pmos_rvt nfin=1 $ weak keeper, single rvt fin

* resample on the next rising edge
np8 a2_p q1_b vdd vdd pmos_lvt nfin=1 $ minimum
np9 a2 in a2_p vdd pmos_lvt nfin=1 $ minimum
nn8 a2 q1_b vss vss nmos_lvt nfin=1 $ minimum
np10 b2 in vdd vdd pmos_lvt nfin=1 $ minimum precharge
nn9 b2 a2 b2_n vss nmos_lvt nfin=1 $ minimum
nn10 b2_n in vss vss nmos_lvt nfin=1 $ minimum
np11 sync b2 vdd vdd pmos_lvt nfin=2 $ overpowers the keeper nn14
nn11 sync in sync_n vss nmos_lvt nfin=1 $ minimum
nn12 sync_n b2 vss vss nmos_lvt nfin=1 $ minimum
np12 sync_b sync vdd vdd pmos_lvt nfin=1 $ minimum
nn13 sync_b sync vss vss nmos_lvt nfin=1 $ minimum
nn14 sync sync_b vss vss nmos_rvt nfin=1 $ weak keeper, about half of np11

* hold the enable while in is high
np13 hold_p sync vdd vdd pmos_lvt nfin=1 $ minimum
np14 hold_b in hold_p vdd pmos_lvt nfin=1 $ minimum
nn15 hold_b in_b hold_n vss nmos_lvt nfin=1 $ minimum
nn16 hold_n sync vss vss nmos_lvt nfin=1 $ minimum
np15 hold hold_b vdd vdd pmos_lvt nfin=1 $ minimum
nn17 hold hold_b vss vss nmos_lvt nfin=1 $ minimum

* gate the clock
np16 gate_b in vdd vdd pmos_lvt nfin=2 $ rise and fall balanced with the stack
np17 gate_b hold vdd vdd pmos_lvt nfin=2 $ static input
nn18 gate_b in gate_n vss nmos_lvt nfin=3 $ series pair at 1.5x the pull-up
nn19 gate_n hold vss vss nmos_lvt nfin=3 $ static input

* drive the load
np18 drive_a gate_b vdd vdd pmos_lvt nfin=4 $ as out_drv
nn20 drive_a gate_b vss vss nmos_lvt nfin=4 $ as out_drv
np19 drive_b drive_a vdd vdd pmos_lvt nfin=3 $ quarter of out_drv
nn21 drive_b drive_a vss vss nmos_lvt nfin=3 $ quarter of out_drv
np20 out drive_b vdd vdd pmos_lvt nfin=10 $ quarter of out_drv for a quarter of its load
nn22 out drive_b vss vss nmos_lvt nfin=8 $ quarter of out_drv for a quarter of its load

* Load drive_a about as in out_drv, so that its delay matches. The wire load makes
* the quarter stages relatively heavier, so the dummy is a little under the 18 fins removed.
np21 dummy drive_a vdd vdd pmos_lvt nfin=6 $ with nn23, delay of drive_a matched to out_drv
nn23 dummy drive_a vss vss nmos_lvt nfin=6 $ with np21, delay of drive_a matched to out_drv

cw_in_b in_b vss {cwire}
cw_a1_p a1_p vss {cwire}
cw_a1 a1 vss {cwire}
cw_b1 b1 vss {cwire}
cw_b1_n b1_n vss {cwire}
cw_q1_b q1_b vss {cwire}
cw_q1_n q1_n vss {cwire}
cw_q1 q1 vss {cwire}
cw_a2_p a2_p vss {cwire}
cw_a2 a2 vss {cwire}
cw_b2 b2 vss {cwire}
cw_b2_n b2_n vss {cwire}
cw_sync sync vss {cwire}
cw_sync_n sync_n vss {cwire}
cw_sync_b sync_b vss {cwire}
cw_hold_p hold_p vss {cwire}
cw_hold_b hold_b vss {cwire}
cw_hold_n hold_n vss {cwire}
cw_hold hold vss {cwire}
cw_gate_b gate_b vss {cwire}
cw_gate_n gate_n vss {cwire}
cw_drive_a drive_a vss {cwire}
cw_drive_b drive_b vss {cwire}
cw_out out vss {cwire}
cw_dummy dummy vss {cwire}
.ends out_drv_quarter
