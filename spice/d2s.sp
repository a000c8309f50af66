* Differential to CMOS converter
.subckt d2s inp inn en out vdd vss

* compare the line outputs in two mirrored halves
* Each input drives one device into a mirror diode and one into a high-swing node, so that both sides of the
* line see the same load. With one half alone, the device on x enters triode while its input is high and adds
* enough gate capacitance to skew the line's last crossing by 0.5 to 1% of a 3.2 GHz period.
nm1 diode inn tail vss nmos_lvt nfin=8 $ with nm1b, 16 fins and 1 fF per side, offset 3.8 mV sigma
nm2 x inp tail vss nmos_lvt nfin=8 $ matches nm1
np1 diode diode vdd vdd pmos_lvt nfin=4 $ each half carries half the tail; small x node, so mismatch moves few ps
np2 x diode vdd vdd pmos_lvt nfin=4 $ matches np1
nm1b diode_b inp tail vss nmos_lvt nfin=8 $ mirrors nm1
nm2b x_b inn tail vss nmos_lvt nfin=8 $ mirrors nm2
np1b diode_b diode_b vdd vdd pmos_lvt nfin=4 $ mirrors np1
np2b x_b diode_b vdd vdd pmos_lvt nfin=4 $ mirrors np2

* tail, off when en is low
nm3 tail en tail_n vss nmos_rvt nfin=3 $ stack of two gives about 40 uA at tt
nm4 tail_n en vss vss nmos_rvt nfin=3 $ stack of two gives about 40 uA at tt

* Park x high while disabled, so that out is held low.
np3 x en vdd vdd pmos_lvt nfin=1 $ minimum, static pull-up
np3b x_b en vdd vdd pmos_lvt nfin=1 $ matches np3

* restore full swing
* The output splitters' falling edge into dll_clk is about 1.5 ps slower than their rising edge. It is taken
* up here rather than in the splitter, because the replica splitter's rising crossing also uses its outc side.
np4 y x vdd vdd pmos_lvt nfin=4 $ threshold set with nn6 for equal rise and fall at dll_clk
nn4 y x vss vss nmos_lvt nfin=1 $ threshold set with np4
np5 z y vdd vdd pmos_lvt nfin=2 $ fanout 2
nn5 z y vss vss nmos_lvt nfin=2 $ fanout 2
np6 out z vdd vdd pmos_lvt nfin=4 $ about 1.5 fF of driver input
nn6 out z vss vss nmos_lvt nfin=5 $ one fin over np6 to take up the output splitters' slower fall into 30 fF

* load x_b as y loads x
np4b y_b x_b vdd vdd pmos_lvt nfin=4 $ matches np4
nn4b y_b x_b vss vss nmos_lvt nfin=1 $ matches nn4

cw_diode diode vss {cwire}
cw_x x vss {cwire}
cw_diode_b diode_b vss {cwire}
cw_x_b x_b vss {cwire}
cw_tail tail vss {cwire}
cw_tail_n tail_n vss {cwire}
cw_y y vss {cwire}
cw_y_b y_b vss {cwire}
cw_z z vss {cwire}
cw_out out vss {cwire}
.ends d2s
