# Random jitter, attempt 3: attempt 2 with a faster vbp loop

This attempt keeps the cell and the scaled bias of attempt 2 and gives the vbp amplifier four times the DAC current (nma1, nma2, nmat, npa1 and npa2 at 16 fins) with 200 fF on vbp, so that vbp settles about as fast as in the first line.

## Figures

| Figure | Value | Run | Source |
|---|---|---|---|
| vbp settling to 2% after a step from code 0 to 341 | 1.60 ns at ss (1.49 ns in attempt 1) | bias and 34 cells with an ideal DAC current step, `/work/run/s7/line/x/gn_P5`, ss | schematic |
| Bias-net term, line_bias alone with an ideal DAC current | 2.27 ps rms at code 525 (4.03 ps in attempt 1) | reduced deck, `/work/run/s7/line/x/bn_P5`, tt | schematic |
| Cell noise factor F and the line's own term | F 4.29, 1.33 ps rms at code 525 (tt) | `model` bench, `/work/run/s7/line/m2_tt`, tt | schematic |
| Line range | 586 ps (tt), 466 ps (ss), 492 ps (ff) | `model` bench, `/work/run/s7/line/m2_tt`, `m2_ss`, `m2_ff` | schematic |
| Largest code step, five DAC seeds | 1.67 ps (code 127, seed 3) | `model` bench, `/work/run/s7/line/m2_ss`, ss | schematic |
| Cold lock at 2.4 GHz, worst of 22 phases | 1428 (tt), 1592 (ss), 1540 (ff) cycles | `model` bench, same runs | model |
| Relock after an 8-code drift | 54 cycles at every corner | same | model |
| Line swing at code 0, 3.2 GHz | 469 mV at ss, against the 480 mV that a full-swing clock needs | `model` bench, `/work/run/s7/line/m2_ss`, ss | schematic |
| Cell tail current at the lock code | 64.9 uA at code 525 | `model` bench, `/work/run/s7/line/m2_tt`, tt | schematic |

The noise bench was not run on this attempt.

## Outcome

Not kept, because the line no longer passes a full-swing clock at code 0 at ss. With a cell as its load, the short line bench read the output swing at code 0 at ss 12 mV above the model bench for this cell (482 against 469 mV), but 16 mV below it for the first cell (504 against 520 mV). The two converters on the line's output therefore load the last lvt cell relatively more than the stacked slvt pair, whose input is larger. On the short line bench the lvt cells that reach 440 ps at ss (4.2 to 4.5 fF, 12 or 16 fins) all stayed within a few millivolts of the limit.
