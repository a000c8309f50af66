* Two small cells for the netlist reader
.subckt pair inp inn outp outn bias vdd vss
* steer the tail
nm1 outn inp tail vss nmos_lvt nfin=4 $ input device
nm2 outp inn tail vss
+ nmos_lvt nfin=4
nmt tail bias vss vss nmos_lvt nfin=2
rl1 vdd outn {15k*rscale}
rl2 vdd outp 2k
cl outn vss {1f*cscale}
.ends pair

.subckt wrapper a b c d bias vdd vss
xp a b c d bias vdd vss pair
.ends wrapper

.subckt stage inp inn outp outn iref vdd vss
* pair on a cascoded tail, with a servo replica and a pass gate after outp
nin_p outn inp tail vss nmos_lvt nfin=8
nin_n outp inn tail vss nmos_lvt nfin=8
ncas tail iref tail_en vss nmos_lvt nfin=8
nsrc tail_en vdd vss vss nmos_lvt nfin=8
nrep rep rep vdd vdd pmos_lvt nfin=1
nload_p outp vbp vdd vdd pmos_lvt nfin=4
npass mid vdd outp vss nmos_lvt nfin=1
nbuf buf mid vss vss nmos_lvt nfin=2
.ends stage
