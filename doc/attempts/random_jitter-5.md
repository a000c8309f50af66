# Random jitter, attempt 5: attempt 4 under the new controller, with part of its bias power returned

This attempt takes the cell and the quieter bias of attempt 4 and runs them with the controller of commit f949e60, which discards the decisions in flight after each step in lock. Attempt 4's bias put the lock power at tt near the 3.0 mW limit, so the parts of line_bias where the noise estimate says power buys least were cut back.

## Changes against the first line

| Block | Change | Reason |
|---|---|---|
| delay_cell | 3.0 fF on each output in place of 2.4 fF, nothing else | range at ss, with a full-swing output at code 0 there |
| line_bias | replica at one whole cell (8-fin tail and vbp load, five 20-fin diodes, two stacked 24-fin inputs), 40 fF on its tail | it was half a cell, and its noise reaches every cell at once through vbp |
| line_bias | tail mirror at the DAC current (npmr 16 fins, nmtr 4 fins) | twice the first copy's current, with the same cell tail current |
| line_bias | swing reference at four times its current (nmrf 4, nprf 8, nprs 8 fins, rsw 3.75 kohm, rvc 550 kohm) | same voltages, a quarter of the noise power |
| line_bias | vbp amplifier at 1.5 times its current (nma1, nma2, nmat, npa1, npa2 at 6 fins), 75 fF on vbp in place of 20 fF | narrows the vbp loop while vbp still settles in 1.56 ns at ss |
| line_bias | enable switch npsw 32 fins | carries the larger bias current |

## Power returned from attempt 4

Attempt 4's line under the new controller drew 2.917 mW in lock at tt (table below), over the 2.9 mW that leaves margin to the limit. The noise bench's per-device terms on the bias nets (attempt 4 against this attempt, both at tt) and the line_bias supply current at code 576 (DC operating point of bias_ref, the DAC and line_bias, tt, `/work/run/s8/line/x`) give the cost of each cut:

| Cut from attempt 4 | line_bias power saved | Added bias-net variance | Cost |
|---|---|---|---|
| Replica from 1.5 cells to one cell | 24.0 uW | 0.41 ps² (nmrt, nprb) | 0.017 ps²/uW |
| vbp amplifier from twice to 1.5 times the DAC current, cbp 100 to 75 fF | 10.0 uW | 0.17 ps² (nma1, nma2, npa1, npa2) | 0.017 ps²/uW |
| Tail mirror from 1.5 times to once the DAC current | 11.6 uW | 0.40 ps² (npmr, nmtr) | 0.034 ps²/uW |
| Swing reference from four to two times its current (not made) | about 17.5 uW | about 1.5 ps² (nprs, rsw, nmrf, nprf, estimated as twice their terms) | about 0.09 ps²/uW |

The three cuts were made and the swing reference was kept, since its noise costs about five times as much per microwatt. line_bias then draws 154.1 uW from its own supply at code 576, against 199.7 uW for attempt 4 and 82.0 uW for the first line at its lock code 434.

## Figures

