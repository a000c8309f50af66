* Line bias
.subckt line_bias iin en vbn vbp vdd vss

* Switch the bias off while en is low
nmen enb en vss vss nmos_lvt nfin=1 $ minimum inverter
npen enb en vdd vdd pmos_lvt nfin=1 $ minimum inverter
npsw top enb vdd vdd pmos_lvt nfin=32 $ under 20 mV drop at full scale
nmdn vbn enb vss vss nmos_lvt nfin=2 $ discharges vbn and the decoupling in a few ns
* Hold vbp on its capacitor through standby, so that the wake starts at the old swing
nmho vbp_servo en vbp vss nmos_lvt nfin=2 $ transmission gate, opens the vbp loop in standby
npho vbp_servo enb vbp vdd pmos_lvt nfin=2 $ transmission gate, opens the vbp loop in standby

* Mirror the DAC current into the tail replica
npin iin iin top vdd pmos_slvt nfin=16 $ keeps iin above 0.3 V at full scale, ss
npmr xr iin top vdd pmos_slvt nfin=16 $ matches npin, the whole DAC current for low noise
nmtr xr vbn vss vss nmos_lvt nfin=4 $ half a cell tail, so a cell tail carries twice the DAC current

* Copy one side of a switched cell
* The replica's noise reaches every cell at once through vbp, so it runs at a whole cell's current.
nprd1 rd1 rout vdd vdd pmos_slvt nfin=20 $ matches the cell diode stack
nprd2 rd2 rout rd1 vdd pmos_slvt nfin=20 $ matches the cell diode stack
nprd3 rd3 rout rd2 vdd pmos_slvt nfin=20 $ matches the cell diode stack
nprd4 rd4 rout rd3 vdd pmos_slvt nfin=20 $ matches the cell diode stack
nprd5 rout rout rd4 vdd pmos_slvt nfin=20 $ matches the cell diode stack
nprb rout vbp vdd vdd pmos_slvt nfin=8 $ matches the cell bias load
nmri1 rout vdd ri vss nmos_slvt nfin=24 $ matches the cell input stack, fully on
nmri2 ri vdd rtail vss nmos_slvt nfin=24 $ matches the cell input stack, fully on
nmrt rtail vbn vss vss nmos_lvt nfin=8 $ matches the cell tail
crt rtail vss {40f*cscale} $ filters the replica tail reference

* Hold the tail replica drain at the cell tail voltage
npbt sb iin top vdd pmos_slvt nfin=4 $ quarter of the DAC current
npb1 b1 xr sb vdd pmos_slvt nfin=4 $ low density leaves the tail source in saturation
npb2 vbn rtail sb vdd pmos_slvt nfin=4 $ matches npb1
nmb1 b1 b1 nb1 vss nmos_lvt nfin=1 $ stacked pair for output resistance
nmb3 nb1 b1 vss vss nmos_lvt nfin=1 $ stacked with nmb1
nmb2 vbn b1 nb2 vss nmos_lvt nfin=1 $ stacked pair for output resistance
nmb4 nb2 b1 vss vss nmos_lvt nfin=1 $ stacked with nmb2
cbn vbn vss {100f*cscale} $ dominant pole of the tail loop

* Lift vbn at power-up, when the replica drain sits near vdd
nmsu top xr vbn vss nmos_rvt nfin=4 $ conducts only while xr sits far above vbn

* Set the swing reference
* The resistor drop grows with the DAC current and cancels the rise of the diode voltage,
* so the swing stays near 0.3 V over the whole code range.
nmrf refm vbn vss vss nmos_lvt nfin=4 $ the DAC current, for a quiet reference
nprf refm refm vdd vdd pmos_rvt nfin=8 $ weak inversion near 0.33 V
nprs swref iin top vdd pmos_slvt nfin=8 $ half of the DAC current
rsw swref refm {3.75k*rscale} $ cancels the diode slope over the code range

* Raise the swing slightly with vdd to cancel the residual supply slope of the line delay
rvc swref vss {550k*rscale} $ keeps the swing's supply slope at the reference current

* Hold the replica low level at the reference
nma1 a1 rout sa vss nmos_slvt nfin=6 $ low density for headroom
nma2 vbp_servo swref sa vss nmos_slvt nfin=6 $ matches nma1
nmat sa vbn vss vss nmos_lvt nfin=6 $ 1.5 times the DAC current, settles vbp within 1.6 ns at ss
npa1 a1 a1 vdd vdd pmos_lvt nfin=6 $ mirror load
npa2 vbp_servo a1 vdd vdd pmos_lvt nfin=6 $ mirror load
cbp vbp vdd {75f*cscale} $ narrows the vbp loop to filter the replica noise

* Add wire loads
cw_enb enb vss {cwire}
cw_top top vss {cwire}
cw_iin iin vss {cwire}
cw_vbn vbn vss {cwire}
cw_vbp vbp vss {cwire}
cw_vbp_servo vbp_servo vss {cwire}
cw_xr xr vss {cwire}
cw_rout rout vss {cwire}
cw_rtail rtail vss {cwire}
cw_ri ri vss {cwire}
cw_rd1 rd1 vss {cwire}
cw_rd2 rd2 vss {cwire}
cw_rd3 rd3 vss {cwire}
cw_rd4 rd4 vss {cwire}
cw_sb sb vss {cwire}
cw_b1 b1 vss {cwire}
cw_nb1 nb1 vss {cwire}
cw_nb2 nb2 vss {cwire}
cw_refm refm vss {cwire}
cw_swref swref vss {cwire}
cw_a1 a1 vss {cwire}
cw_sa sa vss {cwire}
.ends line_bias
