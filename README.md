# vastdeskew

vastdeskew is the read-path delay-locked loop of a DRAM device, designed on the ASAP7 predictive FinFET models for one supply of 0.7 V plus or minus 5% over 0 to 100 C. It takes the controller's differential clock (CK_t, CK_c) at 2.4 to 3.2 GHz and delivers `dll_clk`, which clocks the read-data output path, so that data leaves the pin aligned with the controller's clock edge. The loop holds receiver, delay line and output path at a whole number of clock periods and keeps its code through standby for a fast relock.

The delay line is a chain of differential diff-amp cells with replica-biased PMOS loads. A 10-bit segmented current-steering DAC (six binary LSBs and fifteen thermometer units above a fixed leg of 896 LSBs) sets the cells' tail current over a 2.14:1 span, so delay falls as the code rises. A replica of receiver and output path closes the loop, an arbiter compares the reference and feedback edges, and a SystemVerilog controller on a divide-by-4 update clock moves the code.

The line's current and load follow the devices rather than the ideal passives. Each cell output is loaded by a MOS gate, and bias_ref's core resistor is a stack of triode devices. bias_ref's output gate line and the DAC's cascode gate line are filtered below 100 kHz, each capacitor on the rail of the driven devices' sources, so a supply step leaves the DAC's current where it was. A timer that counts from the start of the supply ramp holds both filters bypassed for about 170 and 240 ns (the DAC's also after a long standby), so they do not slow the start after a 10 ns ramp. After a slower ramp the timer runs out before the supply is up and the filters settle over microseconds, so `rst_n` must then stay low for 25 us after the supply is up. In standby line_bias opens its vbp loop and vbp stays on its capacitor to vdd.

```
 CK_t/CK_c --Rs,Cpad--> clk_rx ==> delay_line ==> d2s --> out_drv --> 4 x splitter --> dll_clk (30 fF)
                          |            ^ vbn,vbp   |
                          |            |           +--> d2s_r --> drv_r --> splitter --> pad_emu (16 Rs, Cpad/16 trimmed, 8 fF load) --> clk_rx_r --> d2s_fb --fb--+
                          v            |                                                                                                       |
                        d2s_ref --ref--|-----------------------------------------> arbiter_pd <-----------------------------------------------------+
                          |            |                                              | late (retimed on ref)
                          +--> buffer --> div4 --upd_clk--> dll_ctrl (SV) --bin[5:0], therm[14:0]--> dac --Idac--> line_bias
                                                              ^ rst_n, stby, registers                   ^
                                                 bias_ref (always on) -----------------------------------+
```

## Results

Every figure below names the run that made it and whether it comes from the schematic (transistors with estimated wire loads) or the model. No layout of the analog blocks exists, since ASAP7 has no analog sign-off deck. "The sign-off run" is `signoff run` inside `.ci/run` on a fresh clone of commit d5c3233, which ended SIGNOFF OPEN: every failure was on the pending list. The full list of rows that are not met yet, with their best figures, is `signoff/pending`.

| Row | Limit | Figure | Corner | Run | Source |
|---|---|---|---|---|---|
| Lock on transistors from a preset 60 ps from the lock point, 3.2 GHz, with the worst mismatch seed | locks | locked at every corner, judged over 16 updates in lock with decisions both ways (44% late at tt, 56% at ss, 56% at ff), a code span of 1 and the arbiter's phase error within three code steps of its offset | tt, ss, ff | `loop` bench in the sign-off run | schematic |
| Static phase error with fixed-seed arbiter and replica offsets, worst of seeds 1 to 5 | 8 ps | 5.79 ps early (tt, seed 4, 5.84 predicted), 6.64 ps early (ss, seed 4, 7.32 predicted), 5.72 ps early (ff, seed 4, 5.77 predicted), with 30 ps 20 to 80% edges on CK_t and CK_c at the 50 ohm source; a faster edge leaves `dll_clk` earlier | tt, ss, ff | same | schematic |
| Deterministic jitter | 10 ps pp | 1.36 ps pp (tt), 0.47 ps pp (ss), 0.89 ps pp (ff), in the mismatched runs | tt, ss, ff | same | schematic |
| Power in lock | 3 mW | 2.94 mW: 2.55 mW analog and 393 uW of controller | tt | same; the controller from OpenROAD on the stock flow's netlist routed to global routing with its clock tree, with each pin's activity from a replay of the run's decisions | schematic and routed netlist |
| Model against transistors, code trajectory after the preset | 20% | 7.96% (tt), 4.33% (ss), 5.36% (ff) | tt, ss, ff | same | model and schematic |
| Output duty cycle with converter and driver mismatch, five seeds, 2.4 and 3.2 GHz | 47 to 53% | 51.38% (tt), 48.53% (ss), 51.11% (ff); without mismatch 50.22 and 50.24% (tt), 50.01 and 50.13% (ss), 50.10 and 50.13% (ff) at 2.4 and 3.2 GHz | tt, ss, ff | `duty` bench in `.ci/run` of commit 708211d, whose first run now also holds the loop's whole periods | schematic |
| Power in standby | 150 uW | 82.0 uW (tt); 69.6 uW (ss), 103.2 uW (ff) | tt | `standby` bench in the sign-off run | schematic |
| Runt pulses through standby entry and exit | 0 | 0 on `dll_clk` and `upd_clk` at every corner, held code kept | tt, ss, ff | same | schematic, controller in Icarus |
| Random jitter, 3.2 GHz, 1 MHz to 1.6 GHz | 1.0 ps rms | not met: 3.13 ps rms estimated, of which vbn and vbp through line_bias and the DAC 2.89 ps, the line's own devices 1.15 ps, d2s and out_drv 0.29 ps, clk_rx 0.21 ps, the source resistors 0.04 ps and the splitters 0.03 ps, at lock code 705 | tt | `noise` bench in the sign-off run | schematic, an estimate from .noise and kicked sensitivities |
| Line range | 460 ps at ff | 683.5 ps (ff); 667.0 ps (tt) and 561.2 ps (ss) | ff | `model` bench in the sign-off run | schematic |
| Code step, five DAC mismatch seeds | 6 ps at ss | 2.59 ps (seed 2, code 191 to 192, DNL +2.35 LSB) | ss | same | schematic |
| Cold lock at 2.4 GHz, worst of 22 start phases, from power-up with the measured bias start | 2048 cycles | 1280 (tt), 1364 (ss), 1192 (ff), every phase locked; bias start 176, 170 and 129 ns | tt, ss, ff | same | model, bias start on the schematic |
| Relock after an 8-code drift in standby, worst way | 64 cycles | 50 (tt), 50 (ss), 50 (ff) (model); 49.5 cycles from wake on transistors at tt, 49.6 at ss and 53.4 at ff (`standby` bench) | tt, ss, ff | same | model, and schematic |
| Added jitter for 20 mV of 10 MHz supply ripple | 10 ps pp | 0.90 ps (tt), 6.05 ps (ss), 1.05 ps (ff), with lock held through the ripple | tt, ss, ff | `model` bench in the sign-off run | model |
| Controller cases around the loop model | 0 failures | 0 of 44 cases failed | none | `logic` bench in the sign-off run | RTL and model |
| Controller outputs unknown after reset | 0 | 0 | none | same | RTL |
| Controller setup and hold slack, slow and fast libraries, 5% derate | 0 ns or more | setup 0.016 ns (the `late` path at the slow library), hold 0.023 ns (fast library) | slow, fast | `flow` bench in the sign-off run | the controller's routed layout |
| Routing violations | 0 | 0 | none | same | the controller's routed layout |

Beside the rows, the model bench prints the loop latency L (2 at every corner at 3.2 and 2.4 GHz, model), the fall-back to full start-up after a standby drift too large to relock, and the lock claims of a line too short for the period (none, with search_fail set). The arbiter sweep gives no wrong decision at any corner. Within 2 to 3 ns of a 15 mV supply step the path from the input to `dll_clk` moves -0.063 ps/mV at tt, -0.082 ps/mV at ss and +0.001 ps/mV at ff, against -0.43 ps/mV at tt before the bias chain was filtered, and the line with its bias +0.022, +0.053 and +0.047 ps/mV, against the architecture's split of 0.05 (model bench in the sign-off run, schematic). The standby bench gives the DAC's current 0.55, 0.39 and 0.33% high one, two and three updates after wake at tt (0.42 to 0.22% at ss, 0.59 to 0.37% at ff), while the line's current is 59% low one update after wake at tt and still 19% low three updates after wake at ss, because line_bias recharges vbn from the DAC's current (see the design failures). vbp is held through standby, so the relock's phase error reads 0.57 ps (tt), 0.58 ps (ss) and -0.18 ps (ff), printed and not judged.

Lock power by block at tt, from the supply meters over the judged window of the sign-off run's tt loop (the blocks add up to the supply's power within 1%):

