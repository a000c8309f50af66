* Segmented current DAC

.subckt dac bin0 bin1 bin2 bin3 bin4 bin5 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 en iref iout vdd vss

* Reference and cascode bias
* Sources run in deep subthreshold (about 0.36 nA a fin) as two-device stacks,
* which lifts vbn to about 0.1 V at ss. The reference stack is diode connected,
* so its drain sits at vbn, and the cascode diode above it sets the cascode gates
* so that every unit stack also sees vbn at its drain.
nrcas iref iref cas_ref vss nmos_lvt nfin=500 $ same current a fin as the unit cascodes
nrser cas_ref vdd vbn vss nmos_lvt nfin=32 $ same drop as the unit enable devices
nrtop vbn vbn mid_ref vss nmos_rvt nfin=14000 $ 500 LSB at 56 fins a LSB, stacked
nrbot mid_ref vbn vss vss nmos_rvt nfin=14000 $ 500 LSB at 56 fins a LSB, stacked
cw_vbn vbn vss {cwire}
* Hold the cascode gates still when the tails swing at a code change, to avoid
* a slow current tail through every cascode.
ccas iref vss {2p*cscale}
cw_cas_ref cas_ref vss {cwire}
cw_mid_ref mid_ref vss {cwire}

* Fixed leg of 1024 LSB
nftop src_fix vbn mid_fix vss nmos_rvt nfin=28672 $ 1024 LSB at 56 fins a LSB, stacked
nfbot mid_fix vbn vss vss nmos_rvt nfin=28672 $ 1024 LSB at 56 fins a LSB, stacked
nfen cas_fix en src_fix vss nmos_lvt nfin=64 $ under 2 mV drop at 20 uA
nfcas iout iref cas_fix vss nmos_lvt nfin=1024 $ one fin a LSB like the reference cascode
cw_src_fix src_fix vss {cwire}
cw_mid_fix mid_fix vss {cwire}
cw_cas_fix cas_fix vss {cwire}
cw_iout iout vss {cwire}

* Bit bin0, 1 LSB
nb0top src_b0 vbn mid_b0 vss nmos_rvt nfin=28 $ 1 LSB at 56 fins a LSB for DNL
nb0bot mid_b0 vbn vss vss nmos_rvt nfin=28 $ 1 LSB at 56 fins a LSB for DNL
nb0en cas_b0 en src_b0 vss nmos_lvt nfin=1 $ under 2 mV drop at the unit current
nb0cas tail_b0 iref cas_b0 vss nmos_lvt nfin=1 $ one fin a LSB like the reference cascode
nb0out iout bin0 tail_b0 vss nmos_lvt nfin=1 $ smallest switch for the feedthrough
nb0dump vdd bin0_b tail_b0 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nb0invp bin0_b bin0 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nb0invn bin0_b bin0 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_b0 src_b0 vss {cwire}
cw_mid_b0 mid_b0 vss {cwire}
cw_cas_b0 cas_b0 vss {cwire}
cw_tail_b0 tail_b0 vss {cwire}
cw_bin0_b bin0_b vss {cwire}

* Bit bin1, 2 LSB
nb1top src_b1 vbn mid_b1 vss nmos_rvt nfin=56 $ 2 LSB at 56 fins a LSB for DNL
nb1bot mid_b1 vbn vss vss nmos_rvt nfin=56 $ 2 LSB at 56 fins a LSB for DNL
nb1en cas_b1 en src_b1 vss nmos_lvt nfin=1 $ under 2 mV drop at the unit current
nb1cas tail_b1 iref cas_b1 vss nmos_lvt nfin=2 $ one fin a LSB like the reference cascode
nb1out iout bin1 tail_b1 vss nmos_lvt nfin=1 $ smallest switch for the feedthrough
nb1dump vdd bin1_b tail_b1 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nb1invp bin1_b bin1 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nb1invn bin1_b bin1 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_b1 src_b1 vss {cwire}
cw_mid_b1 mid_b1 vss {cwire}
cw_cas_b1 cas_b1 vss {cwire}
cw_tail_b1 tail_b1 vss {cwire}
cw_bin1_b bin1_b vss {cwire}

