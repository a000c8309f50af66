* Differential to CMOS converter
.subckt d2s inp inn en out vdd vss

* compare the line outputs
nm1 diode inn tail vss nmos_lvt nfin=16 $ 1 fF per side, offset 3.8 mV sigma
nm2 x inp tail vss nmos_lvt nfin=16 $ matches nm1
np1 diode diode vdd vdd pmos_lvt nfin=8 $ small x node, so mirror mismatch moves few ps
np2 x diode vdd vdd pmos_lvt nfin=8 $ matches np1

* tail, off when en is low
nm3 tail en tail_n vss nmos_rvt nfin=3 $ stack of two gives about 40 uA at tt
nm4 tail_n en vss vss nmos_rvt nfin=3 $ stack of two gives about 40 uA at tt

* Park x high while disabled, so that out is held low.
np3 x en vdd vdd pmos_lvt nfin=1 $ minimum, static pull-up

* restore full swing
np4 y x vdd vdd pmos_lvt nfin=5 $ threshold set for equal rise and fall delay
nn4 y x vss vss nmos_lvt nfin=1 $ threshold set for equal rise and fall delay
np5 z y vdd vdd pmos_lvt nfin=2 $ fanout 2
nn5 z y vss vss nmos_lvt nfin=2 $ fanout 2
np6 out z vdd vdd pmos_lvt nfin=4 $ about 1.5 fF of driver input
nn6 out z vss vss nmos_lvt nfin=4 $ about 1.5 fF of driver input

cw_diode diode vss {cwire}
cw_x x vss {cwire}
cw_tail tail vss {cwire}
cw_tail_n tail_n vss {cwire}
cw_y y vss {cwire}
cw_z z vss {cwire}
cw_out out vss {cwire}
.ends d2s
