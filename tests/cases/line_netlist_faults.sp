* Line netlist faults
.subckt good_cell in out vbn vdd vss
nm1 mid in vss vss nmos_lvt nfin=4 $ sized for the test
np1 out mid vdd vdd pmos_slvt nfin=2 $ sized for the test
rl out mid {2k*rscale} $ sized for the test
cl out vss {1f*cscale} $ sized for the test
cw_mid mid vss {cwire}
.ends good_cell

.subckt bad_cell in out vbn vdd vss
pm1 mid in vss vss nmos_lvt nfin=4 $ named with p
nm2 mid in vss vss nmos_lvt nfin=4
nm3 out mid vdd vdd pmos_slvt nfin=2 m=2 $ carries m=
nm4 out mid vdd vdd pmos_slvt nfin=2.5 $ half a fin
nm5 out mid vdd vdd pmos_xvt nfin=2 $ unknown model
rl out mid 2k $ fixed resistor
cl out vss {1f} $ fixed capacitor
xg mid out vbn vdd vss good_cell m=2
cw_mid mid vss {cwire}
cw_out out vss 0.1f
.ends bad_cell

.subckt open_cell in out vdd vss
nm1 mid in vss vss nmos_lvt nfin=4 $ sized for the test
nm2 out mid vss vss nmos_lvt nfin=4 $ sized for the test
.ends open_cell
