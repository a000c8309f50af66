* Segmented current DAC

.subckt dac bin0 bin1 bin2 bin3 bin4 bin5 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 en iref iout vdd vss

* Reference and cascode bias
* Sources run in deep subthreshold (about 0.36 nA a fin) as two-device stacks,
* which lifts vbn to about 0.1 V at ss. The reference stack is diode connected,
* so its drain sits at vbn, and the cascode diode above it sets the cascode gates
* so that every unit stack also sees vbn at its drain.
nrcas iref iref cas_ref vss nmos_lvt nfin=500 $ same current a fin as the unit cascodes
nrser cas_ref vdd vbn vss nmos_lvt nfin=32 $ same drop as the always-on unit devices
nrtop vbn vbn mid_ref vss nmos_rvt nfin=14000 $ 500 LSB at 56 fins a LSB, stacked
nrbot mid_ref vbn vss vss nmos_rvt nfin=14000 $ 500 LSB at 56 fins a LSB, stacked
cw_vbn vbn vss {cwire}
cw_cas_ref cas_ref vss {cwire}
cw_mid_ref mid_ref vss {cwire}

* Filter the cascode gate line
* The cascode gates do not change with the code, so they sit behind an RC with its corner below 100 kHz, the
* capacitor on vss. The capacitor also holds the cascode gates still when the tails swing at a code change, to
* avoid a slow current tail through every cascode.
rfilt_cas iref cas_f {0.85meg*rscale} $ corner near 62 kHz, 98 kHz at fast passives; low enough that the cascodes' gate leakage drop hardly moves with the code
ccas cas_f vss {3p*cscale} $ on vss, the rail of the cascodes' sources; 3.8 pF lengthened the bias start at ss by 70 ns
cw_cas_f cas_f vss {cwire}

* Bypass the filter at power-up and wake
* en charges a 350 ns timer, and the switch stays closed until it crosses the inverter's threshold, so the
* reference's 10 uA charges the cascode gates at power-up and after a long standby in about 100 ns instead
* of microseconds.
rhold en hold {3.5meg*rscale} $ 350 ns timer
chold hold vss {100f*cscale} $ 350 ns timer
nsettle_p settle hold vdd vdd pmos_lvt nfin=1 $ minimum inverter
nsettle_n settle hold vss vss nmos_lvt nfin=1 $ minimum inverter
nbyp_cas iref settle cas_f vss nmos_lvt nfin=16 $ settles the cascode gate line well within the timer
cw_hold hold vss {cwire}
cw_settle settle vss {cwire}

* Help the reference charge its gate lines at power-up
* The reference's 10 uA alone takes over 100 ns to charge the cascode capacitor and the units' gates. A PMOS
* adds its current for the first few tens of ns after power-up, fading as its gate follows vdd, and is off
* long before the bypass opens, so the lines are back at the reference's level by then. It is timed from vdd
* and not from en, so that a wake never pushes the held lines.
rboost vdd boost_g {0.5meg*rscale} $ 50 ns power-up timer
cboost boost_g vss {100f*cscale} $ 50 ns power-up timer
npboost iref boost_g vdd vdd pmos_lvt nfin=1 $ about 20 uA at first; two fins overshoot at ss
cw_boost_g boost_g vss {cwire}

* Standby
* Steer every unit to its dump while en is low, so that the sources, the cascodes and both gate lines stay
* biased. Series enables in the sources let their drains fall to 0 V, and on wake the drain-to-gate
* capacitance kicked the source gate line by 25 mV for about 10 ns.
nenb_p en_b en vdd vdd pmos_lvt nfin=2 $ drives the fixed leg's dump
nenb_n en_b en vss vss nmos_lvt nfin=2 $ drives the fixed leg's dump
cw_en_b en_b vss {cwire}

