* Bias reference

.subckt bias_ref iref_dac iref_rx iref_aux vdd vss

* Each leg stacks an slvt device over an rvt device on one gate. The threshold
* difference holds the lower device in saturation, so the pair acts as a cascode
* without a bias line and fits under 0.22 V at the slow corner.

* Core PMOS mirror
rsource_p1 vdd source_p1 {24k*rscale} $ 60 mV drop at 2.5 uA lowers mirror offset
nmp1a mid_p1 gate_p source_p1 vdd pmos_rvt nfin=16 $ quarter of an output leg
nmp1b gate_n gate_p mid_p1 vdd pmos_slvt nfin=32 $ twice nmp1a keeps its source near vdd
rsource_p2 vdd source_p2 {24k*rscale} $ matches rsource_p1
nmp2a mid_p2 gate_p source_p2 vdd pmos_rvt nfin=16 $ matches nmp1a
nmp2b gate_p gate_p mid_p2 vdd pmos_slvt nfin=32 $ matches nmp1b

* Core NMOS pair
nmn1a mid_n1 gate_n vss vss nmos_rvt nfin=8 $ area set by offset against 90 mV across rbeta
nmn1b gate_n gate_n mid_n1 vss nmos_slvt nfin=16 $ twice nmn1a
nmn2a mid_n2 gate_n source_n vss nmos_rvt nfin=128 $ K = 16
nmn2b gate_p gate_n mid_n2 vss nmos_slvt nfin=256 $ K = 16 with nmn1b
* A triode stack stands in for the core resistor, so that the current follows the device corner
* and not the ideal passives' spread.
nmrb1 source_n vdd rb1 vss nmos_rvt nfin=1 $ five in series give about 2.5 uA per core leg at tt
nmrb2 rb1 vdd rb2 vss nmos_rvt nfin=1 $ stacked with nmrb1
nmrb3 rb2 vdd rb3 vss nmos_rvt nfin=1 $ stacked with nmrb1
nmrb4 rb3 vdd rb4 vss nmos_rvt nfin=1 $ stacked with nmrb1
nmrb5 rb4 vdd vss vss nmos_rvt nfin=1 $ stacked with nmrb1

* Start-up
* Two diodes from gate_p to gate_n pull the core out of its zero-current state.
* At the operating point they share under 0.1 V and pass below 1 nA.
nms1 mid_s mid_s gate_p vdd pmos_rvt nfin=1 $ smallest device
nms2 gate_n gate_n mid_s vdd pmos_rvt nfin=1 $ second diode halves the voltage per device

* Drive the output gate line
* A 40 uA copy of the core current through a diode like the output legs sets the filter's input, so that
* the core's own gate line carries no filter capacitor. Hung on the core, 0.5 pF held the core near zero
* current for over 100 ns at power-up.
nmk1a mid_k gate_n vss vss nmos_rvt nfin=128 $ 16 times nmn1a for 40 uA, slews the filter capacitor in about 20 ns
nmk1b gate_x gate_n mid_k vss nmos_slvt nfin=256 $ twice nmk1a
rsource_k vdd source_k {1.5k*rscale} $ same 60 mV drop as the output legs at 40 uA
nmkpa mid_kp gate_x source_k vdd pmos_rvt nfin=256 $ four times an output leg
nmkpb gate_x gate_x mid_kp vdd pmos_slvt nfin=512 $ twice nmkpa

* Filter the output gate line
* The output legs' gates sit behind an RC with its corner near 50 kHz, the capacitor on vdd, so that supply
* steps and the core's noise leave their gate-source voltage unchanged. A transmission gate across the
* resistor stays closed for about 170 ns after power-up, so the filter does not slow the start.
rfilt gate_x gate_pf {1meg*rscale} $ corner below 100 kHz at fast passives, under 2 mV of gate leakage drop at ss
cfilt gate_pf vdd {3p*cscale} $ on vdd, the output legs' source rail
rhold vdd hold {2.5meg*rscale} $ 250 ns power-up timer
chold hold vss {100f*cscale} $ 250 ns power-up timer
nmsp settle hold vdd vdd pmos_lvt nfin=1 $ minimum inverter
nmsn settle hold vss vss nmos_lvt nfin=1 $ minimum inverter
nmsbp settle_b settle vdd vdd pmos_lvt nfin=1 $ minimum inverter
nmsbn settle_b settle vss vss nmos_lvt nfin=1 $ minimum inverter
nmbyn gate_x settle gate_pf vss nmos_slvt nfin=16 $ transmission gate, about 2 kohm against the diode's 2.5 kohm
nmbyp gate_x settle_b gate_pf vdd pmos_slvt nfin=16 $ transmission gate, about 2 kohm against the diode's 2.5 kohm

* Output legs
rsource_o1 vdd source_o1 {6k*rscale} $ same 60 mV drop as the core at 10 uA
nmo1a mid_o1 gate_pf source_o1 vdd pmos_rvt nfin=64 $ 4 times nmp2a for 10 uA
nmo1b iref_dac gate_pf mid_o1 vdd pmos_slvt nfin=128 $ twice nmo1a
rsource_o2 vdd source_o2 {6k*rscale} $ same as rsource_o1
nmo2a mid_o2 gate_pf source_o2 vdd pmos_rvt nfin=64 $ same as nmo1a
nmo2b iref_rx gate_pf mid_o2 vdd pmos_slvt nfin=128 $ same as nmo1b
rsource_o3 vdd source_o3 {6k*rscale} $ same as rsource_o1
nmo3a mid_o3 gate_pf source_o3 vdd pmos_rvt nfin=64 $ same as nmo1a
nmo3b iref_aux gate_pf mid_o3 vdd pmos_slvt nfin=128 $ same as nmo1b

* Wire loads
cw_gate_p gate_p vss {cwire}
cw_gate_n gate_n vss {cwire}
cw_gate_pf gate_pf vss {cwire}
cw_hold hold vss {cwire}
cw_settle settle vss {cwire}
cw_settle_b settle_b vss {cwire}
cw_gate_x gate_x vss {cwire}
cw_mid_k mid_k vss {cwire}
cw_source_k source_k vss {cwire}
cw_mid_kp mid_kp vss {cwire}
cw_source_p1 source_p1 vss {cwire}
cw_source_p2 source_p2 vss {cwire}
cw_mid_p1 mid_p1 vss {cwire}
cw_mid_p2 mid_p2 vss {cwire}
cw_mid_n1 mid_n1 vss {cwire}
cw_mid_n2 mid_n2 vss {cwire}
cw_rb1 rb1 vss {cwire}
cw_rb2 rb2 vss {cwire}
cw_rb3 rb3 vss {cwire}
cw_rb4 rb4 vss {cwire}
cw_source_n source_n vss {cwire}
cw_mid_s mid_s vss {cwire}
cw_source_o1 source_o1 vss {cwire}
cw_source_o2 source_o2 vss {cwire}
cw_source_o3 source_o3 vss {cwire}
cw_mid_o1 mid_o1 vss {cwire}
cw_mid_o2 mid_o2 vss {cwire}
cw_mid_o3 mid_o3 vss {cwire}
cw_iref_dac iref_dac vss {cwire}
cw_iref_rx iref_rx vss {cwire}
cw_iref_aux iref_aux vss {cwire}

.ends bias_ref
