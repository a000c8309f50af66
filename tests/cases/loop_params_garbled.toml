# Loop parameters cut off in the middle of a list, to test that loading fails
[loop]
period = 3.125e-10
codes = [0, 341, 682, 1023
loop_delay = [1.5632998e-9, 1.3003641e-9