* Fixed leg of 896 LSB
* Fourteen 64-LSB units, so the current spans 896 to 1919 LSB (2.14:1). With sixteen (2:1) the line's range
* with fast devices hot at 0.665 V was 412 ps, short of the 440 ps that a 2.4 GHz period needs.
nftop src_fix vbn mid_fix vss nmos_rvt nfin=25088 $ 896 LSB at 56 fins a LSB, stacked
nfbot mid_fix vbn vss vss nmos_rvt nfin=25088 $ 896 LSB at 56 fins a LSB, stacked
nfser cas_fix vdd src_fix vss nmos_lvt nfin=56 $ always on, under 2 mV drop at 18 uA like nrser
nfcas tail_fix cas_f cas_fix vss nmos_lvt nfin=896 $ one fin a LSB like the reference cascode
nfout iout en tail_fix vss nmos_lvt nfin=28 $ same current a fin as the thermometer switches
nfdump vdd en_b tail_fix vss nmos_rvt nfin=14 $ same current a fin as the thermometer dumps
cw_src_fix src_fix vss {cwire}
cw_mid_fix mid_fix vss {cwire}
cw_cas_fix cas_fix vss {cwire}
cw_tail_fix tail_fix vss {cwire}
cw_iout iout vss {cwire}

* Bit bin0, 1 LSB
nb0top src_b0 vbn mid_b0 vss nmos_rvt nfin=28 $ 1 LSB at 56 fins a LSB for DNL
nb0bot mid_b0 vbn vss vss nmos_rvt nfin=28 $ 1 LSB at 56 fins a LSB for DNL
nb0ser cas_b0 vdd src_b0 vss nmos_lvt nfin=1 $ always on, same drop as nrser
nb0cas tail_b0 cas_f cas_b0 vss nmos_lvt nfin=1 $ one fin a LSB like the reference cascode
nb0on iout en out_b0 vss nmos_lvt nfin=1 $ opens the output in standby, same size as the switch
nb0out out_b0 bin0 tail_b0 vss nmos_lvt nfin=1 $ smallest switch for the feedthrough
nb0dump vdd bin0_b tail_b0 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nb0nandp bin0_b bin0 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nb0nandpe bin0_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nb0nandn bin0_b bin0 nand_b0 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nb0nandne nand_b0 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_b0 src_b0 vss {cwire}
cw_mid_b0 mid_b0 vss {cwire}
cw_cas_b0 cas_b0 vss {cwire}
cw_tail_b0 tail_b0 vss {cwire}
cw_out_b0 out_b0 vss {cwire}
cw_nand_b0 nand_b0 vss {cwire}
cw_bin0_b bin0_b vss {cwire}

* Bit bin1, 2 LSB
nb1top src_b1 vbn mid_b1 vss nmos_rvt nfin=56 $ 2 LSB at 56 fins a LSB for DNL
nb1bot mid_b1 vbn vss vss nmos_rvt nfin=56 $ 2 LSB at 56 fins a LSB for DNL
nb1ser cas_b1 vdd src_b1 vss nmos_lvt nfin=1 $ always on, same drop as nrser
nb1cas tail_b1 cas_f cas_b1 vss nmos_lvt nfin=2 $ one fin a LSB like the reference cascode
nb1on iout en out_b1 vss nmos_lvt nfin=1 $ opens the output in standby, same size as the switch
nb1out out_b1 bin1 tail_b1 vss nmos_lvt nfin=1 $ smallest switch for the feedthrough
nb1dump vdd bin1_b tail_b1 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nb1nandp bin1_b bin1 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nb1nandpe bin1_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nb1nandn bin1_b bin1 nand_b1 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nb1nandne nand_b1 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_b1 src_b1 vss {cwire}
cw_mid_b1 mid_b1 vss {cwire}
cw_cas_b1 cas_b1 vss {cwire}
cw_tail_b1 tail_b1 vss {cwire}
cw_out_b1 out_b1 vss {cwire}
cw_nand_b1 nand_b1 vss {cwire}
cw_bin1_b bin1_b vss {cwire}

