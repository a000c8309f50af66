# Random jitter, attempt 1: the first line

This record is the baseline, the line of commit 311679b, against which the later attempts are judged. The random-jitter row asks for 1.0 ps rms at tt and 3.2 GHz over 1 MHz to 1.6 GHz.

## Design

The line chains 34 diff-amp cells. Each cell steers a tail current of twice the DAC current (nmt, 8 lvt fins) through a pair of two stacked 24-fin slvt devices on each side. Each output is loaded by a five-high stack of 20-fin slvt diodes, an 8-fin slvt device on vbp and 2.4 fF. line_bias copies half a cell at the DAC current as the replica, sets the swing reference from a quarter and an eighth of the DAC current, and holds vbn with 100 fF and vbp with 20 fF.

## Figures

| Figure | Value | Run | Source |
|---|---|---|---|
| Bias-net term, bias_ref, DAC and line_bias with the noise bench's method | 4.48 ps rms at code 444, with delay gains of 0.40 and 6.23 ps/mV | reduced deck (the three blocks and 34 static cells), `/work/run/s7/line/x/bn_base`, tt | schematic |
| Line delay gains of the whole line | 0.30 ps/mV on vbn, 6.28 ps/mV on vbp at code 444 | 34 cells with vbn and vbp stepped by 2 mV, `/work/run/s7/line/x/gn_base`, tt | schematic |
| Cell noise factor F and the line's own term | F 5.43, 1.49 ps rms for 34 cells at code 433 | `bench/line_noise.py` cell, `/work/run/s7/line/x/base/n_tt_433`, tt | schematic |
| Bias-net term, line_bias alone with an ideal DAC current | 4.03 ps rms at code 444 | reduced deck (line_bias and 34 cells), `/work/run/s7/line/x/bn_base_i`, tt | schematic |
| Line range | 525 ps (tt), 419 ps (ss), 482 ps (ff) | `model` bench in the sign-off run of commit 48c00ca | schematic |
| Largest code step, five DAC seeds | 1.35 ps | same, ss | schematic |
| Cell tail current at the lock code | 61.3 uA, so the 34 cells draw 1.46 mW by hand at 0.7 V | `bench/line_noise.py`, tt | schematic |

## Analysis

The noise bench was not run in this record's folders. The reduced deck weights the noise on vbn and vbp by the line's delay gains and by its averaging over an 855 ps transit, as the noise bench does, and its bias term can be set against the noise bench's. The bias nets, not the cells, set the figure. vbp carries about 30 nV/sqrt(Hz) nearly flat to 1 GHz, and the line's delay moves 6.2 ps for each millivolt on vbp, since the 8-fin vbp loads run in weak inversion and set the current that charges each output. Every cell sees the same vbp, so its noise adds coherently over the line. The largest bias terms come from line_bias itself, from the tail replica (nmrt), the tail mirror (npin, npmr, nmtr) and the swing reference (nprs, rsw, nmrf). Each of them runs at a fraction of one cell's current, so its relative current noise is larger than a cell's, and it reaches all 34 cells at once.

The cell's own term is 1.5 ps from the static estimate. Half of a cell's output noise comes from the input pair, whose slvt devices run in weak inversion with a gain of about 2.4 at the crossing, and half from the vbp loads.

## Outcome

Kept, because no later attempt met every other row. Its range at ss (419 ps) still misses the 440 ps that the cold lock needs at 2.4 GHz.