* Bit bin2, 4 LSB
nb2top src_b2 vbn mid_b2 vss nmos_rvt nfin=112 $ 4 LSB at 56 fins a LSB for DNL
nb2bot mid_b2 vbn vss vss nmos_rvt nfin=112 $ 4 LSB at 56 fins a LSB for DNL
nb2en cas_b2 en src_b2 vss nmos_lvt nfin=1 $ under 2 mV drop at the unit current
nb2cas tail_b2 iref cas_b2 vss nmos_lvt nfin=4 $ one fin a LSB like the reference cascode
nb2out iout bin2 tail_b2 vss nmos_lvt nfin=1 $ smallest switch for the feedthrough
nb2dump vdd bin2_b tail_b2 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nb2invp bin2_b bin2 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nb2invn bin2_b bin2 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_b2 src_b2 vss {cwire}
cw_mid_b2 mid_b2 vss {cwire}
cw_cas_b2 cas_b2 vss {cwire}
cw_tail_b2 tail_b2 vss {cwire}
cw_bin2_b bin2_b vss {cwire}

* Bit bin3, 8 LSB
nb3top src_b3 vbn mid_b3 vss nmos_rvt nfin=224 $ 8 LSB at 56 fins a LSB for DNL
nb3bot mid_b3 vbn vss vss nmos_rvt nfin=224 $ 8 LSB at 56 fins a LSB for DNL
nb3en cas_b3 en src_b3 vss nmos_lvt nfin=1 $ under 2 mV drop at the unit current
nb3cas tail_b3 iref cas_b3 vss nmos_lvt nfin=8 $ one fin a LSB like the reference cascode
nb3out iout bin3 tail_b3 vss nmos_lvt nfin=1 $ smallest switch for the feedthrough
nb3dump vdd bin3_b tail_b3 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nb3invp bin3_b bin3 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nb3invn bin3_b bin3 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_b3 src_b3 vss {cwire}
cw_mid_b3 mid_b3 vss {cwire}
cw_cas_b3 cas_b3 vss {cwire}
cw_tail_b3 tail_b3 vss {cwire}
cw_bin3_b bin3_b vss {cwire}

* Bit bin4, 16 LSB
nb4top src_b4 vbn mid_b4 vss nmos_rvt nfin=448 $ 16 LSB at 56 fins a LSB for DNL
nb4bot mid_b4 vbn vss vss nmos_rvt nfin=448 $ 16 LSB at 56 fins a LSB for DNL
nb4en cas_b4 en src_b4 vss nmos_lvt nfin=1 $ under 2 mV drop at the unit current
nb4cas tail_b4 iref cas_b4 vss nmos_lvt nfin=16 $ one fin a LSB like the reference cascode
nb4out iout bin4 tail_b4 vss nmos_lvt nfin=1 $ smallest switch for the feedthrough
nb4dump vdd bin4_b tail_b4 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nb4invp bin4_b bin4 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nb4invn bin4_b bin4 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_b4 src_b4 vss {cwire}
cw_mid_b4 mid_b4 vss {cwire}
cw_cas_b4 cas_b4 vss {cwire}
cw_tail_b4 tail_b4 vss {cwire}
cw_bin4_b bin4_b vss {cwire}