* Bit bin2, 4 LSB
nb2top src_b2 vbn mid_b2 vss nmos_rvt nfin=112 $ 4 LSB at 56 fins a LSB for DNL
nb2bot mid_b2 vbn vss vss nmos_rvt nfin=112 $ 4 LSB at 56 fins a LSB for DNL
nb2ser cas_b2 vdd src_b2 vss nmos_lvt nfin=1 $ always on, same drop as nrser
nb2cas tail_b2 cas_f cas_b2 vss nmos_lvt nfin=4 $ one fin a LSB like the reference cascode
nb2on iout en out_b2 vss nmos_lvt nfin=1 $ opens the output in standby, same size as the switch
nb2out out_b2 bin2 tail_b2 vss nmos_lvt nfin=1 $ smallest switch for the feedthrough
nb2dump vdd bin2_b tail_b2 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nb2nandp bin2_b bin2 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nb2nandpe bin2_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nb2nandn bin2_b bin2 nand_b2 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nb2nandne nand_b2 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_b2 src_b2 vss {cwire}
cw_mid_b2 mid_b2 vss {cwire}
cw_cas_b2 cas_b2 vss {cwire}
cw_tail_b2 tail_b2 vss {cwire}
cw_out_b2 out_b2 vss {cwire}
cw_nand_b2 nand_b2 vss {cwire}
cw_bin2_b bin2_b vss {cwire}

* Bit bin3, 8 LSB
nb3top src_b3 vbn mid_b3 vss nmos_rvt nfin=224 $ 8 LSB at 56 fins a LSB for DNL
nb3bot mid_b3 vbn vss vss nmos_rvt nfin=224 $ 8 LSB at 56 fins a LSB for DNL
nb3ser cas_b3 vdd src_b3 vss nmos_lvt nfin=1 $ always on, same drop as nrser
nb3cas tail_b3 cas_f cas_b3 vss nmos_lvt nfin=8 $ one fin a LSB like the reference cascode
nb3on iout en out_b3 vss nmos_lvt nfin=1 $ opens the output in standby, same size as the switch
nb3out out_b3 bin3 tail_b3 vss nmos_lvt nfin=1 $ smallest switch for the feedthrough
nb3dump vdd bin3_b tail_b3 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nb3nandp bin3_b bin3 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nb3nandpe bin3_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nb3nandn bin3_b bin3 nand_b3 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nb3nandne nand_b3 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_b3 src_b3 vss {cwire}
cw_mid_b3 mid_b3 vss {cwire}
cw_cas_b3 cas_b3 vss {cwire}
cw_tail_b3 tail_b3 vss {cwire}
cw_out_b3 out_b3 vss {cwire}
cw_nand_b3 nand_b3 vss {cwire}
cw_bin3_b bin3_b vss {cwire}

* Bit bin4, 16 LSB
nb4top src_b4 vbn mid_b4 vss nmos_rvt nfin=448 $ 16 LSB at 56 fins a LSB for DNL
nb4bot mid_b4 vbn vss vss nmos_rvt nfin=448 $ 16 LSB at 56 fins a LSB for DNL
nb4ser cas_b4 vdd src_b4 vss nmos_lvt nfin=1 $ always on, same drop as nrser
nb4cas tail_b4 cas_f cas_b4 vss nmos_lvt nfin=16 $ one fin a LSB like the reference cascode
nb4on iout en out_b4 vss nmos_lvt nfin=1 $ opens the output in standby, same size as the switch
nb4out out_b4 bin4 tail_b4 vss nmos_lvt nfin=1 $ smallest switch for the feedthrough
nb4dump vdd bin4_b tail_b4 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nb4nandp bin4_b bin4 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nb4nandpe bin4_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nb4nandn bin4_b bin4 nand_b4 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nb4nandne nand_b4 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_b4 src_b4 vss {cwire}
cw_mid_b4 mid_b4 vss {cwire}
cw_cas_b4 cas_b4 vss {cwire}
cw_tail_b4 tail_b4 vss {cwire}
cw_out_b4 out_b4 vss {cwire}
cw_nand_b4 nand_b4 vss {cwire}
cw_bin4_b bin4_b vss {cwire}

