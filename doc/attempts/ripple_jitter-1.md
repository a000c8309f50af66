# Ripple jitter, attempt 1: a bias chain that holds through a supply step

## Change

bias_ref's output legs take their gates through 1 Mohm with 3 pF to vdd from a 40 uA diode copy of an output leg, so a supply step leaves their gate-source voltage and the DAC's reference current where they were. The DAC's cascode gates sit behind 1.5 Mohm with 2 pF to vss. Both filters are bypassed by a timer for the first 170 to 290 ns after power-up. The DAC's source gate line stays unfiltered (design failures, Gate leakage through a filter resistor). The same commits replace bias_ref's core resistor with a stack of triode devices, load the cells with gate capacitance and hold vbp through standby.

## Figures

Within 2 to 3 ns of a 15 mV supply step the line with its bias moves -0.006 ps/mV (tt), -0.013 ps/mV (ss) and +0.005 ps/mV (ff), against -0.345 ps/mV at tt before, and the whole path -0.097, -0.147 and -0.045 ps/mV (model bench in the sign-off run of commit a108172, schematic). The loop model then gives 1.62 ps (tt), 7.62 ps (ss) and 0.59 ps (ff) of added jitter for 20 mV of 10 MHz ripple, against 17.8, 19.6 and 16.4 ps before, with lock held (model).

## Result

Met at every corner. At ss the path is at the architecture's 0.15 ps/mV budget, and d2s, out_drv and the splitters carry 0.15 ps/mV of it there, against their 0.08 ps/mV share.