* Bit bin5, 32 LSB
nb5top src_b5 vbn mid_b5 vss nmos_rvt nfin=896 $ 32 LSB at 56 fins a LSB for DNL
nb5bot mid_b5 vbn vss vss nmos_rvt nfin=896 $ 32 LSB at 56 fins a LSB for DNL
nb5en cas_b5 en src_b5 vss nmos_lvt nfin=2 $ under 2 mV drop at the unit current
nb5cas tail_b5 iref cas_b5 vss nmos_lvt nfin=32 $ one fin a LSB like the reference cascode
nb5out iout bin5 tail_b5 vss nmos_lvt nfin=1 $ smallest switch for the feedthrough
nb5dump vdd bin5_b tail_b5 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nb5invp bin5_b bin5 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nb5invn bin5_b bin5 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_b5 src_b5 vss {cwire}
cw_mid_b5 mid_b5 vss {cwire}
cw_cas_b5 cas_b5 vss {cwire}
cw_tail_b5 tail_b5 vss {cwire}
cw_bin5_b bin5_b vss {cwire}

* Thermometer unit 0
nt0top src_t0 vbn mid_t0 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt0bot mid_t0 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt0en cas_t0 en src_t0 vss nmos_lvt nfin=4 $ under 2 mV drop at the unit current
nt0cas tail_t0 iref cas_t0 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt0out iout therm0 tail_t0 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt0dump vdd therm0_b tail_t0 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt0invp therm0_b therm0 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nt0invn therm0_b therm0 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_t0 src_t0 vss {cwire}
cw_mid_t0 mid_t0 vss {cwire}
cw_cas_t0 cas_t0 vss {cwire}
cw_tail_t0 tail_t0 vss {cwire}
cw_therm0_b therm0_b vss {cwire}

* Thermometer unit 1
nt1top src_t1 vbn mid_t1 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt1bot mid_t1 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt1en cas_t1 en src_t1 vss nmos_lvt nfin=4 $ under 2 mV drop at the unit current
nt1cas tail_t1 iref cas_t1 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt1out iout therm1 tail_t1 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt1dump vdd therm1_b tail_t1 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt1invp therm1_b therm1 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nt1invn therm1_b therm1 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_t1 src_t1 vss {cwire}
cw_mid_t1 mid_t1 vss {cwire}
cw_cas_t1 cas_t1 vss {cwire}
cw_tail_t1 tail_t1 vss {cwire}
cw_therm1_b therm1_b vss {cwire}

* Thermometer unit 2
nt2top src_t2 vbn mid_t2 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt2bot mid_t2 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt2en cas_t2 en src_t2 vss nmos_lvt nfin=4 $ under 2 mV drop at the unit current
nt2cas tail_t2 iref cas_t2 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt2out iout therm2 tail_t2 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt2dump vdd therm2_b tail_t2 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt2invp therm2_b therm2 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nt2invn therm2_b therm2 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_t2 src_t2 vss {cwire}
cw_mid_t2 mid_t2 vss {cwire}
cw_cas_t2 cas_t2 vss {cwire}
cw_tail_t2 tail_t2 vss {cwire}
cw_therm2_b therm2_b vss {cwire}

* Thermometer unit 3
nt3top src_t3 vbn mid_t3 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt3bot mid_t3 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt3en cas_t3 en src_t3 vss nmos_lvt nfin=4 $ under 2 mV drop at the unit current
nt3cas tail_t3 iref cas_t3 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt3out iout therm3 tail_t3 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt3dump vdd therm3_b tail_t3 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt3invp therm3_b therm3 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nt3invn therm3_b therm3 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_t3 src_t3 vss {cwire}
cw_mid_t3 mid_t3 vss {cwire}
cw_cas_t3 cas_t3 vss {cwire}
cw_tail_t3 tail_t3 vss {cwire}
cw_therm3_b therm3_b vss {cwire}

* Thermometer unit 4
nt4top src_t4 vbn mid_t4 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt4bot mid_t4 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt4en cas_t4 en src_t4 vss nmos_lvt nfin=4 $ under 2 mV drop at the unit current
nt4cas tail_t4 iref cas_t4 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt4out iout therm4 tail_t4 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt4dump vdd therm4_b tail_t4 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt4invp therm4_b therm4 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nt4invn therm4_b therm4 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_t4 src_t4 vss {cwire}
cw_mid_t4 mid_t4 vss {cwire}
cw_cas_t4 cas_t4 vss {cwire}
cw_tail_t4 tail_t4 vss {cwire}
cw_therm4_b therm4_b vss {cwire}

