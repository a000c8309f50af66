* Cells for the mismatch copy tests
.subckt pair inp inn out vdd vss
nm1 a inp tail vss nmos_lvt nfin=4
nm2 out inn tail vss nmos_lvt nfin=4
np1 a a vdd vdd pmos_lvt nfin=1
np2 out a vdd vdd pmos_lvt
+ nfin=1
rtail tail vss {1k*rscale}
cw_out out vss {cwire}
.ends pair

.subckt other in out vdd vss
np1 out in vdd vdd pmos_lvt nfin=2
nn1 out in vss vss nmos_lvt nfin=2
.ends other

.subckt loose in out vdd vss
np1 out in vdd vdd pmos_lvt nfin=2
nn1 out in vss vss nmos_lvt
.ends loose

.subckt holder in out vdd vss
xinv in out vdd vss other
.ends holder
