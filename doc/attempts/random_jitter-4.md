# Random jitter, attempt 4: the first cell with more load, and a quieter bias

This attempt keeps the bias changes of attempts 2 and 3, trimmed to fit the power budget, and returns to the first line's cell, which leaves the line's output full swing at code 0 at ss.

## Changes against the first line

| Block | Change | Reason |
|---|---|---|
| delay_cell | 3.0 fF on each output in place of 2.4 fF, nothing else | range at ss, with a full-swing output at code 0 there |
| line_bias | replica at 1.5 times a cell (12-fin tail and vbp load, five 30-fin diodes, two stacked 36-fin inputs), 60 fF on its tail | it was half a cell, and its noise reaches every cell at once through vbp |
| line_bias | tail mirror at 1.5 times the DAC current (npmr 24 fins, nmtr 6 fins) | three times the first copy's current |
| line_bias | swing reference at four times its current (nmrf 4, nprf 8, nprs 8 fins, rsw 3.75 kohm, rvc 550 kohm) | same voltages, a quarter of the noise power |
| line_bias | vbp amplifier at twice its current, 100 fF on vbp in place of 20 fF | narrows the vbp loop while vbp still settles in 1.56 ns at ss |
| line_bias | enable switch npsw 32 fins | carries the larger bias current |

The replica, mirror and amplifier were cut from the sizes of attempt 3 (twice a cell, twice and four times the DAC current), which drew 271 uW in line_bias, to keep the line and its bias within 0.3 mW of the first line at tt.

## Figures

| Figure | Value | Run | Source |
|---|---|---|---|
| Random jitter estimate | 3.24 ps rms, of which bias and DAC 3.00 ps and the cells 1.16 ps | noise bench, `/work/run/s7/line/nb_final`, tt | schematic |
| Cell noise factor F and the line's own term | F 4.82, 1.35 ps rms for 34 cells at the lock code 588 | `model` bench, `/work/run/s7/line/m4_tt`, tt | schematic |
| Bias-net term, line_bias alone with an ideal DAC current | 2.42 ps rms at code 555 (4.03 ps for the first line) | reduced deck, `/work/run/s7/line/x/bn_S1`, tt | schematic |
| vbp settling to 2% after a step from code 0 to 341 | 1.56 ns at ss (1.49 ns for the first line) | `/work/run/s7/line/x/gn_S1`, ss | schematic |
| Line range | 565 ps (tt), 454 ps (ss) | `model` bench, `/work/run/s7/line/m4_tt`, `m4_ss` | schematic |
| Line range at ff | 516 ps (1109.8 ps at code 0, 593.7 ps at code 1023); the model bench was not run at ff on this attempt | `loop` bench's stepped run, `/work/run/s7/line/loop_ff`, ff | schematic |
| Line swing at code 0, 3.2 GHz | 501 mV at ss (480 mV needed), 589 mV at tt | `model` bench, `/work/run/s7/line/m4_ss`, `m4_tt` | schematic |
| Largest code step, five DAC seeds | 1.59 ps (code 127, seed 3); largest DNL 1.53 LSB | `model` bench, `/work/run/s7/line/m4_ss`, ss | schematic |
| Cold lock at 2.4 GHz, worst of 22 phases | 1444 cycles (tt), 1560 cycles (ss), every phase locked | `model` bench, `/work/run/s7/line/m4_tt`, `m4_ss` | model |
| Relock after an 8-code drift | 54 cycles (tt and ss) | same | model |
| Ripple jitter, 20 mV at 10 MHz | 312 ps pp (tt), 130 ps pp (ss), lock lost at both as before (311 and 309 ps pp for the first line) | same | model |
| Cell tail current at the lock code | 67.9 uA at code 588 (61.3 uA at code 433 for the first line) | same | schematic |
| Power in lock, line and bias | line 1638 uW, bias_ref, DAC and line_bias together 231 uW | `loop` bench, `/work/run/s7/line/loop_tt`, tt | schematic |
| Lock on transistors from a preset 60 ps away | not judged locked: lock held, decisions both ways and the phase error within bounds, but the code spanned 2 codes after the last reversal against 1 | same | schematic |

## Outcome

Not kept. The loop at tt holds lock but moves two codes after its last reversal, so the loop bench does not judge it locked. The code step at the lock point is 0.46 ps, smaller than before, and vbp settles more slowly than before. Which of the two moves the extra code was not found. The tree keeps the first line, and the random-jitter row stays unmet. The best estimate reached is 3.24 ps rms at tt with this attempt's line.
