* Input network replica
.subckt pad_emu int inc en outp outn vdd vss

* Scale by 16
* Each side is 16 times one 50 ohm side of the input, so the dividers draw a quarter of what they drew at a scale
* of 4. Each node swings from 0.4 V to vdd behind 800 ohm, counting the splitter's output stage (about 170 ohm on)
* and the enable device.

* Load the replica splitter
* Each input carries the 7.5 fF that one output splitter drives on dll_clk, because the dividers alone left the
* replica splitter 1.9 to 5.0 ps faster. 8 fF evens the two within 0.15 ps at every corner.
cload_p int vss {8f*cscale} $ an output splitter's share of dll_clk, trimmed to 8 fF
cload_n inc vss {8f*cscale} $ matches cload_p

* Open the dividers in standby
* The splitter holds one input of the pair low whatever drv_r parks at, so without these devices one divider
* would always draw its current.
nenb_p en_b en vdd vdd pmos_lvt nfin=4 $ drives both enable gates within a few ps
nenb_n en_b en vss vss nmos_lvt nfin=4 $ drives both enable gates within a few ps

* Divide the true side
nen_p top_p en_b vdd vdd pmos_lvt nfin=48 $ about 160 ohm on, taken off rtop_p; drain kept off the pad node
rtop_p top_p outp {1240*rscale}
rbot_p int outp {1710*rscale}
* Trim cpad_p and cpad_n to 6.6 fF, below a sixteenth of 150 fF, because the receiver and converter pairs left the
* replica 2.4 to 2.6 ps slow at every corner. The trim centers the mismatch seeds at ss, where they spread widest,
* and leaves dll_clk 0.9 ps (tt) and 1.6 ps (ff) early without mismatch.
cpad_p outp vss {6.6f*cscale} $ trimmed with the replica pairs at the three corners

* Divide the complement side
nen_n top_n en_b vdd vdd pmos_lvt nfin=48 $ matches nen_p
rtop_n top_n outn {1240*rscale}
rbot_n inc outn {1710*rscale}
cpad_n outn vss {6.6f*cscale} $ matches cpad_p

* Add wire loads
cw_outp outp vss {cwire}
cw_outn outn vss {cwire}
cw_en_b en_b vss {cwire}
cw_top_p top_p vss {cwire}
cw_top_n top_n vss {cwire}

.ends pad_emu