* Bit bin5, 32 LSB
nb5top src_b5 vbn mid_b5 vss nmos_rvt nfin=896 $ 32 LSB at 56 fins a LSB for DNL
nb5bot mid_b5 vbn vss vss nmos_rvt nfin=896 $ 32 LSB at 56 fins a LSB for DNL
nb5ser cas_b5 vdd src_b5 vss nmos_lvt nfin=2 $ always on, same drop as nrser
nb5cas tail_b5 cas_f cas_b5 vss nmos_lvt nfin=32 $ one fin a LSB like the reference cascode
nb5on iout en out_b5 vss nmos_lvt nfin=1 $ opens the output in standby, same size as the switch
nb5out out_b5 bin5 tail_b5 vss nmos_lvt nfin=1 $ smallest switch for the feedthrough
nb5dump vdd bin5_b tail_b5 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nb5nandp bin5_b bin5 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nb5nandpe bin5_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nb5nandn bin5_b bin5 nand_b5 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nb5nandne nand_b5 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_b5 src_b5 vss {cwire}
cw_mid_b5 mid_b5 vss {cwire}
cw_cas_b5 cas_b5 vss {cwire}
cw_tail_b5 tail_b5 vss {cwire}
cw_out_b5 out_b5 vss {cwire}
cw_nand_b5 nand_b5 vss {cwire}
cw_bin5_b bin5_b vss {cwire}

* Thermometer unit 0
nt0top src_t0 vbn mid_t0 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt0bot mid_t0 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt0ser cas_t0 vdd src_t0 vss nmos_lvt nfin=4 $ always on, same drop as nrser
nt0cas tail_t0 cas_f cas_t0 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt0on iout en out_t0 vss nmos_lvt nfin=2 $ opens the output in standby, same size as the switch
nt0out out_t0 therm0 tail_t0 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt0dump vdd therm0_b tail_t0 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt0nandp therm0_b therm0 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nt0nandpe therm0_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nt0nandn therm0_b therm0 nand_t0 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nt0nandne nand_t0 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_t0 src_t0 vss {cwire}
cw_mid_t0 mid_t0 vss {cwire}
cw_cas_t0 cas_t0 vss {cwire}
cw_tail_t0 tail_t0 vss {cwire}
cw_out_t0 out_t0 vss {cwire}
cw_nand_t0 nand_t0 vss {cwire}
cw_therm0_b therm0_b vss {cwire}

* Thermometer unit 1
nt1top src_t1 vbn mid_t1 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt1bot mid_t1 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt1ser cas_t1 vdd src_t1 vss nmos_lvt nfin=4 $ always on, same drop as nrser
nt1cas tail_t1 cas_f cas_t1 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt1on iout en out_t1 vss nmos_lvt nfin=2 $ opens the output in standby, same size as the switch
nt1out out_t1 therm1 tail_t1 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt1dump vdd therm1_b tail_t1 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt1nandp therm1_b therm1 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nt1nandpe therm1_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nt1nandn therm1_b therm1 nand_t1 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nt1nandne nand_t1 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_t1 src_t1 vss {cwire}
cw_mid_t1 mid_t1 vss {cwire}
cw_cas_t1 cas_t1 vss {cwire}
cw_tail_t1 tail_t1 vss {cwire}
cw_out_t1 out_t1 vss {cwire}
cw_nand_t1 nand_t1 vss {cwire}
cw_therm1_b therm1_b vss {cwire}

* Thermometer unit 2
nt2top src_t2 vbn mid_t2 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt2bot mid_t2 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt2ser cas_t2 vdd src_t2 vss nmos_lvt nfin=4 $ always on, same drop as nrser
nt2cas tail_t2 cas_f cas_t2 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt2on iout en out_t2 vss nmos_lvt nfin=2 $ opens the output in standby, same size as the switch
nt2out out_t2 therm2 tail_t2 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt2dump vdd therm2_b tail_t2 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt2nandp therm2_b therm2 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nt2nandpe therm2_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nt2nandn therm2_b therm2 nand_t2 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nt2nandne nand_t2 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_t2 src_t2 vss {cwire}
cw_mid_t2 mid_t2 vss {cwire}
cw_cas_t2 cas_t2 vss {cwire}
cw_tail_t2 tail_t2 vss {cwire}
cw_out_t2 out_t2 vss {cwire}
cw_nand_t2 nand_t2 vss {cwire}
cw_therm2_b therm2_b vss {cwire}

