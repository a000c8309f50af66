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
rbeta source_n vss {30.9k*rscale} $ 2.5 uA per core leg at tt

* Start-up
* Two diodes from gate_p to gate_n pull the core out of its zero-current state.
* At the operating point they share under 0.1 V and pass below 1 nA.
nms1 mid_s mid_s gate_p vdd pmos_rvt nfin=1 $ smallest device
nms2 gate_n gate_n mid_s vdd pmos_rvt nfin=1 $ second diode halves the voltage per device

* Output legs
rsource_o1 vdd source_o1 {6k*rscale} $ same 60 mV drop as the core at 10 uA
nmo1a mid_o1 gate_p source_o1 vdd pmos_rvt nfin=64 $ 4 times nmp2a for 10 uA
nmo1b iref_dac gate_p mid_o1 vdd pmos_slvt nfin=128 $ twice nmo1a
rsource_o2 vdd source_o2 {6k*rscale} $ same as rsource_o1
nmo2a mid_o2 gate_p source_o2 vdd pmos_rvt nfin=64 $ same as nmo1a
nmo2b iref_rx gate_p mid_o2 vdd pmos_slvt nfin=128 $ same as nmo1b
rsource_o3 vdd source_o3 {6k*rscale} $ same as rsource_o1
nmo3a mid_o3 gate_p source_o3 vdd pmos_rvt nfin=64 $ same as nmo1a
nmo3b iref_aux gate_p mid_o3 vdd pmos_slvt nfin=128 $ same as nmo1b

* Wire loads
cw_gate_p gate_p vss {cwire}
cw_gate_n gate_n vss {cwire}
cw_source_p1 source_p1 vss {cwire}
cw_source_p2 source_p2 vss {cwire}
cw_mid_p1 mid_p1 vss {cwire}
cw_mid_p2 mid_p2 vss {cwire}
cw_mid_n1 mid_n1 vss {cwire}
cw_mid_n2 mid_n2 vss {cwire}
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