| Block | Power, tt (uW) | Plan (uW) |
|---|---|---|
| Delay line | 1651 | 1300 |
| clk_rx | 91 | 150 |
| Replica branch: drv_r, replica splitter, pad_emu, clk_rx_r | 243 | 350 |
| Converters: d2s, d2s_r, d2s_ref, d2s_fb | 151 | 200 |
| Output: out_drv and four splitters into 30 fF | 178 | 120 |
| Bias: bias_ref, dac, line_bias | 212 | 180 |
| Detector: arbiter_pd, ref buffer and fb dummy, div4 | 21 | 60 |
| Controller, routed with its clock tree | 393 | 100 |
| Total | 2940 | 3000 |

The bias blocks draw 28 uW more than before, most of it the 40 uA copy that drives bias_ref's filtered output gate line.

`doc/lock_transient.png` shows the code and the phase error of the sign-off run's tt loop, `doc/tuning_curves.png` the line's delay against code at the three corners from its model bench, both drawn by `doc/plots.py`, and `doc/noise_by_source.png` the random jitter by source from the noise bench of the sign-off run, drawn by `doc/noise_by_source.py`. The attempts at the random-jitter, static-phase-error and ripple rows are recorded in `doc/attempts/`, and the crossings of the corners in `doc/crossings.rst`.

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

