# vastdeskew

vastdeskew is the read-path delay-locked loop of a DRAM device, designed on the ASAP7 predictive FinFET models for one supply of 0.7 V plus or minus 5% over 0 to 100 C. It takes the controller's differential clock (CK_t, CK_c) at 2.4 to 3.2 GHz and delivers `dll_clk`, which clocks the read-data output path, so that data leaves the pin aligned with the controller's clock edge. The loop holds receiver, delay line and output path at a whole number of clock periods and keeps its code through standby for a fast relock.

The delay line is a chain of differential diff-amp cells with replica-biased PMOS loads. A 10-bit segmented current-steering DAC (six binary LSBs and fifteen thermometer units above a fixed leg of 1024 LSBs) sets the cells' tail current over a 2:1 span, so delay falls as the code rises. A replica of receiver and output path closes the loop, an arbiter compares the reference and feedback edges, and a SystemVerilog controller on a divide-by-4 update clock moves the code.

```
 CK_t/CK_c --Rs,Cpad--> clk_rx ==> delay_line ==> d2s --> out_drv --> 4 x splitter --> dll_clk (30 fF)
                          |            ^ vbn,vbp   |
                          |            |           +--> d2s_r --> drv_r --> splitter --> pad_emu (4 Rs, Cpad/4) --> clk_rx_r --> d2s_fb --fb--+
                          v            |                                                                                                       |
                        d2s_ref --ref--|-----------------------------------------> arbiter_pd <-----------------------------------------------------+
                          |            |                                              | late (retimed on ref)
                          +--> buffer --> div4 --upd_clk--> dll_ctrl (SV) --bin[5:0], therm[14:0]--> dac --Idac--> line_bias
                                                              ^ rst_n, stby, registers                   ^
                                                 bias_ref (always on) -----------------------------------+
```

## Results

Every figure below names the run that made it and whether it comes from the schematic (transistors with estimated wire loads) or the model. No layout of the analog blocks exists, since ASAP7 has no analog sign-off deck. "The sign-off run" is `signoff run` inside `.ci/run` on a fresh clone of commit 48c00ca (SIGNOFF OPEN, every failure on the pending list, both faults caught). An earlier sign-off run of commit 9b800ab, with the same benches, netlists and controller, printed the same figures. The full list of rows that are not met yet, with their best figures, is `signoff/pending`.

