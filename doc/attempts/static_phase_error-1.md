# Static phase error, attempt 1: load on the replica splitter

The static-phase-error row asks for at most 8 ps at every corner, with fixed-seed arbiter and replica offsets, and the architecture's Budgets aim at 6.5 ps. In the sign-off run of commit f949e60 the loop bench gave 4.90 ps at tt (seed 3), 9.41 ps at ss (seed 5) and 4.94 ps early at ff (seed 4), schematic. Without mismatch the splitter pair gave +3.1 ps (tt), +5.0 ps (ss) and +1.9 ps (ff), so the output splitters were slower than the replica splitter.

## Cause

The output and replica splitters were timed edge by edge in the replica stage's pair deck without mismatch, with probes on the splitter outputs (`/work/run/s8/splitter/probe_ss_0p665v_100c` and `probe_ff_0p735v_0c`, schematic). Each output splitter drives a quarter of the 30 fF on dll_clk, while the replica splitter drives pad_emu, whose 9.17 fF sits behind 1710 ohm.

| Edge, from the splitter's input | ss (ps) | ff (ps) |
|---|---|---|
| dll_clk rising, vdd/2 | 27.11 | 16.14 |
| Output splitter's unloaded complement falling | 21.81 | 14.17 |
| pad_t rising | 21.30 | 13.78 |
| pad_c falling | 22.93 | 14.72 |
| pad_t less pad_c, zero crossing | 22.12 | 14.25 |
| dll_clk 20-80% rise time | 8.01 | 4.03 |
| pad_t 20-80% rise time | 4.75 | 2.85 |

The load sets the difference. dll_clk rises 5.8 ps after pad_t at ss and 2.4 ps after it at ff, and its edge is nearly twice as slow. The divider's current slows the falling pad_c by 1.6 ps (ss) and 0.9 ps (ff) against the rising pad_t, but the pair is timed at the differential crossing, which lies between the two. The unloaded complement outputs of the output splitters play no part in the rise of dll_clk.

## Change

A capacitor is placed on each pad_emu input (cload_p on int, cload_n on inc), scaled with {cscale}, so that the replica splitter sees the load of one output splitter. Because it is a capacitor against the 30 fF capacitor, it tracks the output load over the corners.

## Figures

Each figure is the replica stage's nominal pair deck alone at the sign-off run's lock code (444 at tt, 425 at ss, 232 at ff), run by a scratch script with the loop bench's own functions, schematic.

| Load on each input | Corner | Splitters (ps) | Receivers (ps) | Converters (ps) | Sum of pairs (ps) | Run |
|---|---|---|---|---|---|---|
| none | tt | +3.08 | -1.36 | -0.77 | +0.83 | `/work/run/s8/splitter/base_tt_0p70v_25c` |
| none | ss | +4.99 | -1.24 | -0.94 | +2.59 | `/work/run/s8/splitter/base_ss_0p665v_100c` |
| 5 fF | tt | +0.96 | -1.51 | -0.80 | -1.47 | `/work/run/s8/splitter/var/c5` |
| 5 fF | ss | +1.62 | -1.40 | -0.89 | -0.88 | same |
| 6.5 fF | tt | +0.46 | -1.57 | -0.79 | -2.02 | `/work/run/s8/splitter/var/c6.5` |
| 6.5 fF | ss | +0.84 | -1.56 | -0.89 | -1.82 | same |
| 8 fF | tt | -0.05 | -1.63 | -0.79 | -2.58 | `/work/run/s8/splitter/var/c8` |
| 8 fF | ss | +0.10 | -1.71 | -0.89 | -2.72 | same |
| 8 fF | ff | -0.12 | -1.76 | -0.66 | -2.53 | same |

The out_drv pair (-0.21 to +0.01 ps) and the d2s pair (0.00 ps) did not move. With 8 fF the splitter pair is within 0.15 ps at every corner.

## Outcome

Not kept alone. The splitter pair had been covering the receiver and converter pairs, which add up to -2.4 to -2.6 ps at every corner with the load in place, so the nominal sum of the pairs moved from +0.8 ps (tt) and +2.6 ps (ss) to -2.6 and -2.7 ps. The whole replica stage with seeds 1 to 5 at ss then predicts -9.23 ps for seed 4, over the 8 ps limit (`/work/run/s8/splitter/var/c8/full_ss`, code 425, schematic, arbiter offsets from the seed's own sweep). Attempt 2 keeps this load and trims pad_emu's capacitor.