* Thermometer unit 3
nt3top src_t3 vbn mid_t3 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt3bot mid_t3 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt3ser cas_t3 vdd src_t3 vss nmos_lvt nfin=4 $ always on, same drop as nrser
nt3cas tail_t3 cas_f cas_t3 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt3on iout en out_t3 vss nmos_lvt nfin=2 $ opens the output in standby, same size as the switch
nt3out out_t3 therm3 tail_t3 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt3dump vdd therm3_b tail_t3 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt3nandp therm3_b therm3 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nt3nandpe therm3_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nt3nandn therm3_b therm3 nand_t3 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nt3nandne nand_t3 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_t3 src_t3 vss {cwire}
cw_mid_t3 mid_t3 vss {cwire}
cw_cas_t3 cas_t3 vss {cwire}
cw_tail_t3 tail_t3 vss {cwire}
cw_out_t3 out_t3 vss {cwire}
cw_nand_t3 nand_t3 vss {cwire}
cw_therm3_b therm3_b vss {cwire}

* Thermometer unit 4
nt4top src_t4 vbn mid_t4 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt4bot mid_t4 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt4ser cas_t4 vdd src_t4 vss nmos_lvt nfin=4 $ always on, same drop as nrser
nt4cas tail_t4 cas_f cas_t4 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt4on iout en out_t4 vss nmos_lvt nfin=2 $ opens the output in standby, same size as the switch
nt4out out_t4 therm4 tail_t4 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt4dump vdd therm4_b tail_t4 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt4nandp therm4_b therm4 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nt4nandpe therm4_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nt4nandn therm4_b therm4 nand_t4 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nt4nandne nand_t4 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_t4 src_t4 vss {cwire}
cw_mid_t4 mid_t4 vss {cwire}
cw_cas_t4 cas_t4 vss {cwire}
cw_tail_t4 tail_t4 vss {cwire}
cw_out_t4 out_t4 vss {cwire}
cw_nand_t4 nand_t4 vss {cwire}
cw_therm4_b therm4_b vss {cwire}

* Thermometer unit 5
nt5top src_t5 vbn mid_t5 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt5bot mid_t5 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt5ser cas_t5 vdd src_t5 vss nmos_lvt nfin=4 $ always on, same drop as nrser
nt5cas tail_t5 cas_f cas_t5 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt5on iout en out_t5 vss nmos_lvt nfin=2 $ opens the output in standby, same size as the switch
nt5out out_t5 therm5 tail_t5 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt5dump vdd therm5_b tail_t5 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt5nandp therm5_b therm5 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nt5nandpe therm5_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nt5nandn therm5_b therm5 nand_t5 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nt5nandne nand_t5 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_t5 src_t5 vss {cwire}
cw_mid_t5 mid_t5 vss {cwire}
cw_cas_t5 cas_t5 vss {cwire}
cw_tail_t5 tail_t5 vss {cwire}
cw_out_t5 out_t5 vss {cwire}
cw_nand_t5 nand_t5 vss {cwire}
cw_therm5_b therm5_b vss {cwire}

* Thermometer unit 6
nt6top src_t6 vbn mid_t6 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt6bot mid_t6 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt6ser cas_t6 vdd src_t6 vss nmos_lvt nfin=4 $ always on, same drop as nrser
nt6cas tail_t6 cas_f cas_t6 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt6on iout en out_t6 vss nmos_lvt nfin=2 $ opens the output in standby, same size as the switch
nt6out out_t6 therm6 tail_t6 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt6dump vdd therm6_b tail_t6 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt6nandp therm6_b therm6 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nt6nandpe therm6_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nt6nandn therm6_b therm6 nand_t6 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nt6nandne nand_t6 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_t6 src_t6 vss {cwire}
cw_mid_t6 mid_t6 vss {cwire}
cw_cas_t6 cas_t6 vss {cwire}
cw_tail_t6 tail_t6 vss {cwire}
cw_out_t6 out_t6 vss {cwire}
cw_nand_t6 nand_t6 vss {cwire}
cw_therm6_b therm6_b vss {cwire}