`make model CORNER=ss_0p665v_100c` runs the block measurements at one corner, and `make plots` redraws the plots in `doc/` from the last sign-off run. `make crossings` runs the shortest benches at the crossings of the corners (slow and cold, fast and hot at low supply, and passives against transistors) outside CI and writes `doc/crossings.rst` with their rows, failures too, and the line's range at 2.4 GHz at each crossing. `make wireload` runs every bench that judges a row on the schematic (model, loop, standby, duty and noise) at every corner with each local net's wire load doubled to 0.3 fF, outside CI, and writes `doc/wire_load.rst` with each row's figure at both loads against the sign-off run in `WIRELOAD_BASE` (`python3 doc/wire_load.py --write-only` writes it again from earlier runs). `python3 doc/tracking_range.py FOLDER` writes `doc/tracking_range.rst`, the tracking range left after lock, from the model benches of a sign-off run folder. `python3 doc/noise_by_source.py FIGURES` draws `doc/noise_by_source.png` from the figures file of a noise bench run.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per analog block, and the analog top `vastdeskew_top` |
| `rtl/` | The controller `dll_ctrl` |
| `model/` | The loop model: the plant edge by edge in Python around the controller in Icarus Verilog, driven by cocotb (`model/README.md`) |
| `bench/` | The bench script `vastdeskew.py` (modes `model`, `loop`, `duty`, `standby` and `noise`, the last three in modules of their own), its measurements, and behavioural stand-ins used only while bringing the loop up |
| `tests/` | pytest for the measurements and the model, the controller's testbench around the loop model (`tests/logic/`), and the planted faults (`tests/faults/`) |
| `flow/` | The stock OpenROAD flow for the controller on asap7 |
| `signoff/` | The locked limits, the configuration and the list of open items |
| `doc/` | The datasheet, the design review, design failures, the attempt records (`doc/attempts/`), the corner crossings, the doubled wire load, the tracking range, plots and the scripts that write or draw them |

## Controller

After reset the controller holds code 1023, full current and the shortest delay, and searches down in coarse steps of 16 codes to code 0. Each coarse code is held for L+1+search_wait updates. The first L+1 decisions after a code change are discarded (L is the parameter `LATENCY`, 2 by default) and the majority of the rest judges the code early or late, a tie counting as neither. A lock point is accepted where three clear early coarse codes are followed by a late one, which marks zero phase error, and rejected when its early code lies within 48 codes of 1023. The loop then steps one code per decision and declares lock at the second reversal. If code 0 is judged without an accepted lock point, search_fail is set and the search starts again from 1023.

In lock the code moves only after `win` agreeing decisions, and the L decisions still in flight after each step are discarded, because they would count toward a second step the same way. Without the discard, the worst mismatch seed at tt in the sign-off run of commit 20486e4 stepped over three codes in lock (433 to 435) where its decisions were mixed at one code. A code at a rail with `win` decisions pushing past it, or `lol_codes` one-way steps since the last reversal, sets lol and runs the search again. A warm start from PRESET steps eight codes per decision to its first reversal, sets the midpoint of the last two judged codes, and then steps one code per decision to the second reversal. A controller built with `START_WARM` set leaves reset in that warm start at `PRESET_RESET`. The judged codes are the codes set L updates before each decision, so L must be the loop's own latency. The lock point lies at three periods of 3.2 GHz and at two or three periods of 2.4 GHz at every corner, and the DAC and line settle within about 1.8 ns of a code change, so the second decision after a change already reads the new code and L is 2. With L set to 3, the tt closed loop's midpoint landed ten codes short (598 back to 578, lock at 49 ns, in the sign-off run of commit e71d27e). Every discard still keeps a decision spare, so a loop whose latency were 3 would discard every stale decision and its midpoint would land one step past the lock point, to be walked back by the fine steps. After standby a loop that was locked steps two codes per decision to the first reversal, sets the midpoint and declares lock, and runs the full search if lock has not returned within 64 updates. A loop that was not locked when standby began runs the full search on exit. Standby entry closes the output gate, waits four updates, switches off the DAC current, the line and the converters other than d2s_ref, and sets `asleep` last from a flop on the falling edge of `upd_clk`, so the wake domain (clk_rx, d2s_ref and div4, enabled by not (stby and asleep)) stops `upd_clk` after a whole high phase. The DAC then steers every unit, the fixed leg included, to its dump, so its sources stay biased for the wake, and a series PMOS opens each upper resistor of pad_emu.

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

The bench script is run by `signoff` at each corner of the specification with the corner's header and netlist. Each corner first finds the DC operating point of the whole analog top at code 0 (the loop bench at its preset) with the clock stopped, and every transient starts from it. Where that code does not solve, as with slow devices at 0 C, where codes 1023 and 512 did not solve either, the supplies of the whole top are ramped from 0 V with the clock held still and en_conv raised once the bias has started, and the run's last point serves as the operating point once every supply current above 1 uA has held within 0.01% over its last 40 ns.

The `model` mode does the block measurements at each corner and runs the loop model on them:

