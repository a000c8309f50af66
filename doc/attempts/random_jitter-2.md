# Random jitter, attempt 2: lvt pair, more load and a quieter, slower bias

This attempt went after the two largest terms of attempt 1, the noise that line_bias puts on vbp and the cell's input pair, and bought the missing range at ss with load per cell.

## Changes

| Block | Change | Reason |
|---|---|---|
| delay_cell | one 12-fin lvt device on each side in place of two stacked 24-fin slvt devices | lower gain at the crossing, so the pair adds less noise, and less input capacitance |
| delay_cell | 4.5 fF on each output in place of 2.4 fF | range at ss, and a lock at a higher code and current at tt |
| line_bias | replica at twice a cell (16-fin tail, 16-fin vbp load, 40-fin diode stack, 24-fin input) | its relative noise falls with its current |
| line_bias | tail mirror at twice the DAC current (npmr 32 fins, nmtr 8 fins) | same |
| line_bias | swing reference at four times its current (nmrf 4, nprf 8, nprs 8 fins, rsw 3.75 kohm, rvc 550 kohm) | same, with the same voltages |
| line_bias | vbp amplifier at twice its current, 300 fF on vbp in place of 20 fF | narrows the vbp loop, which filters the replica's noise |
| line_bias | enable switch npsw 32 fins in place of 16 | carries twice the current |

The cell was chosen on a short line bench (two shaping cells, 34 cells and a load cell with an ideal DAC current, `/work/run/s7/line/x`), with each variant's lock code matched to the first line's delay at tt. Among eleven variants, a PMOS load in triode without the diode stack gave only 1.5:1 of delay over the 2:1 current span (range 252 ps at tt, variant B2). Fewer diodes in the stack did not lower F, because the stack conducts almost nothing at the crossing. A single lvt pair brought F from 5.4 to between 4.1 and 4.4.

## Figures

| Figure | Value | Run | Source |
|---|---|---|---|
| Cell noise factor F and the line's own term | F 4.29, 1.33 ps rms for 34 cells at code 525 | `model` bench, `/work/run/s7/line/m1_tt`, tt | schematic |
| Bias-net term, line_bias alone with an ideal DAC current | 1.97 ps rms at code 525 (4.03 ps in attempt 1) | reduced deck, `/work/run/s7/line/x/bn_P4`, tt | schematic |
| Line range | 586 ps | `model` bench, `/work/run/s7/line/m1_tt`, tt | schematic |
| Cold lock, relock | 1428 cycles, 54 cycles | same | model |
| vbp settling to 2% after a step from code 0 to 341 | 1.55 ns at tt, 2.74 ns at ss (1.32 and 1.49 ns in attempt 1) | bias and 34 cells with an ideal DAC current step, `/work/run/s7/line/x/gn_P4`, tt and ss | schematic |
| Model bench at ss | stopped: the line's last three delays after the step from code 0 to 341 differ by 2.9 ps, against 2 ps | `model` bench, `/work/run/s7/line/m1_ss`, ss | schematic |

The noise bench was not run on this attempt.

## Outcome

Not kept, because the vbp loop no longer settles within the model bench's 4.29 ns window at ss. Attempt 3 keeps the cell and speeds the vbp loop up.
