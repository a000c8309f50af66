* Delay line
.subckt delay_line inp inn outp outn vbn vbp vdd vss

* Chain the cells
* 34 cells, since 32 gave a range of 454 ps at ff, short of the 460 ps needed to cover a 2.4 GHz period there
xc1 inp inn p1 n1 vbn vbp vdd vss delay_cell
xc2 p1 n1 p2 n2 vbn vbp vdd vss delay_cell
xc3 p2 n2 p3 n3 vbn vbp vdd vss delay_cell
xc4 p3 n3 p4 n4 vbn vbp vdd vss delay_cell
xc5 p4 n4 p5 n5 vbn vbp vdd vss delay_cell
xc6 p5 n5 p6 n6 vbn vbp vdd vss delay_cell
xc7 p6 n6 p7 n7 vbn vbp vdd vss delay_cell
xc8 p7 n7 p8 n8 vbn vbp vdd vss delay_cell
xc9 p8 n8 p9 n9 vbn vbp vdd vss delay_cell
xc10 p9 n9 p10 n10 vbn vbp vdd vss delay_cell
xc11 p10 n10 p11 n11 vbn vbp vdd vss delay_cell
xc12 p11 n11 p12 n12 vbn vbp vdd vss delay_cell
xc13 p12 n12 p13 n13 vbn vbp vdd vss delay_cell
xc14 p13 n13 p14 n14 vbn vbp vdd vss delay_cell
xc15 p14 n14 p15 n15 vbn vbp vdd vss delay_cell
xc16 p15 n15 p16 n16 vbn vbp vdd vss delay_cell
xc17 p16 n16 p17 n17 vbn vbp vdd vss delay_cell
xc18 p17 n17 p18 n18 vbn vbp vdd vss delay_cell
xc19 p18 n18 p19 n19 vbn vbp vdd vss delay_cell
xc20 p19 n19 p20 n20 vbn vbp vdd vss delay_cell
xc21 p20 n20 p21 n21 vbn vbp vdd vss delay_cell
xc22 p21 n21 p22 n22 vbn vbp vdd vss delay_cell
xc23 p22 n22 p23 n23 vbn vbp vdd vss delay_cell
xc24 p23 n23 p24 n24 vbn vbp vdd vss delay_cell
xc25 p24 n24 p25 n25 vbn vbp vdd vss delay_cell
xc26 p25 n25 p26 n26 vbn vbp vdd vss delay_cell
xc27 p26 n26 p27 n27 vbn vbp vdd vss delay_cell
xc28 p27 n27 p28 n28 vbn vbp vdd vss delay_cell
xc29 p28 n28 p29 n29 vbn vbp vdd vss delay_cell
xc30 p29 n29 p30 n30 vbn vbp vdd vss delay_cell
xc31 p30 n30 p31 n31 vbn vbp vdd vss delay_cell
xc32 p31 n31 p32 n32 vbn vbp vdd vss delay_cell
xc33 p32 n32 p33 n33 vbn vbp vdd vss delay_cell
xc34 p33 n33 outp outn vbn vbp vdd vss delay_cell

* Add wire loads
cw_p1 p1 vss {cwire}
cw_n1 n1 vss {cwire}
cw_p2 p2 vss {cwire}
cw_n2 n2 vss {cwire}
cw_p3 p3 vss {cwire}
cw_n3 n3 vss {cwire}
cw_p4 p4 vss {cwire}
cw_n4 n4 vss {cwire}
cw_p5 p5 vss {cwire}
cw_n5 n5 vss {cwire}
cw_p6 p6 vss {cwire}
cw_n6 n6 vss {cwire}
cw_p7 p7 vss {cwire}
cw_n7 n7 vss {cwire}
cw_p8 p8 vss {cwire}
cw_n8 n8 vss {cwire}
cw_p9 p9 vss {cwire}
cw_n9 n9 vss {cwire}
cw_p10 p10 vss {cwire}
cw_n10 n10 vss {cwire}
cw_p11 p11 vss {cwire}
cw_n11 n11 vss {cwire}
cw_p12 p12 vss {cwire}
cw_n12 n12 vss {cwire}
cw_p13 p13 vss {cwire}
cw_n13 n13 vss {cwire}
cw_p14 p14 vss {cwire}
cw_n14 n14 vss {cwire}
cw_p15 p15 vss {cwire}
cw_n15 n15 vss {cwire}
cw_p16 p16 vss {cwire}
cw_n16 n16 vss {cwire}
cw_p17 p17 vss {cwire}
cw_n17 n17 vss {cwire}
cw_p18 p18 vss {cwire}
cw_n18 n18 vss {cwire}
cw_p19 p19 vss {cwire}
cw_n19 n19 vss {cwire}
cw_p20 p20 vss {cwire}
cw_n20 n20 vss {cwire}
cw_p21 p21 vss {cwire}
cw_n21 n21 vss {cwire}
cw_p22 p22 vss {cwire}
cw_n22 n22 vss {cwire}
cw_p23 p23 vss {cwire}
cw_n23 n23 vss {cwire}
cw_p24 p24 vss {cwire}
cw_n24 n24 vss {cwire}
cw_p25 p25 vss {cwire}
cw_n25 n25 vss {cwire}
cw_p26 p26 vss {cwire}
cw_n26 n26 vss {cwire}
cw_p27 p27 vss {cwire}
cw_n27 n27 vss {cwire}
cw_p28 p28 vss {cwire}
cw_n28 n28 vss {cwire}
cw_p29 p29 vss {cwire}
cw_n29 n29 vss {cwire}
cw_p30 p30 vss {cwire}
cw_n30 n30 vss {cwire}
cw_p31 p31 vss {cwire}
cw_n31 n31 vss {cwire}
cw_p32 p32 vss {cwire}
cw_n32 n32 vss {cwire}
cw_p33 p33 vss {cwire}
cw_n33 n33 vss {cwire}
.ends delay_line