* Thermometer unit 7
nt7top src_t7 vbn mid_t7 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt7bot mid_t7 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt7ser cas_t7 vdd src_t7 vss nmos_lvt nfin=4 $ always on, same drop as nrser
nt7cas tail_t7 cas_f cas_t7 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt7on iout en out_t7 vss nmos_lvt nfin=2 $ opens the output in standby, same size as the switch
nt7out out_t7 therm7 tail_t7 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt7dump vdd therm7_b tail_t7 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt7nandp therm7_b therm7 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nt7nandpe therm7_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nt7nandn therm7_b therm7 nand_t7 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nt7nandne nand_t7 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_t7 src_t7 vss {cwire}
cw_mid_t7 mid_t7 vss {cwire}
cw_cas_t7 cas_t7 vss {cwire}
cw_tail_t7 tail_t7 vss {cwire}
cw_out_t7 out_t7 vss {cwire}
cw_nand_t7 nand_t7 vss {cwire}
cw_therm7_b therm7_b vss {cwire}

* Thermometer unit 8
nt8top src_t8 vbn mid_t8 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt8bot mid_t8 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt8ser cas_t8 vdd src_t8 vss nmos_lvt nfin=4 $ always on, same drop as nrser
nt8cas tail_t8 cas_f cas_t8 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt8on iout en out_t8 vss nmos_lvt nfin=2 $ opens the output in standby, same size as the switch
nt8out out_t8 therm8 tail_t8 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt8dump vdd therm8_b tail_t8 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt8nandp therm8_b therm8 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nt8nandpe therm8_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nt8nandn therm8_b therm8 nand_t8 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nt8nandne nand_t8 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_t8 src_t8 vss {cwire}
cw_mid_t8 mid_t8 vss {cwire}
cw_cas_t8 cas_t8 vss {cwire}
cw_tail_t8 tail_t8 vss {cwire}
cw_out_t8 out_t8 vss {cwire}
cw_nand_t8 nand_t8 vss {cwire}
cw_therm8_b therm8_b vss {cwire}

* Thermometer unit 9
nt9top src_t9 vbn mid_t9 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt9bot mid_t9 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt9ser cas_t9 vdd src_t9 vss nmos_lvt nfin=4 $ always on, same drop as nrser
nt9cas tail_t9 cas_f cas_t9 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt9on iout en out_t9 vss nmos_lvt nfin=2 $ opens the output in standby, same size as the switch
nt9out out_t9 therm9 tail_t9 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt9dump vdd therm9_b tail_t9 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt9nandp therm9_b therm9 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nt9nandpe therm9_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nt9nandn therm9_b therm9 nand_t9 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nt9nandne nand_t9 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_t9 src_t9 vss {cwire}
cw_mid_t9 mid_t9 vss {cwire}
cw_cas_t9 cas_t9 vss {cwire}
cw_tail_t9 tail_t9 vss {cwire}
cw_out_t9 out_t9 vss {cwire}
cw_nand_t9 nand_t9 vss {cwire}
cw_therm9_b therm9_b vss {cwire}

* Thermometer unit 10
nt10top src_t10 vbn mid_t10 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt10bot mid_t10 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt10ser cas_t10 vdd src_t10 vss nmos_lvt nfin=4 $ always on, same drop as nrser
nt10cas tail_t10 cas_f cas_t10 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt10on iout en out_t10 vss nmos_lvt nfin=2 $ opens the output in standby, same size as the switch
nt10out out_t10 therm10 tail_t10 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt10dump vdd therm10_b tail_t10 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt10nandp therm10_b therm10 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nt10nandpe therm10_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nt10nandn therm10_b therm10 nand_t10 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nt10nandne nand_t10 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_t10 src_t10 vss {cwire}
cw_mid_t10 mid_t10 vss {cwire}
cw_cas_t10 cas_t10 vss {cwire}
cw_tail_t10 tail_t10 vss {cwire}
cw_out_t10 out_t10 vss {cwire}
cw_nand_t10 nand_t10 vss {cwire}
cw_therm10_b therm10_b vss {cwire}