* Thermometer unit 5
nt5top src_t5 vbn mid_t5 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt5bot mid_t5 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt5en cas_t5 en src_t5 vss nmos_lvt nfin=4 $ under 2 mV drop at the unit current
nt5cas tail_t5 iref cas_t5 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt5out iout therm5 tail_t5 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt5dump vdd therm5_b tail_t5 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt5invp therm5_b therm5 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nt5invn therm5_b therm5 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_t5 src_t5 vss {cwire}
cw_mid_t5 mid_t5 vss {cwire}
cw_cas_t5 cas_t5 vss {cwire}
cw_tail_t5 tail_t5 vss {cwire}
cw_therm5_b therm5_b vss {cwire}

* Thermometer unit 6
nt6top src_t6 vbn mid_t6 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt6bot mid_t6 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt6en cas_t6 en src_t6 vss nmos_lvt nfin=4 $ under 2 mV drop at the unit current
nt6cas tail_t6 iref cas_t6 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt6out iout therm6 tail_t6 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt6dump vdd therm6_b tail_t6 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt6invp therm6_b therm6 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nt6invn therm6_b therm6 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_t6 src_t6 vss {cwire}
cw_mid_t6 mid_t6 vss {cwire}
cw_cas_t6 cas_t6 vss {cwire}
cw_tail_t6 tail_t6 vss {cwire}
cw_therm6_b therm6_b vss {cwire}

* Thermometer unit 7
nt7top src_t7 vbn mid_t7 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt7bot mid_t7 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt7en cas_t7 en src_t7 vss nmos_lvt nfin=4 $ under 2 mV drop at the unit current
nt7cas tail_t7 iref cas_t7 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt7out iout therm7 tail_t7 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt7dump vdd therm7_b tail_t7 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt7invp therm7_b therm7 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nt7invn therm7_b therm7 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_t7 src_t7 vss {cwire}
cw_mid_t7 mid_t7 vss {cwire}
cw_cas_t7 cas_t7 vss {cwire}
cw_tail_t7 tail_t7 vss {cwire}
cw_therm7_b therm7_b vss {cwire}

* Thermometer unit 8
nt8top src_t8 vbn mid_t8 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt8bot mid_t8 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt8en cas_t8 en src_t8 vss nmos_lvt nfin=4 $ under 2 mV drop at the unit current
nt8cas tail_t8 iref cas_t8 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt8out iout therm8 tail_t8 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt8dump vdd therm8_b tail_t8 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt8invp therm8_b therm8 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nt8invn therm8_b therm8 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_t8 src_t8 vss {cwire}
cw_mid_t8 mid_t8 vss {cwire}
cw_cas_t8 cas_t8 vss {cwire}
cw_tail_t8 tail_t8 vss {cwire}
cw_therm8_b therm8_b vss {cwire}

* Thermometer unit 9
nt9top src_t9 vbn mid_t9 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt9bot mid_t9 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt9en cas_t9 en src_t9 vss nmos_lvt nfin=4 $ under 2 mV drop at the unit current
nt9cas tail_t9 iref cas_t9 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt9out iout therm9 tail_t9 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt9dump vdd therm9_b tail_t9 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt9invp therm9_b therm9 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nt9invn therm9_b therm9 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_t9 src_t9 vss {cwire}
cw_mid_t9 mid_t9 vss {cwire}
cw_cas_t9 cas_t9 vss {cwire}
cw_tail_t9 tail_t9 vss {cwire}
cw_therm9_b therm9_b vss {cwire}

