* Input network replica
.subckt pad_emu int inc outp outn vdd vss

* Divide the true side
* Set the lower resistor about 200 ohm short of 467 ohm, because the on resistance of the splitter's output stage is in series with it at 0.86 mA.
rtop_p vdd outp {350*rscale}
rbot_p int outp {270*rscale}
cpad_p outp vss {37.5f*cscale}

* Divide the complement side
rtop_n vdd outn {350*rscale}
rbot_n inc outn {270*rscale}
cpad_n outn vss {37.5f*cscale}

* Add wire loads
cw_outp outp vss {cwire}
cw_outn outn vss {cwire}

.ends pad_emu
