# Static phase error, attempt 2: replica load and a trimmed pad_emu

This attempt keeps the 8 fF load of attempt 1 on each pad_emu input and trims pad_emu's capacitors, cpad_p and cpad_n, from 9.17 fF to 6.6 fF. The load evens the splitter pair, and the trim moves the receiver pair so that the nominal sum of the pairs sits near zero at ss, where the mismatch seeds spread widest.

## Design

With the load in place the receiver and converter pairs left the replica 2.4 to 2.6 ps slow at every corner. pad_emu's capacitor sets the replica's input time constant, so a smaller one speeds the replica side of the receiver pair. Its effect grows toward ss (1.11 ps per fF at ss, 0.68 ps per fF at tt), so one value can't null all three corners. The seeds of the sign-off run spread from 6.2 ps below to 6.0 ps above the nominal sum at ss, against 5.0 below and 4.2 above at tt and 4.7 below and 3.8 above at ff. 6.6 fF centers the ss spread and leaves tt and ff inside theirs.

Timed from each splitter's input with both changes in place, the replica splitter's rising output (pad_t) crosses vdd/2 1.4 ps before dll_clk at ss and its falling output (pad_c) 1.2 ps after it, because the divider's current helps the rising side and loads the falling side. Their differential crossing lies 0.1 ps before dll_clk, and pad_t's 20-80% rise time is 8.55 ps against 7.97 ps for dll_clk (`/work/run/s8/splitter/probe_final_ss`, code 431, schematic). This is why the load that matches is 8 fF and not 7.5 fF.

The load adds about 24 uW at tt by hand (two nodes of 8 fF swinging 0.67 V at 3.2 GHz from 0.7 V), and the smaller cpad saves about 3.5 uW.

## Figures

The sweeps ran the replica stage's nominal pair deck alone at the sign-off run's lock code, with 8 fF on each input, by a scratch script with the loop bench's own functions (schematic).

| cpad | Corner | Receivers (ps) | Converters (ps) | Sum of pairs (ps) | Run |
|---|---|---|---|---|---|
| 9.17 fF | tt, ss, ff | -1.63, -1.71, -1.76 | -0.79, -0.89, -0.66 | -2.58, -2.72, -2.53 | `/work/run/s8/splitter/var/c8` |
| 6.0 fF | tt, ss | +0.55, +1.63 | -0.84, -0.74 | -0.43, +0.80 | `/work/run/s8/splitter/var/c8p6` |
| 4.5 fF | tt, ss | +1.58, +3.29 | -0.94, -0.76 | +0.51, +2.46 | `/work/run/s8/splitter/var/c8p4.5` |

The whole replica stage with 6.6 fF, seeds 1 to 5, run alone at the sign-off run's lock codes (`/work/run/s8/splitter/var/c8p6.6/full_<corner>`, schematic), predicted -5.97 ps at tt (seed 4), +6.07 ps at ss (seed 5) and -6.32 ps at ff (seed 4). The loop benches below ran on this worktree's netlists with `signoff sim` (schematic).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock code without mismatch, open loop | 447 | 431 | 234 | |
| Splitter pair without mismatch | -0.03 ps | +0.12 ps | -0.11 ps | |
| Receiver pair without mismatch | +0.13 ps | +0.98 ps | -0.70 ps | |
| Sum of the pairs without mismatch | -0.86 ps | +0.13 ps | -1.56 ps | |
| Worst seed and its predicted error | 4, -5.93 ps | 5, +6.05 ps | 4, -6.33 ps | 6.5 ps (target) |
| static_phase_error_ps | 5.38 ps early | 6.61 ps | 6.16 ps early | 8 ps |
| Lock | locked, span 1 | not locked, span 2 | locked, span 1 | locked |
| Deterministic jitter | 0.60 ps pp | 0.82 ps pp | 1.37 ps pp | 10 ps pp |
| power_lock_mw | 2.68 mW | 2.47 mW | 3.08 mW | 3 mW |
| Replica branch power | 243 uW | 200 uW | 316 uW | |
| Run | `/work/run/s8/splitter/loop_tt` | `/work/run/s8/splitter/loop_ss` | `/work/run/s8/splitter/loop_ff` | |

The sign-off run of commit f949e60 gave 227 uW for the replica branch at tt, 182 uW at ss and 301 uW at ff, so the branch rose by 16, 18 and 15 uW. At ff the lock power was 3.06 mW in that run. That run ended at code 434 at tt and this one at 450, and the line's power moved with the code (1495 to 1510 uW).

## Analysis

The closed loops ended later than their predictions, by 0.56 ps at ss (6.61 against 6.05 ps), 0.55 ps at tt (-5.38 against -5.93 ps) and 0.17 ps at ff (-6.16 against -6.33 ps). The sign-off run of commit f949e60 showed the same at ss (9.41 against 8.57 ps), so at ss the closed loop can be expected about 0.6 ps above the prediction.

At ss the loop was not judged locked, because the code spanned two codes in the window. The fine steps ran up from 416 to 428, reversed at 427 and 428 and declared lock at 428, while the open-loop lock point of seed 5 lies near 425. With 76% of the decisions early the loop then stepped down to 427 after five updates and to 426 after eight more, and the window caught the walk. The static phase error moved with it, from 6.25 ps at code 428 to 7.03 ps at code 426. The trajectory shows a lock declared about three codes above the balance point, with deterministic jitter (0.82 ps pp) twice the code step (0.41 ps). The same seed at ss locked with a span of 1 in the sign-off run of commit f949e60.

## Outcome

Kept. The static phase error is within the 8 ps limit at every corner (5.38 ps early at tt, 6.61 ps at ss, 6.16 ps early at ff), and the worst seed's prediction is within the 6.5 ps target at every corner. The closed loop at ss is 0.11 ps over the target. The splitter pair without mismatch is within 0.12 ps at every corner. The loop at ss was not judged locked in this run (a code span of 2 in the window, described above), so the lock rows miss at ss. The trajectory points to the way the fine steps declare lock rather than to the replica, but no run here tests that, and the failure is not mended.

## With the other change and the settled stop

The kept tree joins this change with the line of the fifth random-jitter attempt (3.0 fF on each cell output and a quieter line_bias) and with a closed loop that runs until the lock judge's hold, decision and span parts first pass (see the design failures, walk after lock). The loop bench ran on that tree at every corner (`/work/run/s8/me/cand_loop_<corner>`, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst seed and its predicted error | 4, -5.95 ps | 5, +6.09 ps | 4, -6.30 ps |
| static_phase_error_ps | 5.75 ps early | 6.76 ps | 5.84 ps early |
| Lock | locked, span 1 (587 and 588) | locked, span 1 (604 and 605) | locked, span 1 |
| Deterministic jitter | 0.89 ps pp | 0.87 ps pp | 1.00 ps pp |
| power_lock_mw | 2.92 mW | 2.71 mW | 3.27 mW |
| model_error_pct | 5.22 | 3.72 | 6.55 |

The model bench at tt on the same tree gave a line range of 566 ps and cold lock within 1452 cycles (`/work/run/s8/me/cand_model_tt`, schematic and model).
