# Loop parameters for the logic testbench, typical corner
#
# The replica loop delay is built as d(code) = d_fixed + K / (1024 + code), the line's delay going as one
# over its current. K gives the line range that the model bench measured at tt in the last sign-off run
# (526 ps from code 0 to code 1023, README, Results). d_fixed puts the lock point at code 434, four periods
# of 3.2 GHz (1250 ps), as the same run measured at tt. That gives K = 526 ps * 1024 * 2047 / 1023 and
# d_fixed = 1250 ps - K / 1458 = 510.8 ps. The same 1250 ps is three periods of 2.4 GHz, so code 434 is
# also a lock point there.

[loop]
period = 3.125e-10
codes = [0, 341, 682, 1023]
loop_delay = [1.5632998e-9, 1.3003641e-9, 1.1425409e-9, 1.0372998e-9]

# Output delay: the loop delay plus the static phase error of 2.2 ps that the tt loop run measured
output_delay = [1.5655e-9, 1.3025641e-9, 1.1447409e-9, 1.0394998e-9]

# Supply gains: the architecture's ripple budget at ss (line 0.03, clk_rx 0.02, d2s and out_drv 0.1 ps/mV),
# with delay falling as the supply rises
loop_supply_gain = -1.5e-10
output_supply_gain = -1.5e-10
vdd = 0.70

# Arbiter: zero offset and a 2 ps band at zero are assumed; the band around half a period is the widest
# of the 8 to 14 ps that the arbiter's sweep measured in the same run
arbiter_offset = 0.0
arbiter_band_zero = 2e-12
arbiter_band_half = 14e-12

# DAC and line: the architecture's loop timing budget (bit delay and settling 0.75 ns in all, half an LSB
# after one code in 0.6 ns, so a time constant of 0.6 ns / ln 2), wake within one LSB in three updates
# and the bias start of about 60 ns
settle_tau = 8.66e-10
bit_delay = 1.5e-10
wake_settle = 3.75e-9
bias_start = 6e-8
seed = 1

# Line ranges of the slow and fast corners in the same run, for cases that squeeze the typical line
[ranges]
ss = 4.19e-10
ff = 4.83e-10
