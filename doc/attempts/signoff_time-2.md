# Sign-off time, attempt 2: a warm start out of reset, the duty bench's frequencies side by side, a padded flow

## Change

Commits 553e35e to 12507ec:

- The closed loop's controller is built to leave reset in the warm start at the preset code, and the top starts from an operating point solved at that code, so that the run no longer spends three updates on bus writes; reset is released 1.5 ns after the clock starts (553e35e). While designing, the tt closed loop went from 56.0 to 52.2 ns.
- The duty bench runs its two frequencies side by side, each with its own finer ceiling list (04e344b).
- The controller's flow pads cells in placement and routes signals up to M5 (4ab2661): about 1000 CPU s quiet against 1224.
- The fourth fault, the flow with its timing repair skipped, came in with the layout's part (8ef35db).

## Figures

The `.ci/run` of commit 12507ec took 353 CPU minutes by `/usr/bin/time` over 86 minutes of wall time (rows 296, faults 53), schematic. The tt closed loop took 1815 CPU s for 52.2 ns in that run against 1432 s while designing with about five runs beside it, so the heavier load of the sign-off (each bench ran two ngspice runs at once though the sign-off grants it one core, and the model bench three) took back more than the shorter run saved. The ss closed loop ran 93 ns (2954 CPU s), because at code 604 of its worst seed (5) the output's phase error read 6.88 to 6.93 ps on different visits and the decisions turned between 6.90 and 6.93 ps, so the code walked over 603 to 605 for 40 updates before a 16-update window held within one code (the run's phase.csv and trajectory.csv). The flow fault added 15.3 minutes.

## Result

Missed: 353 against 200 CPU minutes, and 85 minutes of wall time for the sign-off against 45.