* Thermometer unit 11
nt11top src_t11 vbn mid_t11 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt11bot mid_t11 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt11ser cas_t11 vdd src_t11 vss nmos_lvt nfin=4 $ always on, same drop as nrser
nt11cas tail_t11 cas_f cas_t11 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt11on iout en out_t11 vss nmos_lvt nfin=2 $ opens the output in standby, same size as the switch
nt11out out_t11 therm11 tail_t11 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt11dump vdd therm11_b tail_t11 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt11nandp therm11_b therm11 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nt11nandpe therm11_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nt11nandn therm11_b therm11 nand_t11 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nt11nandne nand_t11 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_t11 src_t11 vss {cwire}
cw_mid_t11 mid_t11 vss {cwire}
cw_cas_t11 cas_t11 vss {cwire}
cw_tail_t11 tail_t11 vss {cwire}
cw_out_t11 out_t11 vss {cwire}
cw_nand_t11 nand_t11 vss {cwire}
cw_therm11_b therm11_b vss {cwire}

* Thermometer unit 12
nt12top src_t12 vbn mid_t12 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt12bot mid_t12 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt12ser cas_t12 vdd src_t12 vss nmos_lvt nfin=4 $ always on, same drop as nrser
nt12cas tail_t12 cas_f cas_t12 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt12on iout en out_t12 vss nmos_lvt nfin=2 $ opens the output in standby, same size as the switch
nt12out out_t12 therm12 tail_t12 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt12dump vdd therm12_b tail_t12 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt12nandp therm12_b therm12 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nt12nandpe therm12_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nt12nandn therm12_b therm12 nand_t12 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nt12nandne nand_t12 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_t12 src_t12 vss {cwire}
cw_mid_t12 mid_t12 vss {cwire}
cw_cas_t12 cas_t12 vss {cwire}
cw_tail_t12 tail_t12 vss {cwire}
cw_out_t12 out_t12 vss {cwire}
cw_nand_t12 nand_t12 vss {cwire}
cw_therm12_b therm12_b vss {cwire}

* Thermometer unit 13
nt13top src_t13 vbn mid_t13 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt13bot mid_t13 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt13ser cas_t13 vdd src_t13 vss nmos_lvt nfin=4 $ always on, same drop as nrser
nt13cas tail_t13 cas_f cas_t13 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt13on iout en out_t13 vss nmos_lvt nfin=2 $ opens the output in standby, same size as the switch
nt13out out_t13 therm13 tail_t13 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt13dump vdd therm13_b tail_t13 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt13nandp therm13_b therm13 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nt13nandpe therm13_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nt13nandn therm13_b therm13 nand_t13 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nt13nandne nand_t13 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_t13 src_t13 vss {cwire}
cw_mid_t13 mid_t13 vss {cwire}
cw_cas_t13 cas_t13 vss {cwire}
cw_tail_t13 tail_t13 vss {cwire}
cw_out_t13 out_t13 vss {cwire}
cw_nand_t13 nand_t13 vss {cwire}
cw_therm13_b therm13_b vss {cwire}

* Thermometer unit 14
nt14top src_t14 vbn mid_t14 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt14bot mid_t14 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt14ser cas_t14 vdd src_t14 vss nmos_lvt nfin=4 $ always on, same drop as nrser
nt14cas tail_t14 cas_f cas_t14 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt14on iout en out_t14 vss nmos_lvt nfin=2 $ opens the output in standby, same size as the switch
nt14out out_t14 therm14 tail_t14 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt14dump vdd therm14_b tail_t14 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt14nandp therm14_b therm14 vdd vdd pmos_lvt nfin=1 $ drives one small gate
nt14nandpe therm14_b en vdd vdd pmos_lvt nfin=1 $ dumps the unit while en is low
nt14nandn therm14_b therm14 nand_t14 vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
nt14nandne nand_t14 en vss vss nmos_lvt nfin=2 $ twice the fins for the two-high stack
cw_src_t14 src_t14 vss {cwire}
cw_mid_t14 mid_t14 vss {cwire}
cw_cas_t14 cas_t14 vss {cwire}
cw_tail_t14 tail_t14 vss {cwire}
cw_out_t14 out_t14 vss {cwire}
cw_nand_t14 nand_t14 vss {cwire}
cw_therm14_b therm14_b vss {cwire}

.ends dac
