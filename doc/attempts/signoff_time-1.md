# Sign-off time, attempt 1: cheaper lock points, one controller flow, DAC steps by superposition

The architecture's section Longest run holds the whole sign-off, rows and faults together, to 200 CPU minutes, so that CI lands on a machine of 2 cores: 28 a corner for the loop bench, 9 for standby, 8 for model, 4 each for duty, noise and the logic and flow benches, and 30 for the faults. The `.ci/run` of commit 2f48603 took 230 CPU minutes.

## Change

Commits 6c5b332 to 20d6d95:

- The loop and standby benches find their lock point from a five-cell line timed segment by segment, one code a run with the bias settled first with the clock stopped, in place of whole-top stepped runs (6c5b332, 6605722).
- The controller's flow for the power row runs at tt alone (6c5b332), and the flow bench on one thread, stopping at the final report (8683802).
- The DAC's code steps at ss are summed from each unit's current alone at 27 operating points in place of a 1024-code sweep (4322aee); `make dac-steps-check` compares the two outside CI.
- The standby run sleeps 4.8 ns and stops one update after relock (023493d), at a 3 ps ceiling on the time step outside ff (d463544).

## Figures

The `.ci/run` of commit 20d6d95 took 303 CPU minutes by `/usr/bin/time` over 59 minutes of wall time (rows 266, faults 34), schematic. In the same time the sign-off had gained the mismatch, duty, noise and standby benches on transistors and the replica pairs at every corner, which cost more than these changes saved. The loop bench took 39.0 to 44.4 CPU minutes a corner, 1841 to 2033 CPU s of it in the closed loop.

## Result

Missed: 303 against 200 CPU minutes.