| Row | Limit | Figure | Corner | Run | Source |
|---|---|---|---|---|---|
| Lock on transistors from a preset 60 ps from the lock point, 3.2 GHz | locks | locked at every corner, judged over 16 or 17 updates in lock with two reversals, decisions both ways, a code span of 1 and the arbiter's phase error within three code steps; lock 39 (tt), 44 (ss) and 39 (ff) updates after reset, from a start 61.2, 62.8 and 62.4 ps from lock (open loop, lock codes 433, 412 and 223) | tt, ss, ff | `loop` bench in the sign-off run | schematic |
| Static phase error with fixed-seed arbiter and replica offsets | 8 ps | not measured, since no run carries the offsets yet; without mismatch 1.62 ps (tt), 2.92 ps (ss), 1.22 ps (ff) | tt, ss, ff | same | schematic |
| Deterministic jitter | 10 ps pp | 0.65 ps pp (tt), 0.95 ps pp (ss), 1.94 ps pp (ff) | tt, ss, ff | same | schematic |
| Power in lock | 3 mW | 2.86 mW: 2.68 mW analog and 176 uW of controller | tt | same; the controller from OpenSTA on the unplaced Yosys netlist with each pin's activity from a replay of the run's decisions | schematic and synthesised netlist |
| Model against transistors, code trajectory after the preset | 20% | 0.60% (tt), 0.48% (ss), 6.89% (ff) | tt, ss, ff | same | model and schematic |
| Line range | 460 ps at ff | 482 ps (ff); 525 ps (tt) and 419 ps (ss) | ff | `model` bench in the sign-off run | schematic |
| Code step, five DAC mismatch seeds | 6 ps at ss | 1.35 ps (code 191 to 192, seed 3); largest DNL -2.2 LSB (code 383 to 384, seed 5) | ss | same | schematic |
| Cold lock at 2.4 GHz, worst of 22 start phases | 2048 cycles | 1500 (tt), 1568 (ff); at ss one phase has no lock point and never locks, so the row reads the 4096-cycle cap | tt, ss, ff | same | model |
| Relock after an 8-code drift in standby, worst way | 64 cycles | 54 (tt), 50 (ss), 54 (ff) | tt, ss, ff | same | model |
| Added jitter for 20 mV of 10 MHz supply ripple | 10 ps pp | not met: the loop loses lock and searches again, 311 ps (tt), 309 ps (ss), 139 ps (ff) | tt, ss, ff | same | model |
| Random jitter | 1.0 ps rms | not estimated yet; the 34-cell line alone gives 1.49 ps rms at the lock code (F 5.4 on the cell's own kT/C) | tt | `model` bench in the sign-off run, one cell's `.noise` | schematic |
| Controller cases around the loop model | 0 failures | 0 of 29 cases failed | none | `logic` bench in the sign-off run | RTL and model |
| Controller outputs unknown after reset | 0 | 0 | none | same | RTL |
| Controller setup and hold slack, slow and fast libraries, 5% derate | 0 ns or more | setup 0.031 ns (the `late` path at the slow library), hold 0.022 ns | slow, fast | `flow` bench in the sign-off run | the controller's routed layout |
| Routing violations | 0 | 0 | none | same | the controller's routed layout |

Beside the rows, the model bench prints the loop latency L (2 at every corner at 3.2 and 2.4 GHz, model), the fall-back to full start-up after a standby drift too large to relock (270 cycles from the end of standby), and the lock claims of a line too short for the period (none, with search_fail set). The arbiter sweep gives no wrong decision at any corner, an early window of 50.01 to 50.06% of the period, and unsettled bands of 0.10 to 0.15 ps at zero and 8 to 14 ps at half a period (schematic). ``late`` changes at least 345 ps before the update edge and holds at least 885 ps after it at every corner (the model bench's load-timing run, schematic).

`doc/lock_transient.png` shows the code and the phase error of the tt run, and `doc/tuning_curves.png` the line's delay against code at the three corners, both drawn by `doc/plots.py` from the sign-off run.

## Getting started

You need the tools of the chip image this project runs on: ngspice 45 with the OSDI BSIM-CMG model, Icarus Verilog 13, Yosys with read_slang, OpenROAD-flow-scripts in `$FLOW_HOME`, the ASAP7 kit in `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

Run the main job, the closed loop at the typical corner on transistors, and print its figures:

```
make loop
```

Run every test, the whole sign-off and the list of open items (this is what CI runs):

```
make test
```

`make model CORNER=ss_0p665v_100c` runs the block measurements at one corner, and `make plots` redraws the plots in `doc/` from the last sign-off run.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per analog block, and the analog top `vastdeskew_top` |
| `rtl/` | The controller `dll_ctrl` |
| `model/` | The loop model: the plant edge by edge in Python around the controller in Icarus Verilog, driven by cocotb (`model/README.md`) |
| `bench/` | The bench script `vastdeskew.py` (modes `model` and `loop`), its measurements, and behavioural stand-ins used only while bringing the loop up |
| `tests/` | pytest for the measurements and the model, the controller's testbench around the loop model (`tests/logic/`), and the planted faults (`tests/faults/`) |
| `flow/` | The stock OpenROAD flow for the controller on asap7 |
| `signoff/` | The locked limits, the configuration and the list of open items |
| `doc/` | Design review, design failures, plots and the script that draws them |

## Controller

After reset the controller holds code 1023, full current and the shortest delay, and searches down in coarse steps of 16 codes to code 0. Each coarse code is held for L+1+search_wait updates. The first L+1 decisions after a code change are discarded (L is the parameter `LATENCY`, 3 by default, which covers every corner) and the majority of the rest judges the code early or late, a tie counting as neither. A lock point is accepted where three clear early coarse codes are followed by a late one, which marks zero phase error, and rejected when its early code lies within 48 codes of 1023. The loop then steps one code per decision and declares lock at the second reversal. If code 0 is judged without an accepted lock point, search_fail is set and the search starts again from 1023.

In lock the code moves only after `win` agreeing decisions. A code at a rail with `win` decisions pushing past it, or `lol_codes` one-way steps since the last reversal, sets lol and runs the search again. A warm start from PRESET steps eight codes per decision to its first reversal, sets the midpoint, and then steps one code per decision to the second reversal. After standby a loop that was locked steps two codes per decision to the first reversal, sets the midpoint and declares lock, and runs the full search if lock has not returned within 64 updates. A loop that was not locked when standby began runs the full search on exit.

`late` drives only the select of a 2:1 multiplexer in front of each flop that it affects, in a module of its own that the flow keeps whole, and both inputs of each multiplexer come from registers. arbiter_pd changes `late` once per update, on the ref edge that div4's `load` output marks one period before the update edge, so the flow times `late` against a virtual ref clock with one ref period. The thermometer bits and `lock` are registered from the next state on the code's own edge.

| STATUS.state | State |
|---|---|
| 0 | coarse search |
| 1 | one-code steps to the second reversal |
| 2 | lock |
| 3 | warm start from PRESET |
| 4 | relock after standby |
| 5, 6 | standby entry and sleep |

## Benches

The bench script is run by `signoff` at each corner of the specification with the corner's header and netlist. Each corner first finds the DC operating point of the whole analog top with the clock stopped, and every transient starts from it.

The `model` mode does the block measurements at each corner and runs the loop model on them:

- The arbiter's phase sweep over a whole period at 3.2 GHz, on its own bench with the register loading on every edge: wrong decisions, the share of the period judged early, the unsettled bands at zero and at half a period, and the offset.
- One open-loop run of the whole top at 3.2 GHz that steps the code through 0, 341, 682 and 1023 and the supply by 15 mV at code 341. It gives the line's delay summed over four-cell segments and its range, the replica loop and output delays against code, their supply gains, and the settling after a code change.
- At ss, the DAC alone at all 1024 codes with five fixed mismatch seeds (threshold shifts of 15 mV over the square root of the fin count), each code's current turned into a delay step through the line's fitted delay curve. The largest step and the largest DNL are printed.
- One delay cell's `.noise` at the fitted lock code, giving its noise factor F on its own kT/C and the line's thermal jitter.
- The arbiter and div4 on transistors with fb walking against ref, which shows when `late` changes against the update edge.
- The loop model at that corner's parameters (`model/README.md`): cold lock at 2.4 GHz over 16 start phases spread over a period and the phases at the zero crossing at code 1023 and at code 975, each with 2 ps either side; relock after an 8-code drift in standby each way; 20 mV of 10 MHz supply ripple in lock; a standby drift too large to relock; and a line too short for the period. The bit delay (0.1 ns), the wake settling (three updates) and the bias start (60 ns) are assumed and printed as such.

The `loop` mode measures delay against code in one open-loop run that steps the code through 1023, 512 and 0. From that run it picks the lock point that the start-up search would find and a preset code 60 ps from it. It then runs the whole loop on transistors with the controller in Icarus Verilog through ngspice's d_cosim, with `upd_clk` and `late` loaded by the synthesised controller's pins and wire (the clock tree's root buffer on `upd_clk`). The DAC takes the preset from the start of the run, and the bench fails unless the loop starts 60 plus or minus 5 ps from lock on the preset's side. The run stops once lock has held for 17 updates. Lock is judged over at least 16 updates: lock held, decisions both ways, the code within one code, and the arbiter's phase error within three code steps. The static phase error and jitter are taken from the input clock's source to `dll_clk`, so the replica's splitter, input network and receiver are all inside the figure. The loop model runs from the same preset with this bench's delays, and `model_error_pct` is the RMS difference of the two code trajectories over acquisition over the distance from preset to lock. The controller's power comes from OpenSTA on the Yosys netlist, with every pin's activity from a gate-level replay of the run's decisions over the judged window. That netlist has no wires and no clock tree.

The `logic` bench (`tests/logic/run.sh`) closes the loop model around the controller with the typical parameters in `tests/cases/logic_loop.toml`, and judges each case by its own checks. It prints every check, then `failures` (failed cases) and `reset_unknown_outputs`. A case that fails is listed and the others still run. The bench exits non-zero only when it can't run.

| Cases | Checks |
|---|---|
| Cold lock from early, late and half-period starts at 2.4 and 3.2 GHz, with the slow and fast corners' ranges at 2.4 GHz, and 2 ps either side of half a period with a 6 ps random band | Lock at zero phase error, claimed once, within 2048 cycles at 2.4 GHz, steps of at most 16 codes in the search and one code in the fine and lock states |
| Lines too short: three quarters of the period with half a period inside the range, and less than half a period, early or late throughout | search_fail set, lock never claimed |
| Relock after an 8-code drift up and down in standby | Lock within 64 cycles at the drifted code, without full start-up |
| Standby with the update clock stopped | Code held, en_out falls first and asleep is set last, enables rise with stby, relock at the held code |
| Restart written in lock, a zero crossing inside the rejected band, a lock point just below it with 10 ps of drift toward code 1023, and 40 ps of drift past the rail | Search again, no lock in the band, lock held through the drift, lol set and the search rerun |
| `late` re-registered on every ref edge, including the update edge | As cold lock and relock |
| upd_div 0 to 3 from a preset | Lock, with the code moving on every 2^upd_div-th update alone |
| Every input unknown until reset | No output unknown after reset |

Two faults are planted by the sign-off in a copy of the project. `tests/faults/search_verdict_inverted.patch` reads each coarse code's majority the wrong way round, so the search takes half a period for a lock point, and the logic bench must fail. `tests/faults/dac_fixed_leg_oversized.patch` draws the DAC's fixed leg as twenty 64-LSB units, so the current spans 1.8:1 and the line's range shrinks, and the model bench's line-range row at ff must fail. The same fault moves the model's cold lock at tt from 1500 to 4096 cycles (a phase with no lock point, model bench at tt with the patch while designing), but the sign-off can't use that row to catch it while the row is open at ss.

## CPU time

One ngspice run of the whole analog top takes 17 to 20 CPU seconds per simulated nanosecond on this machine while other runs share it. Every corner runs the whole loop on transistors. The loop bench comes within 30 CPU minutes at tt and ss but takes 30.3 to 31.2 minutes at ff, and the two-run form that the specification allows past 30 minutes is not built (listed as pending).

The table gives the CPU time of two sign-off runs, of commit 9b800ab and of commit 48c00ca, which ran the same benches on the same netlists and controller and printed the same figures. The time differs by a few percent with the load of the machine.

| Bench | tt | ss | ff |
|---|---|---|---|
| `loop`: stepped open-loop run | 346 s, 346 s | 327 s, 335 s | 348 s, 375 s |
| `loop`: closed loop | 1425 s, 1397 s | 1392 s, 1442 s | 1449 s, 1479 s |
| `loop`: whole bench | 29.8, 29.4 minutes | 28.9, 29.9 minutes | 30.3, 31.2 minutes |
| `model`: arbiter sweep | 89 s, 94 s | 94 s, 93 s | 86 s, 91 s |
| `model`: stepped open-loop run | 307 s, 324 s | 287 s, 315 s | 447 s, 480 s (the 3 ps ceiling stopped, rerun at 2 ps) |
| `model`: DAC steps | none | 339 s, 337 s | none |
| `model`: whole bench, loop model included | 7.0, 7.6 minutes | 12.6, 13.0 minutes | 9.4, 9.9 minutes |

Each figure adds the CPU time of every ngspice run of the bench, and for the model bench the loop model's Icarus runs (5 to 6 s). The model bench at ss is 0.6 to 1.0 minutes over its 12-minute aim there. In the sign-off run of commit 48c00ca on 8 cores the specification's rows took 1898 s of wall time, with the three loop benches, the three model benches, the logic bench and the flow side by side, and the two faults (the logic bench once and the model bench at every corner) 556 s more, so the whole sign-off took 41 minutes and `.ci/run` 46. The benches add up to about 2.6 CPU hours with the faults, so a 2-core machine needs about 80 minutes.
