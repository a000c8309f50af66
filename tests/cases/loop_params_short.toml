# Loop parameters with three delays for four codes, to test that loading fails
[loop]
period = 3.125e-10
codes = [0, 341, 682, 1023]
loop_delay = [1.5632998e-9, 1.3003641e-9, 1.1425409e-9]
output_delay = [1.5655e-9, 1.3025641e-9, 1.1447409e-9, 1.0394998e-9]