* Thermometer unit 10
nt10top src_t10 vbn mid_t10 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt10bot mid_t10 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt10en cas_t10 en src_t10 vss nmos_lvt nfin=4 $ under 2 mV drop at the unit current
nt10cas tail_t10 iref cas_t10 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt10out iout therm10 tail_t10 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt10dump vdd therm10_b tail_t10 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt10invp therm10_b therm10 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nt10invn therm10_b therm10 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_t10 src_t10 vss {cwire}
cw_mid_t10 mid_t10 vss {cwire}
cw_cas_t10 cas_t10 vss {cwire}
cw_tail_t10 tail_t10 vss {cwire}
cw_therm10_b therm10_b vss {cwire}

* Thermometer unit 11
nt11top src_t11 vbn mid_t11 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt11bot mid_t11 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt11en cas_t11 en src_t11 vss nmos_lvt nfin=4 $ under 2 mV drop at the unit current
nt11cas tail_t11 iref cas_t11 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt11out iout therm11 tail_t11 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt11dump vdd therm11_b tail_t11 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt11invp therm11_b therm11 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nt11invn therm11_b therm11 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_t11 src_t11 vss {cwire}
cw_mid_t11 mid_t11 vss {cwire}
cw_cas_t11 cas_t11 vss {cwire}
cw_tail_t11 tail_t11 vss {cwire}
cw_therm11_b therm11_b vss {cwire}

* Thermometer unit 12
nt12top src_t12 vbn mid_t12 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt12bot mid_t12 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt12en cas_t12 en src_t12 vss nmos_lvt nfin=4 $ under 2 mV drop at the unit current
nt12cas tail_t12 iref cas_t12 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt12out iout therm12 tail_t12 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt12dump vdd therm12_b tail_t12 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt12invp therm12_b therm12 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nt12invn therm12_b therm12 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_t12 src_t12 vss {cwire}
cw_mid_t12 mid_t12 vss {cwire}
cw_cas_t12 cas_t12 vss {cwire}
cw_tail_t12 tail_t12 vss {cwire}
cw_therm12_b therm12_b vss {cwire}

* Thermometer unit 13
nt13top src_t13 vbn mid_t13 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt13bot mid_t13 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt13en cas_t13 en src_t13 vss nmos_lvt nfin=4 $ under 2 mV drop at the unit current
nt13cas tail_t13 iref cas_t13 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt13out iout therm13 tail_t13 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt13dump vdd therm13_b tail_t13 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt13invp therm13_b therm13 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nt13invn therm13_b therm13 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_t13 src_t13 vss {cwire}
cw_mid_t13 mid_t13 vss {cwire}
cw_cas_t13 cas_t13 vss {cwire}
cw_tail_t13 tail_t13 vss {cwire}
cw_therm13_b therm13_b vss {cwire}

* Thermometer unit 14
nt14top src_t14 vbn mid_t14 vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt14bot mid_t14 vbn vss vss nmos_rvt nfin=1792 $ 64 LSB at 56 fins a LSB for DNL
nt14en cas_t14 en src_t14 vss nmos_lvt nfin=4 $ under 2 mV drop at the unit current
nt14cas tail_t14 iref cas_t14 vss nmos_lvt nfin=64 $ one fin a LSB like the reference cascode
nt14out iout therm14 tail_t14 vss nmos_lvt nfin=2 $ small drop at 1.28 uA, little feedthrough
nt14dump vdd therm14_b tail_t14 vss nmos_rvt nfin=1 $ high threshold keeps the tail near iout
nt14invp therm14_b therm14 vdd vdd pmos_lvt nfin=1 $ drives two small gates
nt14invn therm14_b therm14 vss vss nmos_lvt nfin=1 $ drives two small gates
cw_src_t14 src_t14 vss {cwire}
cw_mid_t14 mid_t14 vss {cwire}
cw_cas_t14 cas_t14 vss {cwire}
cw_tail_t14 tail_t14 vss {cwire}
cw_therm14_b therm14_b vss {cwire}

.ends dac
