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

Every figure below names the run that made it and whether it comes from the schematic (transistors with estimated wire loads) or the model. No layout of the analog blocks exists, since ASAP7 has no analog sign-off deck. The full list of rows that are not met yet, with their best figures, is `signoff/pending`.

| Row | Limit | Figure | Corner | Run | Source |
|---|---|---|---|---|---|
| Lock on transistors from a preset 60 ps from the lock point, 3.2 GHz | locks | locked: lock asserted 34 updates after reset and held for the last 12 updates, code span 1, final code 336 | tt | `loop` bench in the sign-off run of `.ci/run` | schematic |
| Same, slow corner | locks | locked: final code 300, code span 1 | ss | same | schematic |
| Static phase error, input clock source to dll_clk | 8 ps | 1.8 ps (tt), 2.6 ps (ss) | tt, ss | same, last 12 updates | schematic |
| Deterministic jitter | 10 ps pp | 2.6 ps pp (tt), 0.8 ps pp (ss) | tt, ss | same, last 12 updates | schematic |
| Power in lock, analog part | 3 mW in all | 2.50 mW (tt) | tt | same, last 12 updates | schematic |
| Power of the controller, routed | in the 3 mW | 472 uW at an input activity of 0.1 | typical library | `flow` bench | the controller's routed layout |
| Controller setup and hold slack, slow and fast libraries, 5% derate | 0 ns or more | 0.095 ns and 0.024 ns | slow, fast | `flow` bench | the controller's routed layout |
| Routing violations | 0 | 0 | none | `flow` bench | the controller's routed layout |
| Controller outputs unknown after reset | 0 | 0 | none | `logic` bench (Icarus) | RTL |
| Line range | 460 ps at ff | no figure at ff, where no DC operating point of the whole top is found; 495 ps at tt (1094 ps at code 0, 599 ps at code 1023, by four-cell segments) | ff; tt | `model` bench, `signoff sim` at tt in a fresh clone of the final commit | schematic |
| Code step | 6 ps at ss | no fixed-seed figure yet; 0.92 ps at tt from the nominal fit over four codes | ss; tt | `model` bench, same run | schematic |
| Dead-clock cases at codes 0 and 1023, 2.4 and 3.2 GHz | none | 0 | tt, ss | `model` bench | schematic |

`doc/lock_transient.png` shows the code and the lock flag of that tt run (drawn by `doc/plots.py`).

The lock point and preset are found by the loop bench itself: an open-loop sweep over four codes, then two more open-loop runs near the fitted lock point and preset. At tt the open-loop error 59 codes above the preset was 26.8 ps with 0.565 ps a code, which places the preset 60 ps from the lock point. The closed-loop figure `initial_phase_error_ps` is taken 1.5 to 2.5 ns after the preset is loaded, while the warm start is already moving the code, so it is only a guide. The line's delay figures of the sign-off run at code 0 pair edges by count from the start of the run, and the line can lose its first pulse at code 0, so they may read one period long; the model bench now sums the delays of four-cell segments instead. Every other row of the specification is open and listed in `signoff/pending`.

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

CPU_TABLE
