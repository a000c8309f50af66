* Delay cell
.subckt delay_cell inp inn outp outn vbn vbp vdd vss

* Steer the tail current
nmn1 outn inp sn vss nmos_slvt nfin=24 $ stack of two, leaves the tail node near 0.3 V
nmn2 sn inp tail vss nmos_slvt nfin=24 $ stacked with nmn1, its gate area loads the previous cell
nmp1 outp inn sp vss nmos_slvt nfin=24 $ matches nmn1
nmp2 sp inn tail vss nmos_slvt nfin=24 $ matches nmn2
nmt tail vbn vss vss nmos_lvt nfin=8 $ 2.1 times the DAC current, same density as the bias replica

* Load each side
* The diode is a stack of five, so its gate area adds load capacitance that is referred to vdd.
npdn1 dn1 outn vdd vdd pmos_slvt nfin=20 $ stack of five acts as one 4-fin diode
npdn2 dn2 outn dn1 vdd pmos_slvt nfin=20 $ stacked with npdn1
npdn3 dn3 outn dn2 vdd pmos_slvt nfin=20 $ stacked with npdn1
npdn4 dn4 outn dn3 vdd pmos_slvt nfin=20 $ stacked with npdn1
npdn5 outn outn dn4 vdd pmos_slvt nfin=20 $ stacked with npdn1
npbn outn vbp vdd vdd pmos_slvt nfin=8 $ carries the rest of the tail current at full scale
npdp1 dp1 outp vdd vdd pmos_slvt nfin=20 $ matches npdn1
npdp2 dp2 outp dp1 vdd pmos_slvt nfin=20 $ matches npdn2
npdp3 dp3 outp dp2 vdd pmos_slvt nfin=20 $ matches npdn3
npdp4 dp4 outp dp3 vdd pmos_slvt nfin=20 $ matches npdn4
npdp5 outp outp dp4 vdd pmos_slvt nfin=20 $ matches npdn5
npbp outp vbp vdd vdd pmos_slvt nfin=8 $ matches npbn

* Set the delay
* The load is gate capacitance, so the delay follows the devices and not the ideal passives' corner.
nmcn vss outn vss vss nmos_lvt nfin=46 $ about 3 fF, keeps the tt delay and so the lock power
nmcp vss outp vss vss nmos_lvt nfin=46 $ matches nmcn

* Add wire loads
cw_outn outn vss {cwire}
cw_outp outp vss {cwire}
cw_tail tail vss {cwire}
cw_sn sn vss {cwire}
cw_sp sp vss {cwire}
cw_dn1 dn1 vss {cwire}
cw_dn2 dn2 vss {cwire}
cw_dn3 dn3 vss {cwire}
cw_dn4 dn4 vss {cwire}
cw_dp1 dp1 vss {cwire}
cw_dp2 dp2 vss {cwire}
cw_dp3 dp3 vss {cwire}
cw_dp4 dp4 vss {cwire}
.ends delay_cell
