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

Every figure below names the run that made it and whether it comes from the schematic (transistors with estimated wire loads) or the model. No layout of the analog blocks exists, since ASAP7 has no analog sign-off deck. "The sign-off run" is `signoff run` inside `.ci/run` on a fresh clone of commit cc84456. The full list of rows that are not met yet, with their best figures, is `signoff/pending`.

| Row | Limit | Figure | Corner | Run | Source |
|---|---|---|---|---|---|
| Lock on transistors from a preset 60 ps from the lock point, 3.2 GHz | locks | locked at every corner: lock 35 (tt), 40 (ss) and 30 (ff) updates after reset, held for the last 12 updates, code span 2 or less; each preset measured open loop sat 60 ps (tt), 61 ps (ss) and 61 ps (ff) from the lock point | tt, ss, ff | `loop` bench in the sign-off run | schematic |
| Static phase error, input clock source to dll_clk | 8 ps | 2.2 ps (tt), 2.8 ps (ss), 1.1 ps (ff) | tt, ss, ff | same, last 12 updates | schematic |
| Deterministic jitter | 10 ps pp | 1.4 ps pp (tt), 0.8 ps pp (ss), 1.0 ps pp (ff) | tt, ss, ff | same | schematic |
| Power in lock | 3 mW | 2.75 mW: 2.68 mW analog and 76 uW of controller | tt | same; the controller from OpenSTA on the unplaced Yosys netlist, TT library, `late` at 0.09 toggles an update | schematic and synthesised netlist |
| Line range | 460 ps at ff | 483 ps (ff); 526 ps (tt) and 419 ps (ss) | ff | `model` bench in the sign-off run, four-cell segments | schematic |
| Code step, five DAC mismatch seeds | 6 ps at ss | 1.35 ps (code 191 to 192, seed 3); largest DNL -2.2 LSB (code 383 to 384, seed 5), so the DAC is not monotonic under mismatch | ss | same | schematic |
| Random jitter | 1.0 ps rms | not estimated yet; the 34-cell line alone gives 1.49 ps rms at the lock code (F 5.4 on the cell's own kT/C) | tt | same, one cell's `.noise` | schematic |
| Arbiter, whole-period phase sweep | no row | 0 wrong decisions at every corner, 50.0% of the period judged early, unsettled band 8 to 14 ps wide around half a period | tt, ss, ff | same | schematic |
| Dead-clock cases at codes 0 and 1023, 2.4 and 3.2 GHz | none | 0 | tt, ss, ff | same | schematic |
| Controller setup and hold slack, slow and fast libraries, 5% derate | 0 ns or more | 0.045 ns and 0.025 ns | slow, fast | `flow` bench in the sign-off run | the controller's routed layout |
| Routing violations | 0 | 0 | none | `flow` bench in the sign-off run | the controller's routed layout |
| Controller outputs unknown after reset | 0 | 0 | none | `logic` bench (Icarus) in the sign-off run | RTL |

`doc/lock_transient.png` shows the code and the phase error of the tt run, and `doc/tuning_curves.png` the line's delay against code at the three corners (both drawn by `doc/plots.py` from the sign-off run). The controller's routed power from the flow is 514 uW at an input activity of 0.1 on every input, with its clock tree; in lock only `late` moves, and the unplaced netlist then draws 76 uW.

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
| `bench/` | The bench script `vastdeskew.py` (modes `model` and `loop`), its measurements, and behavioural stand-ins used only while bringing the loop up |
| `tests/` | pytest for the measurements, and the controller's Icarus testbench |
| `flow/` | The stock OpenROAD flow for the controller on asap7 |
| `signoff/` | The locked limits, the configuration and the list of open items |
| `doc/` | Design review, design failures, plots and the script that draws them |

## Benches

The bench script is run by `signoff` at each corner of the specification with the corner's header and netlist. Each corner first finds the DC operating point of the whole analog top with the clock stopped, and every transient starts from it.

The `model` mode does the block measurements at each corner:

- The arbiter's phase sweep over a whole period at 3.2 GHz, on its own bench: wrong decisions, the share of the period judged early and the unsettled band around half a period.
- An open-loop sweep of the DAC code through the whole analog top at 3.2 GHz, with the line's delay summed over four-cell segments, its range, and the replica loop's delay.
- At ss, the DAC alone at all 1024 codes with five fixed mismatch seeds (threshold shifts of 15 mV over the square root of the fin count), each code's current turned into a delay step through the line's fitted delay curve. The largest step and the largest DNL are printed.
- One delay cell's `.noise` at the fitted lock code, giving its noise factor F on its own kT/C and the line's thermal jitter.
- Dead clocks at codes 0 and 1023 at 2.4 and 3.2 GHz.

The `loop` mode repeats the open-loop sweep, picks the lock point that the start-up search would find and a preset code 60 ps from it, and runs the whole loop on transistors with the controller in Icarus Verilog through ngspice's d_cosim. The run stops once lock has held for 13 updates. The static phase error and jitter are taken from the input clock's source to `dll_clk`, so the replica's splitter, input network and receiver are all inside the figure. The controller's power is added from OpenSTA on the netlist that Yosys maps onto the ASAP7 cells of the matching library corner, with `late` toggling as it did in the hold window and the register bus still. That netlist has no wires and no clock tree.

## CPU time

One ngspice run of the whole analog top takes 25 to 29 CPU seconds per simulated nanosecond on this machine while other runs share it. The loop bench estimates the closed loop's CPU time from its own open-loop runs and prints it. Every corner runs the whole loop on transistors, since the two-run form that the specification allows past 30 minutes is not built.

| Corner | Form | CPU estimate | CPU time of the closed loop | CPU time of the whole loop bench | Run |
|---|---|---|---|---|---|
| tt | whole loop on transistors | 26.8 minutes | 29 minutes (1730 s) | 42 minutes | `loop` bench in the sign-off run |
| ss | whole loop on transistors | 27.5 minutes | 30 minutes (1793 s) | 42 minutes | same |
| ff | whole loop on transistors | 25.8 minutes | 27 minutes (1636 s) | 40 minutes | same |

The last column adds up every ngspice run of the bench: operating point, open-loop sweep and closed loop. In the sign-off run on an 8-core machine the specification's rows took 41 minutes of wall time (2444 s), with the three loop benches, the three model benches and the flow running side by side. The ngspice runs of the whole sign-off add up to 3.0 CPU hours, so a 2-core machine needs about 90 minutes for them alone.
