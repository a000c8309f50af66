* Replica clock splitter
.subckt splitter in outt outc vdd vss

* Match one inverter delay
ninv_c mid_c in vss vss nmos_lvt nfin=2 $ sets the delay the pass gate matches
npinv_c mid_c in vdd vdd pmos_lvt nfin=3 $ equal rise and fall with ninv_c
npass_t mid_t vdd in vss nmos_lvt nfin=1 $ always on, sized with nppass_t to the inverter delay
nppass_t mid_t vss in vdd pmos_lvt nfin=2 $ always on, sized with npass_t to the inverter delay

* Buffer both sides
nbuf_c buf_c mid_c vss vss nmos_lvt nfin=8 $ fanout of 4 into the output stage
npbuf_c buf_c mid_c vdd vdd pmos_lvt nfin=11 $ equal rise and fall with nbuf_c
nbuf_t buf_t mid_t vss vss nmos_lvt nfin=8 $ matches nbuf_c
npbuf_t buf_t mid_t vdd vdd pmos_lvt nfin=11 $ matches npbuf_c

* Drive the divider inputs
* Falling edges are slower than rising ones because the output stage also sinks the divider current. Both sides share it, so the crossings stay balanced.
nout_c outc buf_c vss vss nmos_lvt nfin=32 $ about 170 ohm on, part of the pad divider's 3280 ohm
npout_c outc buf_c vdd vdd pmos_lvt nfin=44 $ same on resistance as nout_c
nout_t outt buf_t vss vss nmos_lvt nfin=32 $ matches nout_c
npout_t outt buf_t vdd vdd pmos_lvt nfin=44 $ matches npout_c

* Add wire loads
cw_mid_c mid_c vss {cwire}
cw_mid_t mid_t vss {cwire}
cw_buf_c buf_c vss {cwire}
cw_buf_t buf_t vss {cwire}
cw_outc outc vss {cwire}
cw_outt outt vss {cwire}

.ends splitter
