# Sign-off time, attempt 3: one ngspice run a granted core

## Change

Commit 6a331cb holds each bench to as many ngspice runs at once as the cores that the sign-off grants it (one), where each bench had run two and the model bench three; commit ceb2c14 keeps the controller's power step at tt when its flow runs after the closed loop.

## Figures

The `.ci/run` of commit 854fc7e took 275 CPU minutes by `/usr/bin/time` over 60 minutes of wall time, with the sign-off's rows in 2860 s and the four faults in 642 s, against 353 CPU minutes for commit 12507ec; every figure of the rows was unchanged (schematic and model). The tt closed loop took 1382 CPU s against 1815, and the ss one 2402 against 2954.

## Result

Missed: 275 against 200 CPU minutes and 58 against 45 minutes of wall time. The whole loop on transistors sets the floor (design failures, Closed loop's floor of CPU time).