- The arbiter's phase sweep over a whole period at 3.2 GHz, on its own bench with the register loading on every edge: wrong decisions, the share of the period judged early, the unsettled bands at zero and at half a period, and the offset.
- Two open-loop runs of the whole top at 3.2 GHz, one after the other and then the arbiter's sweep (side by side where the bench is granted more than one core). The first steps the code through 0 and 341 and the supply by 15 mV at code 341, and the second steps the code through 682 and 1023. They give the line's delay summed over two-cell segments and its range, the replica loop and output delays against code, their supply gains, and the settling after the changes to codes 341 and 1023. The loop and output delays are summed over segments shorter than half a period (the line's segments, then d2s_r, drv_r, the pads, pad_emu, clk_rx_r and d2s_fb, less rx to ref, and the source to rx with d2s, out_drv and the splitters), since a pulse lost at start-up would add a period to a delay paired by edge count; the paired figures are kept only as a check that they differ from the sums by whole periods. The first window of each run holds 3 ns more while the line fills from the operating point, a window after a step of over 64 codes holds 2.5 ns more while vbp's narrow loop settles, and edges paired by count are counted settled from the launch of the edge that made them, past the pulses lost at start-up. Each run starts at a 3 ps ceiling on the time step and runs again at 2 ps if it stops on a time step too small, and at ff, where 3 ps always stops, it starts at 2 ps.
- The supply gain of each block just after the supply step, from the first open-loop run, in which vbn, vbp, idac and the DAC's supply meter are saved as well. Each block's delay (clk_rx, the line by its segments, d2s, out_drv, and the splitters from drv to `dll_clk`) is averaged over the edges that leave it 2 to 3 ns after the step, and the nets and the meter's current over the three clock periods that end 3 ns after it, against the settled window before, and the path's gain, the sum of its blocks, is printed against the architecture's 0.15 ps/mV as a figure only. At tt the path gives -0.43 ps/mV, as settled (clk_rx +0.010, the line -0.345, d2s -0.032, out_drv -0.031 and the splitters -0.033 ps/mV), with vbn +0.008, vbp +0.95 and idac +0.99 mV/mV and the meter's current, which includes the DAC's dump and bias legs but not its output current, +0.044% per mV (model bench at tt_0p70v_25c, commit 4e3255d, run folder `build/signoff/h1_gains_tt`, schematic).
- At ss, the DAC alone with five fixed mismatch seeds (threshold shifts of 15 mV over the square root of the fin count). Each seed's current at every code is the sum of the all-off current and what each unit adds when it alone is on, from 27 operating points (every unit off, each unit on alone, and the check codes 63, 64, 511, 512 and 1023, where the bench fails on a miss over 0.02 LSB), and each code's current is turned into a delay step through the line's fitted delay curve. The largest step and the largest DNL are printed. `make dac-steps-check` compares the sum with the full 1024-code sweep at one seed outside CI (`doc/dac_steps_check.rst`).
- One delay cell's `.noise` at the fitted lock code, giving its noise factor F on its own kT/C and the line's thermal jitter.
- The arbiter and div4 on transistors with fb walking against ref, which shows when `late` changes against the update edge.
- The loop model at that corner's parameters (`model/README.md`): cold lock at 2.4 GHz over 16 start phases spread over a period and the phases at the zero crossing at code 1023 and at code 975, each with 2 ps either side; relock after an 8-code drift in standby each way; 20 mV of 10 MHz supply ripple in lock; a standby drift too large to relock; and a line too short for the period. The bit delay (0.1 ns) and the wake settling (three updates) are assumed and printed as such, and the bias start comes from the power-up ramp below.
- A power-up ramp of the bias chain at code 0 (bias_ref, the DAC, line_bias, the whole line and both receivers, the clock held still), with the supply ramped from 0 V over 10 ns and 500 ns after it at a 100 ps ceiling. `bias_start_ns` is the time after the ramp at which the line's supply current and its output swing have both come within 1% of their final values for good, and `bias_ref_start_ns` the same for bias_ref's output to the DAC. The bench fails when a value has not held still over the run's last fifth, or has settled below a tenth of its design value, as a reference that never starts would. The same ramp ran once outside the sign-off with the supply ramped over 10 us, 50 us after it and a 0.5 ns ceiling (`power_up()` in `bench/power_up.py` with those arguments, on the corner files that `signoff sim` wrote for the model bench, commit 784b43a, 23 CPU minutes a corner, schematic). The line's current and swing then came within 1% 21.0 us after the ramp at ss and 21.9 us with slow devices at 0 C, and bias_ref's output 19.4 and 21.4 us, because the timer runs out during so slow a ramp. These set the datasheet's 25 us wait on `rst_n` after a slow ramp.

The `loop` mode measures delay against code on a copy of the top whose line has five cells, at codes 0, 341, 682 and 1023 (`bench/line_probe.py`). Each code's bias first settles for 5 ns with the clock stopped at a 20 ps ceiling on the time step, and a run of 1.9 ns of its own, then times the replica loop from rx through the line's segments and the replica path to fb, less rx to ref, and the output path from the source to `dll_clk`, each segment shorter than half a period, at a 2 ps ceiling. The other 29 cells are added at the interior cells' measured delay, and a code fails whose loop delay still moves 1 ps from one edge to the next. The loop delay is fitted as a quadratic in 1/(1024 + code), whose largest miss at the probed codes is printed, and the bench picks the lock point that the start-up search would find. A short line costs less than the whole top's stepped runs, and no figure that the bench reports needs the whole line here.

At that code it measures the matched pairs of the replica in short decks: the analog top with two delay cells in place of the line, the 50 ohm input clock and the 30 fF load, once without mismatch and once for each of the seeds 1 to 5. In a seeded deck each pair instance, pad_emu and the arbiter is its own copy of its cell, with a threshold offset of 15 mV over the square root of the fin count on every transistor, drawn from numpy's `default_rng(100 * seed + n)`, where n is the instance's place in `bench/replica.py`'s list. Each figure is the delay of the output or reference side less that of the replica side, so a positive figure makes `dll_clk` late, and the five figures add up to the output's error against the replica loop.

| Pair | Output or reference side | Replica side |
|---|---|---|
| receivers | 50 ohm, pad capacitance and clk_rx | pad_emu and clk_rx_r |
| d2s | d2s | d2s_r |
| out_drv | out_drv | drv_r |
| splitters | four output splitters into 30 fF | replica splitter into pad_emu, whose inputs carry 8 fF each |
| converters | d2s_ref | d2s_fb |

The arbiter's offset, the fb-after-ref delay at which its decisions turn, comes from its own sweep deck with the seed's copy, by halving a bracket of 1 ps either side down to 0.1 ps. The pairs and the offset add up to each seed's predicted error. The closed loop then runs with the copies of the seed whose prediction lies farthest from zero, from a preset 60 ps from that seed's own lock point, with the controller in Icarus Verilog through ngspice's d_cosim and `upd_clk` and `late` loaded by the synthesised controller's pins and wire (the clock tree's root buffer on `upd_clk`). The controller is built with `START_WARM` set and `PRESET_RESET` at the preset, so it leaves reset in the warm start at that code, as a part with its preset strapped would, in place of three updates of bus writes before `preset_go`. The whole top starts from its operating point at the preset code, and reset is released 1.7 ns into the run, once the first edges have passed the line. The bench fails unless the loop starts 60 plus or minus 5 ps from lock on the preset's side and its error moved by under 2 ps over the update before the first step. The run stops once the loop has settled as the lock judge reads it, or at its cap of 16 updates past the bench's estimate: a copy of the judge's hold, decision and span parts in the controller's Verilog wrapper reads the code, `lock` and `late` at each falling edge of `upd_clk`, as the bench does, and the run ends half an update after they first pass. A loop that declares lock on mixed decisions can still walk a code or two toward its lock point, and such a run goes on until the walk has ended. Lock is judged over at least 16 updates: lock held, decisions both ways, the code within one code, and the arbiter's phase error within three code steps of its offset. The static phase error and jitter are taken from the input clock's source to `dll_clk`, so the whole replica is inside the figure, and `static_phase_error_ps` is the error's size, printed with the seed, its signed value, the predicted sum and each pair's part. Lock, jitter, power and the model comparison all come from this run. The loop model runs from the same preset with this bench's delays and the seed's offsets, and `model_error_pct` is the RMS difference of the two code trajectories over acquisition over the distance from preset to lock.

Lock power is read by block from the top's supply meters (one 0 V source for each block instance) over the judged window, and the bench fails unless the blocks add up to the supply's power within 1%. The controller's power comes from OpenROAD on the stock flow's netlist, routed to global routing with its clock tree, with every pin's activity from a gate-level replay of the run's decisions over the judged window. The flow runs at tt alone, where the power row is, after the closed loop (beside it where the bench is granted a second core), and stops after global routing to stay within the CPU budget. At ss and ff the bench prints that the controller's power is taken at tt. Its wires come from the global routes, which read 2.8% above the detailed route's extracted SPEF at tt.

The `duty` mode measures `dll_clk`'s duty cycle at 2.4 and 3.2 GHz with d2s, out_drv and the four output splitters mismatched. It first finds each frequency's lock code from the replica loop's delay at codes 0 and 1023, taken on a copy of the top with a five-cell line segment by segment, with the other cells added at the measured cell delay, and fitted as a + b/(1024 + code). The short line carries the same 0.15 fF wire load on each inner node as the whole line. The duty runs use the top without the replica branch after d2s_r, the detector and the update clock, and place a second output path in d2s_r's place, so that the line's outputs carry exactly their load in the top. Each path is d2s, out_drv and four splitters into 30 fF, and every instance is its own mismatched copy (seeds 1 to 5). At each frequency the bias first settles at the lock code with the clock stopped. One run then carries the nominal path and seed 1 through the whole line from the input clock's 50 ohm sources, and two restarts from its last state carry seeds 2 to 5. The two frequencies run one after the other under the sign-off, which grants each bench one core (side by side where more are granted), and each keeps its own finer time-step ceiling when a run of it stops on a time step too small, so that neither changes the other's figures. The duty is taken at vdd/2 over three whole cycles, which must agree within 0.25%. `duty_pct` is the figure farthest from 50% over the seeds and both frequencies, and the nominal figures are printed beside it.

The `standby` mode runs standby entry and exit on the whole top with the controller in Icarus Verilog. It finds the lock point on the loop bench's short line at codes 0, 341, 682 and 1023, each code settled with the clock stopped and timed in a run of its own, and fits it as the loop bench does. The controller then starts in lock 8 codes above that point, as if the lock point had drifted since lock, and `stby` rises 2.5 ns after reset. The bench checks that en_out falls first, the other enables next and `asleep` last. The part sleeps for 4.8 ns, of which about 4 ns after the wake domain stops, and the run ends once lock has held for one update after wake. The run takes a 3 ps ceiling on the time step, since none of the rows it judges is a jitter or a phase (its relock phase error is printed, not judged), and 2 ps at ff, where a 3 ps run stops on a time step too small, and a run stopped that way at another corner runs again at 2 ps. `runt_pulses` counts, on `dll_clk` and `upd_clk` from the rise of `stby` on, every partial swing (past vdd/4 and back without reaching 3vdd/4, or the reverse) and every pulse narrower than 40% of its own period. `held_code_ok` is 1 when the code half an update after the first update edge after wake equals the code held while asleep. `power_standby_uw` averages the whole top's supply from 2 ns after the wake domain stops until wake, and the bench fails when the two halves of that stretch differ by more than 10%. The controller's own standby power is not counted, since its clock is stopped. `line_wake_error_pct_update1` to 3 compare the line's supply current over the period that ends one to three updates after wake with its value before power-down, and `dac_wake_error_pct_update1` to 3 do the same for bias_ref and the DAC alone at the held code. `relock_updates` and `relock_cycles` count from the fall of `stby` to lock. The wake domain's enable, not (stby and asleep), is a gate in the Verilog wrapper beside the controller, because the d_cosim bridge holds the digital side.

The `noise` mode estimates the random jitter that the path from the input pins to `dll_clk` adds at 3.2 GHz, over 1 MHz to 1.6 GHz. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate from each device's `.noise` density and simulated impulse sensitivities, not a measured jitter, and the bench prints that with its figures. It finds the 3.2 GHz lock code from an interior cell's delay at codes 0, 512 and 1023 times the cell count, plus the replica path, less the receiver's path to ref. Three transient runs at that code then kick the nodes that carry the edge with a small charge, one kick per cycle, and read each kick's shift of the edge:

| Run | Nodes kicked | Kicks | Edge read at |
|---|---|---|---|
| One delay cell after a shaping cell, loaded by three more | every node of the cell | 0.02 fC at 10 times from 120 ps before to 60 ps after its crossing | two cells on |
| clk_rx from the 50 ohm sources and the pads, loaded by d2s_ref and four cells | ck_t, ck_c and the receiver's edge nodes | 0.02 fC at 8 times | the third cell |
| d2s, out_drv and the four splitters into 30 fF | the nodes that a screening kick shows to move `dll_clk` by 5% of the largest, at most 12 | 0.05 fC of both signs at 5 times within 20 ps of each node's transition | `dll_clk` |

The shift over the charge is the node's impulse sensitivity h, and a device's is that of its drain less that of its source. On the output path the sensitivity is half the difference of the two signs, because the time steps that a kick forces move those fast edges by a few hundred femtoseconds whatever the charge. Each device is then placed alone at its terminal voltages from the transient, 10 ps apart through the edge (4 ps on the output path), and `.noise` at 1 MHz and 100 MHz gives its drain current's white density S and flicker law K f^-n. A device adds 1/2 ∫ S h² dτ of white variance and (∫ h √K dτ)² ∫ f^-n df from 1 MHz to 1.6 GHz of flicker variance. Every cell of the line is taken as the interior cell, and the one splitter counts four times. vbn and vbp move every cell's delay together, so a 2 mV step on each gives the line's delay gain, and one `.noise` run of bias_ref, the DAC, line_bias and the receiver at the lock code sums every bias source coherently through both gains, weighted by sinc²(f t_line) for the line's averaging over its transit. The receiver's own bias nets are treated the same way without averaging. The estimate leaves out the loop's tracking, bias noise above 1.6 GHz that aliases into the band, gate noise, and the replica branch, whose noise reaches `dll_clk` only through the loop. `doc/noise_by_source.png`, drawn by `doc/noise_by_source.py` from the figures file of a tt run, shows each source's white, flicker and bias-net parts.

The `logic` bench (`tests/logic/run.sh`) closes the loop model around the controller with the typical parameters in `tests/cases/logic_loop.toml` (the tt model bench's delays and supply gains, with the architecture's settling budget), and judges each case by its own checks. It prints every check, then `failures` (failed cases) and `reset_unknown_outputs`. A case that fails is listed and the others still run. The bench exits non-zero only when it can't run.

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
| Warm start from 60 ps late and early of the lock point, and from 1 to 7 codes farther on the late side, with the settling and arbiter band of the tt model bench | The midpoint within half a preset step (4 codes) of the lock code, then lock |
| A preset held in lock for 240 updates, on the typical line and on an older line whose lock point lay at four periods | Steps in lock at least L + win - 1 updates apart, so no decision in flight counts toward a second step |
| The older four-period line, whose latency is 3: cold lock at 3.2 and 2.4 GHz and relock up and down | Lock at zero phase error within 4096 cycles cold and 256 cycles on relock, a guard of the controller's spare discards rather than a row, since that line is not the product's |

The `flow` bench (`flow/run.sh`) takes the controller through the kit's stock OpenROAD flow on asap7 (`flow/config.mk`, `flow/constraint.sdc`), stage by stage on one thread, and stops at the final report and its SPEF, since no check reads the merged GDS. It then times the routed design in a session of its own at the slow and at the fast library with a derate of 1.05 late and 0.95 early. Four threads took the same CPU time on this block as one, so the flow keeps to one. The bench prints each stage's CPU time and the figures below. A missing report, a failed stage or a figure that can't be read as a number fails the bench, and an endpoint count must be a whole number.

| Figure | Meaning | Flow bench at commit b923c6a |
|---|---|---|
| `setup_slack_ns`, `hold_slack_ns` | Worst setup and hold slack of the two libraries, read by the rows | 0.0158 ns (slow), 0.0228 ns (fast) |
| `late_setup_slack_ns` | Worst setup slack from `late`, timed against ref, of the two libraries | 0.0158 ns (slow) |
| `setup_slack_slow_ns`, `setup_slack_fast_ns` | Worst setup slack at each library | 0.0158 ns, 0.1483 ns |
| `hold_slack_slow_ns`, `hold_slack_fast_ns` | Worst hold slack at each library, removal checks included | 0.0517 ns, 0.0228 ns |
| `setup_failing_endpoints_slow`, `setup_failing_endpoints_fast` | Endpoints with negative setup slack at each library | 0, 0 |
| `hold_failing_endpoints_slow`, `hold_failing_endpoints_fast` | Endpoints with negative hold slack at each library | 0, 0 |
| `route_violations` | Violations left by the detailed router | 0 |
| `power_logic_uw`, `power_input_activity` | Total power at the typical library and the input activity it assumes | 1069.4 uW, 0.1 |

That run (`signoff sim signoff/vastdeskew.toml flow --corner tt_0p70v_25c -j 1`) took 1027 CPU s, 795 s of them in routing.

Cells are padded by two sites in global placement and one in detailed placement, so that no two cells abut, and signals are routed on M2 to M5, where the I/O pins are. The detailed router's pin access then takes about 35 s in each of the global and detailed routes, against 75 and 92 s without padding. Each pass of the detailed router over the whole block costs 2 to 4 CPU minutes whatever the utilization, density, padding or top layer, and every setting tried began with 330 to 540 violations, mostly end-of-line keep-outs on M2, so the flow's time is set by the number of passes (`flow/run.sh` on copies of `flow/` at commit 2ebac1f, one setting each). In the sign-off run of commit 4ab2661 (`signoff sim signoff/vastdeskew.toml flow`) the router cleared them in four passes, and the flow took 1007 CPU s, 651 s of them in detailed routing, against 1224 s in the sign-off run of commit 20d6d95.

| Pass | Violations after it | CPU time |
|---|---|---|
| Pin access | | 35 s |
| 1 | 328 | 177 s |
| 2 | 49 | 277 s |
| 3 | 26 | 118 s |
| 4, guide tiles | 0 | 27 s |

A setting that still leaves a few violations after the fourth pass goes on to the router's stubborn-tile passes, which took 2.5 to 8 CPU minutes each. The same padding with signals up to M7 did so, and its routed hold slack at the fast library was -22 ps. The loop bench's power flow reads the same `flow/config.mk` up to global routing.

The picture below shows the routed controller of the flow bench at commit b923c6a, drawn from the flow's final DEF (`results/asap7/dll_ctrl/base/6_final.def`, which the final report writes from the routed database) and the platform's technology and standard-cell LEF. It gives every cell's outline, the signal wires of each routing layer in a colour of its own and the power grid in grey. The title gives the count of logic, tap and fill cells and the die size, and the script fails unless these counts and the die area agree with the flow's `6_report.json`. You redraw it after a flow run with the klayout module of the chip image's Python:

```
$PYTHON_EXE doc/controller_layout.py build/flow
```

![Routed controller](doc/controller_layout.png)

Four faults are planted by the sign-off in a copy of the project. `tests/faults/search_verdict_inverted.patch` reads each coarse code's majority the wrong way round, so the search takes half a period for a lock point, and the logic bench must fail. `tests/faults/dac_fixed_leg_oversized.patch` draws the DAC's fixed leg as twenty 64-LSB units in place of fourteen, so the current spans 1.8:1 and the line's range shrinks, and the model bench's line-range row at ff must fail. The same fault moved the model's cold lock at tt from 1500 to 4096 cycles on the first DAC (a phase with no lock point, model bench at tt with the patch while designing), but the sign-off can't use that row to catch it while the row is open at ss. `tests/faults/d2s_threshold_nfin_copied.patch` draws d2s's nn4 with the four fins of np4, which lowers the restoring inverter's threshold, and the duty bench's duty-cycle row must fail (43.5% at ss, 46.4 and 44.9% without mismatch, duty bench at ss with the patch while designing). `tests/faults/timing_repair_skipped.patch` sets the flow to skip its timing repair after clock tree synthesis and after global routing. No hold buffers are then inserted, so rst_n and the other inputs reach their flops ahead of the clock tree's delay, and the flow bench's hold slack row must fail. With the patch the worst hold slack was -0.1489 ns at the slow library (stby into its first synchronizer flop) and -0.0857 ns at the fast one, with 201 and 193 failing hold endpoints, against 0.0228 ns and none without it, while setup stayed met at 0.0614 ns (`bash flow/run.sh` on a copy of commit 8ef35db with the patch applied, 932 CPU s, and the flow bench at commit b923c6a).

## Release run

`signoff run signoff/vastdeskew.toml --release` was run once outside CI, on a clean clone of commit 6a331cb on 8 cores (67 minutes of wall time, 303 CPU minutes by `/usr/bin/time`, schematic and model). Its verdict was SIGNOFF FAIL, since the release bars take no open item. Of the specification's 20 rows, 17 passed and 3 failed: random_jitter (3.41 ps rms against 1.0) and ripple_jitter (19.58 ps at ss against 10), both on the open list with their best figures, and power_lock, for which the loop bench at tt printed no `power_lock_mw`. That commit had moved the controller's flow after the closed loop when a bench is granted one core, and the power step was still keyed to the flow running beside it, so it was skipped. Commit ceb2c14 mends it, and the loop bench at tt on that commit gave 2.90 mW again (`signoff sim signoff/vastdeskew.toml loop --corner tt_0p70v_25c -j 1`, schematic and routed netlist). The four faults were all caught (850 s). Every other row gave the figures of the sign-off run of commit 12507ec.

## CPU time

The table gives the CPU time of each bench in `.ci/run` on a fresh clone of commit 708211d on this machine (8 cores of an AMD EPYC, as `lscpu` names it), where each bench ran one ngspice run at a time on the one core that the sign-off grants it, against the architecture's budget for the slower machines that CI also runs on. Experiments on the DAC ran beside it on up to four cores for its whole length, and the same design's benches took 20 to 30% less CPU time in the sign-off run of commit d5c3233 with nothing beside them (the model bench 7.8, 8.2 and 9.6 minutes, the standby bench 7.9, 7.1 and 10.9, the loop bench 19.5, 21.8 and 18.5). One ngspice run of the whole analog top took about 20 CPU seconds per simulated nanosecond there. The same sign-off has taken about twice as long on the slower machines, so the figures below must be doubled to compare them with the budgets.

| Bench | tt | ss | ff | Budget at the slowest corner |
|---|---|---|---|---|
| `loop`: operating point, short-line probe and replica pairs | 275 s | 254 s | 275 s | |
| `loop`: closed loop with the worst seed | 1030 s | 1322 s | 1075 s | |
| `loop`: controller flow and its power, after the closed loop | 136 s | not run | not run | |
| `loop`: whole bench | 24.1 minutes | 26.3 minutes | 22.6 minutes | 24 minutes |
| `model`: whole bench, power-up ramp (71 to 75 s) and loop model included | 10.3 minutes | 11.0 minutes (DAC steps 67 s) | 13.0 minutes | 8 minutes |
| `standby`: whole bench | 10.4 minutes | 9.6 minutes | 12.5 minutes (2 ps) | 10 minutes |
| `duty`: whole bench | 4.2 minutes | 3.9 minutes | 5.6 minutes | 4 minutes |
| `noise`: whole bench | 3.3 minutes | not run | not run | 4 minutes |
| `flow` | 7.8 minutes (route stage 5.6) | | | 10 minutes |
| `logic` | 5 s of loop model, with Icarus | | | 1 minute |
| Faults: duty bench with d2s's copied fins, model bench with the oversized fixed leg (ff alone), flow bench with its timing repair skipped, logic bench with the inverted verdict | 3.2 minutes (duty), 6.2 minutes (flow) | 2.9 minutes (duty) | 3.8 minutes (duty), 10.2 minutes (model) | 30 minutes in all |

Each figure adds the CPU time of every ngspice run of the bench, with the flow's and Icarus's runs where the bench has them. The rows add up to about 165 CPU minutes and the four faults to 26 more, against 200 on the slower machines, so with the doubling above the sum is about 380 there, and a 2-core CI machine could not finish it in its 120 minutes. The whole `.ci/run`, installation and tests included, took 193 CPU minutes by `/usr/bin/time` (11446 s user and 123 s system) over 40 minutes of wall time. Three earlier runs of the same analog design with nothing beside them, on commits d5c3233, 82d7fba and ef334bc, took 158, 165 and 172 CPU minutes, and the duty bench's first run has since grown by the loop's whole periods at the lock code (three to four cycles). On a machine half as fast that is about 316 to 386 CPU minutes against 200. The model bench is over its 8 minutes at every corner in this run and at ss and ff without load beside it, since its open-loop runs give the line 3 ns to fill and 2.5 ns to settle after each large step, and the standby bench at ff is over its 10 minutes, so the sign-off time stays on the pending list. For comparison, the sign-off of commit a108172 took 144.5 CPU minutes here, that of commit 4c3ea37 134 CPU minutes on one machine, with the closed loop at 687 s (tt) and 1167 s (ss), and that of commit 854fc7e, with the same benches, 275 on a slower one. Which kind this machine is was not measured beside them, so the doubling above is an estimate.

| Block | Devices | Budget |
|---|---|---|
| line, 34 cells of 19 (17 and the two load gates) | 646 | 340 |
| dac | 247 | 200 |
| out_drv and out_drv_quarter | 86 | 60 |
| four output splitters | 48 | 32 |
| clk_rx and clk_rx_quarter | 48 | 40 |
| the rest: bias_ref 31, line_bias 34, four d2s, the replica splitter, pad_emu, arbiter_pd, div4 and the top's buffers | 291 | 250 |
| analog top | 1366 | 920 |

The counts are of BSIM-CMG instances in the netlists of commit a108172, which the later commits leave unchanged in number. The device budget is not met (listed as pending): the line's load gates and the bias chain's filters added 88 devices to the 1278 of the first loop.

`make crossings` runs the duty, standby and model benches at four crossings of the corners, 12 bench runs outside CI, and after each model bench reads the line's range with a 2.4 GHz clock from that bench's operating point (`python3 bench/vastdeskew.py range --run FOLDER`, about 2.5 CPU minutes). Each ran once on the present bias chain (the report Corner crossings gives the commits), about 7 to 11 CPU minutes a run, and with slow devices at 0 C each bench first spends about 15 CPU minutes on failed DC attempts and the whole top's power-up ramp. `make wireload` reruns every bench with a row on the schematic at every corner, 13 bench runs outside CI. On commit 20203e9 they took 255 CPU minutes as the benches printed them, four benches at a time beside other runs of the machine (the loop bench 34 to 60 minutes a corner), and their figures are in `doc/wire_load.rst`. `make dac-steps-check` takes about two CPU minutes beside an ss model bench.
