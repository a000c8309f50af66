* Quarter clock receiver
.subckt clk_rx_quarter inp inn en outp outn iref vdd vss

* Mirror the reference
nref iref iref ref_src vss nmos_lvt nfin=8 $ diode for the 10 uA reference, 1.25 uA per fin in every mirror
nref_on ref_src vdd vss vss nmos_lvt nfin=8 $ always on, copies the switch drop of the mirror outputs
ntail tail iref tail_en vss nmos_lvt nfin=16 $ 2x mirror, 20 uA tail
nten tail_en en vss vss nmos_lvt nfin=16 $ same fins as the tail, so the mirror ratio holds

* Steer the tail
nin_p outn inp tail vss nmos_lvt nfin=2 $ steers the whole tail with 0.3 V input swing
nin_n outp inn tail vss nmos_lvt nfin=2 $ matches nin_p

* Load each side
npdio_p outp outp vdd vdd pmos_slvt nfin=1 $ diode half of the symmetric load
npbia_p outp vbp vdd vdd pmos_slvt nfin=2 $ carries most of the tail at the low level
npdio_n outn outn vdd vdd pmos_slvt nfin=1 $ matches npdio_p
npbia_n outn vbp vdd vdd pmos_slvt nfin=2 $ matches npbia_p

* Hold the outputs high when disabled
npoff_p outp en vdd vdd pmos_lvt nfin=1 $ only holds the node, kept small for load
npoff_n outn en vdd vdd pmos_lvt nfin=1 $ matches npoff_p

* Copy the low half cell at full scale
nprep_d rep rep vdd vdd pmos_slvt nfin=1 $ same as npdio_p
nprep_b rep vbp vdd vdd pmos_slvt nfin=2 $ same as npbia_p
nrep_in rep vdd rep_tail vss nmos_lvt nfin=2 $ same as the input device, fully on as in the low state
nrep rep_tail iref rep_en vss nmos_lvt nfin=16 $ 2x mirror, 20 uA, equal to the tail
nren rep_en en vss vss nmos_lvt nfin=16 $ same fins as nrep

* Set the low level reference
* Take the reference as a fixed fraction of vdd from a resistor ratio, so it is free of rscale and of the bias current.
rtop vdd lowref {60k*rscale}
rbot lowref ref_en {80k*rscale}
nden ref_en en vss vss nmos_lvt nfin=4 $ drop under 3 mV at 5 uA

* Servo vbp to the reference
namp_r amp_m rep amp_tail vss nmos_lvt nfin=8 $ input at the replica node, sized for offset
namp_f vbp lowref amp_tail vss nmos_lvt nfin=8 $ matches namp_r
npamp_m amp_m amp_m vdd vdd pmos_lvt nfin=4 $ mirror load, 5 uA each side, sized for offset
npamp_o vbp amp_m vdd vdd pmos_lvt nfin=4 $ matches npamp_m
namp_t amp_tail iref amp_en vss nmos_lvt nfin=8 $ 1x mirror, 10 uA for a fast servo at wake
naen amp_en en vss vss nmos_lvt nfin=8 $ same fins as namp_t
cvbp vbp vdd {10f*cscale} $ dominant pole of the servo and supply tracking of vbp

* Add wire loads
cw_outp outp vss {cwire}
cw_outn outn vss {cwire}
cw_ref_src ref_src vss {cwire}
cw_tail tail vss {cwire}
cw_tail_en tail_en vss {cwire}
cw_vbp vbp vss {cwire}
cw_rep rep vss {cwire}
cw_rep_tail rep_tail vss {cwire}
cw_rep_en rep_en vss {cwire}
cw_lowref lowref vss {cwire}
cw_ref_en ref_en vss {cwire}
cw_amp_m amp_m vss {cwire}
cw_amp_tail amp_tail vss {cwire}
cw_amp_en amp_en vss {cwire}

.ends clk_rx_quarter