| Figure | Value | Run | Source |
|---|---|---|---|
| Random jitter estimate | 3.40 ps rms at lock code 590, of which bias and DAC 3.18 ps, the cells 1.15 ps, d2s and out_drv 0.29 ps, clk_rx 0.22 ps, the source resistors 0.05 ps and the splitters 0.03 ps | noise bench, `/work/run/s8/line/noise_tt`, tt | schematic, an estimate |
| Cell noise factor F and the line's own term | F 4.81, 1.35 ps rms for 34 cells at code 590 | same | schematic |
| vbp settling to 2% after a step from code 0 to 341 | 1.56 ns at ss, as in attempt 4 | bias and 34 cells with an ideal DAC current step, `/work/run/s8/line/x/gn_B`, ss | schematic |
| Line range | 566 ps (tt), 516 ps (ff) | `loop` bench's stepped run, `/work/run/s8/line/loop5_tt`, tt, and `model` bench, `/work/run/s8/line/modelB_ff`, ff | schematic |
| Line range, code step, cold lock, relock and swing at ss | 455 ps, 1.59 ps (code 127, seed 3, largest DNL 1.53 LSB), 1568 cycles with every phase locked, 54 cycles, 502 mV at code 0 (480 mV needed) | `model` bench, `/work/run/s8/line/model5_ss`, ss | schematic, and the model for cold lock and relock |
| Cold lock at 2.4 GHz, worst of 22 phases, and relock | 1468 cycles (ff), every phase locked, relock 54 cycles | `model` bench, `/work/run/s8/line/modelB_ff`, ff | model |
| Line swing at code 0, 3.2 GHz | 642 mV at ff | same | schematic |
| Ripple jitter, 20 mV at 10 MHz | 18.8 ps pp (ss), 15.9 ps pp (ff), lock held | `model` benches above | model |
| Output duty cycle, five seeds, 2.4 and 3.2 GHz | 51.33% (tt), 51.38% (ss), 48.88% (ff, seed 3 at 3.2 GHz); without mismatch 50.22 and 50.22% (tt), 50.13 and 50.13% (ss), 50.09 and 50.12% (ff) | `duty` bench, `/work/run/s8/line/duty5_tt`, `duty5_ss`, `duty5_ff` | schematic |
| Standby at ss | 57.5 uW, no runt pulse, held code kept, relock 14 updates (53 cycles) from wake to code 605, the line's current 88%, 51% and 12% low one, two and three updates after wake, the DAC's 0.30, 0.19 and 0.17% high | `standby` bench, `/work/run/s8/line/standby5_ss`, ss | schematic, controller in Icarus |
| Lock on transistors from a preset 60 ps away, worst seed (3) | locked: 16 updates in lock with two reversals, decisions both ways (62% late), a code span of 1 (569 and 570) and an arbiter phase error of 0.06 ps | `loop` bench, `/work/run/s8/line/loop5_tt`, tt | schematic |
| Static phase error and deterministic jitter | 5.30 ps (seed 3, 5.12 ps predicted), 0.55 ps pp | same | schematic |
| Power in lock | 2.844 mW: line 1636 uW, bias_ref, DAC and line_bias 185 uW, the other analog blocks 651 uW, controller 373 uW | same | schematic and routed netlist |
| Code step at the lock point | 0.47 ps | same | schematic |
| Lock at ss, worst seed (5) | locked: 17 updates in lock with two reversals, decisions both ways (65% late), a code span of 1 (597 and 598), static phase error 9.37 ps (8.62 ps predicted, over the 8 ps row as for the first line), 0.97 ps pp, 2.68 mW | `loop` bench, `/work/run/s8/line/loop5_ss`, ss | schematic |
| Attempt 4's line under the new controller | not judged locked: the code moved 576, 575, 574 after the last reversal (span 2), 4.63 ps static phase error, 3.52 ps pp, 2.917 mW (line 1638 uW, bias 231 uW, controller 397 uW) | `loop` bench, `/work/run/s8/line/loop_tt`, tt | schematic |
| Open-loop phase after one-code steps at 574 to 577, no mismatch | a step across the DAC's major carry (575 to 576, eight units and 63 binary LSBs against nine units) moves fb by 1.89 ps beyond its settled 0.24 ps for about four cycles, and 1.65 ps the other way. Steps of one binary LSB settle by 0.55 to 0.62 ps without overshoot. With the first line's line_bias on the same cell the carry gives 2.12 and 1.51 ps | `/work/run/s8/line/carry/b577` and `k577`, tt | schematic |

## Outcome

Kept. The loop is judged locked with a one-code span at tt and ss, and the lock power at tt is 2.84 mW. The loop bench was not run at ff on this attempt. The random-jitter estimate falls from 4.66 to 3.40 ps rms, which still misses the 1.0 ps row, and bias noise on vbp still sets most of it. The line covers 455 ps at ss, so every cold-lock phase at 2.4 GHz finds a lock point there.

Attempt 4 failed at tt because of the cell, not line_bias. Its heavier load moved the tt lock point to code 575, next to the DAC's major carry at 576. A one-code step across that carry kicks the loop's phase by about 2 ps (four code steps) for one update, and the size of the kick hardly depends on line_bias (1.89 ps with this attempt's bias, 2.12 ps with the first line's). In the fine steps before lock the loop took those kicks for reversals and declared lock at 576, two codes above its settled point, and then stepped down twice in lock. The first step came five updates after lock was declared and the second eight updates after the first, once the discarded decisions had passed and five fresh ones agreed. Both moved toward the settled point, so the controller's discard is not meant to stop them. The code step at lock (0.46 ps) and the vbp settling (1.56 ns to 2% at ss) match those of this attempt. This attempt's lock point sits at 569 and 570, six codes below the carry, because the trimmed bias holds vbp 0.33 mV lower at code 576 (DC operating points of both biases, tt), which makes the line about 2 ps faster at a given code. Its fine steps therefore never crossed the carry. A lock point at a major carry can still meet the same kick at another corner, seed or temperature, and the fix for that belongs to the DAC's carry or to the fine state of the controller.

## With the other change and the settled stop

The kept tree joins this change with the replica load and pad_emu trim of the second static-phase-error attempt and with a closed loop that runs until the lock judge's hold, decision and span parts first pass (see the design failures, walk after lock). The loop bench ran on that tree at every corner (`/work/run/s8/me/cand_loop_<corner>`, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst seed and its predicted error | 4, -5.95 ps | 5, +6.09 ps | 4, -6.30 ps |
| static_phase_error_ps | 5.75 ps early | 6.76 ps | 5.84 ps early |
| Lock | locked, span 1 (587 and 588) | locked, span 1 (604 and 605) | locked, span 1 |
| Deterministic jitter | 0.89 ps pp | 0.87 ps pp | 1.00 ps pp |
| power_lock_mw | 2.92 mW | 2.71 mW | 3.27 mW |
| model_error_pct | 5.22 | 3.72 | 6.55 |

The model bench at tt on the same tree gave a line range of 566 ps and cold lock within 1452 cycles (`/work/run/s8/me/cand_model_tt`, schematic and model).
