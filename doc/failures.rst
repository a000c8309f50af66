Design failures
===============

Each entry is a failure met while the loop was brought up, with its cause and its fix.

Device names
   ASAP7's BSIM-CMG devices are found only under names that start with N. A PMOS named ``p...`` stopped ngspice with a model type mismatch. Every device name now starts with ``n``.

Loop operating point
   The whole analog top found no DC solution. The dynamic nodes of the TSPC and C2MOS flops float at DC and the MOS load capacitors of the line have no DC path, so gmin and source stepping failed. A power-up transient instead took tens of nanoseconds, because the DAC's 2 pF cascode line charges from 10 uA. ``.option rshunt=1e9`` gives every node a path to ground, and each corner now solves its operating point once with the clock stopped, at the first of codes 0, 1023 and 512 that converges. Every later run holds its nodes at those voltages with ``.ic`` while it finds its own operating point.

Operating point at ff
   At ff and 0 C no code reached an operating point, and every node ended as NaN. Source stepping stalled at 26.9% of the supplies, about 0.2 V. There the replica receiver's outputs are almost equal, fb rises while ref stays low, and the arbiter's grant latch, which holds a grant while an input is high, has more than one solution. The same deck converged without the arbiter or with its fb input held low. More iterations per step (``itl2``) helped at code 0 only. The supplies are now stepped with en_conv low, which parks fb low, and en_conv is then raised to vdd in 50 DC steps. Gmin stepping, which fails at every corner on this deck, is skipped. With the clock stopped and both inputs low the arbiter has a single state, so the circuit is unchanged.

Initial conditions with uic
   Started with ``uic`` from the saved voltages, the line's delay drifted by 40 ps over 4 ns, because ngspice applies ``.ic`` under ``uic`` only to its built-in devices, and the OSDI transistors started from zero. Without ``uic`` the ``.ic`` voltages seed a real operating point, and the bias stays put from the first cycle.

Power-up timestep
   The power-up transient stopped with a timestep too small in bias_ref's start-up at a 20 ps maximum step, and on the pad nodes at 5 and 10 ps. The power-up run was dropped for the operating point above.

Behavioural line at zero current
   With every block behavioural, the loop's operating point failed while the controller still held the DAC off, because the stand-in delay cell had no conductance at zero current. A 100 kohm leak on each output fixed it. The stand-ins serve only for bring-up.

Bias reference mirrors
   Plain or stacked PMOS outputs moved 8 to 14% over 0.25 to 0.45 V, and a true cascode has no headroom at ss. Each leg is now an slvt device over an rvt device on one gate. The first sizing spread 43% (one sigma) under mismatch, because weak-inversion mirrors amplify threshold offsets. 60 mV source resistors, four times the fins and K = 16 bring it to 10.6%.

Bias reference start-up check
   A ``uic`` transient starts even without the start-up devices, so it proves nothing about a zero-current state. A forced PMOS gate is swept instead, and its zero crossings are counted.

Receiver enable switch
   A 16-fin enable switch at the tail dropped 26 mV, so the mirror gave 7.8 times instead of 12. An always-on matching switch was added in the diode leg.

Receiver replica
   Without the input device in the replica, its tail ran at another drain voltage and the low level sat 11 mV high. A fully-on input device was added to the replica. A 5 uA servo with 20 fF left the low level unsettled for more than 2.5 ns after wake, so it now runs at 10 uA with 10 fF.

Splitter skew
   The splitter's first inverter was 3.5 ps slower than the pass gate. The pass gate was cut to 1 N and 2 P fins. Its output resistance at 0.86 mA is about 200 ohm, not 170, so pad_emu's lower resistor is now 270 ohm.

Converter mismatch
   The first d2s, a five-transistor mirror amplifier, gave 48.8% duty on one seed. A 16-fin pair, an 8-fin mirror, a stacked tail and a skewed first inverter give 0.32% sigma. Source resistors in the mirror cut the mismatch but spread the duty over corners, since they scale with rscale, so they were dropped. d2s has since become two mirrored halves (see Output duty skew).

Output driver enable
   Clearing the synchronizer straight from ``en`` could change the latch input at a rising edge of the clock and cut a pulse. Disable now passes through both flops, and keepers hold the state. Keepers driven by the next stage's node restored the old value before it could flip, so each keeper is now driven by its own feedback inverter.

Replica driver load
   out_drv_quarter tuned to a 10 fF stand-in was 3.4 to 4.6 ps fast in the top's one-to-four splitter arrangement. Its last two stages are now an exact quarter of out_drv's, with a dummy on the first stage.

Arbiter release
   The first delay chain of four bare inverters gave only 35 ps before the retiming sample, so two stages are loaded. A 2-fin release stack was too slow, so wrong decisions persisted 12 ps or more around half a period. A 4-fin release PMOS with the other input on top brings the band to about 5 ps at tt and 9 ps at ss.

DAC reference
   A low-voltage cascode reference can't bias deep-subthreshold sources, whose gate sits at 0.05 V at ss, below the drain voltage it needs, and the current read 29% high. A stacked cascode-diode reference puts every unit drain at the gate line's voltage. Tail swings at a code change moved the cascode gate line and left a 1.3 ns tail, which 2 pF of decoupling on that line removed.

DAC wake-up
   The series enable devices let the source drains fall to 0 V in standby, and on wake 0.65 pF of drain-to-gate capacitance lifted the source gate line by 25 mV, which recovers over about 10 ns. The current was 66% high three updates after wake. Every unit, the fixed leg included, now steers to its dump while ``en`` is low, through a NAND of its bit and ``en`` on the dump switch and an ``en`` device on the output side of its switch, and the source stacks stay on. In the standby bench the DAC alone at the held code is 0.41, 0.27 and 0.26% high one, two and three updates after wake at tt, 0.17 to 0.11% at ss and 0.50 to 0.38% at ff (schematic, signoff sim runs while designing). What is left comes from every tail stepping at once between the dump and output levels, which still kicks the gate line by about 0.15 mV, 2 to 5 LSB after three updates against a budget of one.

Lost first pulse
   At code 0 the line can swallow the first pulse after a long static state, so delays paired by edge count from the start of a run read one period long (1407 ps in place of 1094 ps at tt). The model bench now probes every fourth cell and sums the segment delays, each shorter than half a period, so a lost pulse can't shift them.

Loop form chosen under load
   The loop bench first chose its form from the CPU time of its own open-loop runs, with the whole loop only under 30 minutes. The typical corner's estimate was 28.2 minutes in one sign-off run. In the next, the bench printed its estimate and no closed-loop figure, which that code did only past 30 minutes, so lock at tt had no figure. The estimate is CPU time, which grows when other runs share the cores. Every corner now runs the whole loop and prints the estimate beside it, since the two-run form that could serve past 30 minutes is not built, and the closed loop stops at lock plus the hold window in place of a fixed length.

Line range at ff
   With 32 cells the whole top's line gave 454 ps between codes 0 and 1023 at ff (model bench at ff while designing, schematic), short of the 460 ps that covers a 2.4 GHz period there with margin, because the fixed parts of each cell's delay don't scale with the tail current. The line now has 34 cells and gives 483 ps at ff in the sign-off run of commit cc84456 (schematic). The analog power in lock at tt rose from 2.50 mW (sign-off run of commit 6678ec8) to 2.68 mW (that of cc84456), with the lock code moving from 336 to 434, and the line's jitter grows with the square root of the cell count.

Preset from a bent fit
   With the longer line the loop bench's lock-point fit at tt was bent by a code-0 loop delay one period long, since the line had lost its first pulse and the loop delay was paired by count. The preset then sat 101 ps from the lock point in place of 60 ps (loop bench at tt while designing, schematic). The open-loop runs now subtract the same lost period from the loop and output delays that the line's segment sum shows, and in the sign-off run of commit cc84456 the preset sits 60 to 61 ps from the lock point at every corner (schematic).

Coarse search locking half a period off
   The first coarse search judged each coarse code by two decisions and accepted any early code followed by a late one. The arbiter's random band around half a period (10 to 14 ps) holds two or three coarse codes, so random verdicts there read early then late. In the model 5 of 160 cold starts and half-period starts at 2.4 GHz locked 204 to 207 ps off, and a restart locked at code 816 with -153 ps of error. A late coarse code is now accepted only after three clear early ones, and a tie counts as neither early nor late. The same cases then locked at zero phase error.

``late`` folded into the code adder
   Written as a plain ``late ? a : b`` in front of the flops, synthesis merged the two next states and put ``late`` ten gates deep (setup slack -17.2 ps at the slow library, hold slack -65.6 ps). The select is now a small module of its own that the flow keeps whole, which gives +30.9 ps of setup and +21.6 ps of hold slack on ``late``.

Controller power with the new constraints
   OpenSTA counts an input's activity per period of the fastest clock, which became the virtual ref clock (312.5 ps), and its vectorless propagation of ``late`` through the new select in front of every flop gave 541 to 716 uW in lock. The loop bench now replays the run's decisions on the synthesised netlist in Icarus Verilog and gives OpenSTA every pin's activity from that VCD (176 uW at tt, 245 uW at ff, unplaced netlist with no clock tree).

Preset still settling at the start
   At ss the closed run started 22 ps from lock although the preset sat 61 ps from it open loop, because the error was taken while the DAC and line_bias were still settling from the reset code 1023. The DAC now takes the preset from the start of the run until the controller holds it, and the bench takes the starting error over the update before the first step and fails unless it has settled within 2 ps and lies 60 plus or minus 5 ps from lock.

Lock window reaching back before lock
   A locked run at ss read ``locked`` 0, because the window reached back to the reversal that declared lock and took in an update with lock low. The window now stops at the start of the last run of lock.

Lost pulse when the code steps upward
   Stepping the code upward in one open-loop run loses a pulse in the line, and the paired line delay reads one period over the sum of its segments. The segment correction takes it out, and the stepped runs step downward.

Supply step through the DAC bias
   The model's ripple case loses lock at every corner. A 15 mV supply step moves the whole path's delay by 0.37 to 0.46 ps/mV within 3 ns. In a transient of bias_ref, dac, line_bias and one cell at code 434 (tt), the DAC current rises 0.54% within 0.5 ns of the step and decays over 20 to 50 ns, while a DC sweep gives 0.007%/mV. With an ideal reference the DAC alone still jumps 0.45%, so most of it comes from the DAC's own bias. The loop in lock moves one code per five agreeing decisions, six times slower than the delay moves under 20 mV at 10 MHz, so the excursion reaches lol_codes and the search runs again. Not fixed yet.

Time step on the pad node
   The whole-top transient stopped with a time step too small on the input pad node at 4 and 5 ps ceilings at tt, and at 3 ps at ff. The model bench runs at 3 ps and reruns at 2 ps when ngspice stops that way.

Settling fit
   The first fit of the line's settling took each edge's delay at its halfway time and ignored the lost pulse, and found no time constant. An edge's delay moves by the share of the line still ahead of it at the code change, so the fit now averages the settled share over each edge's transit and shifts the launch by the lost periods. A one-code step (1.1 ps) is below the 1.1 ps rms scatter of the edge delays, so settling is read from 341-code steps.

Bias start at cold start
   Until the bias is up the line passes no clock, ref wins every grant and the decisions read late. The first six coarse codes are then judged late, so a lock point between codes 910 and 975 is missed on the first pass and the search runs twice (1752 to 1856 cycles in the model with a 419 to 440 ps range, under the 2048-cycle limit).

Three-code stepped run
   To bring the loop bench at ff under 30 CPU minutes (30.3 in the sign-off run of commit 9b800ab), its open-loop run was cut to three codes. Stepping 1023, 512, 0 left the replica loop at code 0 unsettled at ss (the last delays differed by 2.7 ps against the 2 ps check), and 1023, 341, 0 left the line at code 341 unsettled (4.6 ps), because the larger code steps settle more slowly at low current than the 4.29 ns window allows (loop bench at ss while designing, schematic). The run keeps four codes.

Output duty skew
   In the first loop's sign-off run dll_clk's duty sat at 51.5 to 51.7% with the input at 50%. In a small deck of the receiver, six line cells and the real output and replica loads, three parts added up to about 5 ps at 3.2 GHz. d2s loaded the line's outputs unequally, since its device on the high-swing node enters triode while its input is high, and the line's last crossing moved by 0.46% at ss to 0.95% at ff, while the taps up to cell 32 stayed at 50.0%. d2s itself added 0.4 to 0.8%, and the output splitters fall 1.6 ps slower than they rise into 30 fF. Skewing d2s's inverters alone left a spread of 0.9 to 1.1% over the corners, because an inverter's correction grows toward ss while the line's part grows toward ff. A dummy device on inn balanced the line but moved the replica loop by 2 ps for every 6 fins. d2s is now two mirrored halves on one tail, so each input drives one device into a diode and one into a high-swing node. Its first inverter's threshold (np4 at 4 fins) and a 5-fin pull-down at its output take up its own skew and the splitters'. The duty bench gives 49.98 to 50.27% without mismatch at every corner and both frequencies (schematic, signoff sim runs while designing).

Replica delay paired by count
   The duty bench's first lock-code probe paired fb edges with ref edges by count and read the loop one period long (1542 ps in place of about 1230 ps at tt, code 0), because out_drv_quarter's enable flops drop the first pulse after a static state. The probe now times the loop segment by segment, each segment shorter than half a period.

Bias settling in the duty runs
   At ss the replica loop still moved by 1 ps a cycle 1.2 ns after a code step, and a duty run started from the corner's operating point at code 0 lost 11 ps of a 2.4 GHz period 2.3 ns in. The probe holds each new code for 1.6 ns before timing it, and each duty run starts from a 3 ns transient at the lock code with the clock stopped.

Second output path without initial conditions
   With no initial voltages on the duty deck's second output path, its operating point fell into gmin stepping and ran for minutes. The first path's voltages are now copied onto the second path's nodes.

Duty bench time step
   At a 4 ps ceiling a restarted duty run stopped with a timestep too small on the line's bias, and at ff the 3 ps ceiling stops the probe on the receiver's output just after a code step. A stopped run is repeated at 2.5 ps, then 2 ps, and the rest of the corner keeps the finer ceiling.

Update clock cut at sleep
   The first standby bench runs counted one runt on upd_clk at every corner, a high pulse of 49 to 69 ps as the part went to sleep (schematic, controller in Icarus). ``asleep`` was set on the rising edge of upd_clk, so the wake domain's enable fell just after upd_clk rose, and div4 cleared its output at once. ``asleep`` now comes from a flop on the falling edge of upd_clk, which stops the clock after a whole high phase. With that flop the standby bench at tt counted no runt and the logic bench passed all 29 cases, both on a copy of the tree.

Line bias start after wake
   The line's supply current over the period that ends one update after wake is 57% low at tt and 90% low at ss, and at ss it is still 50% and 14% low after two and three updates (standby bench, schematic). The DAC alone is within 0.6% by then, so the delay comes from line_bias, which pulls vbn to ground and vbp to vdd in standby and recharges them from the DAC's current at wake. Relock on transistors still takes 13 updates at tt and ff and 15 at ss (49 to 58 cycles). Not fixed. With the quieter line_bias of the fifth random-jitter attempt the line's current is 58% low one update after wake at tt, and 88%, 51% and 12% low one, two and three updates after wake at ss, and relock takes 13 to 14 updates (standby bench in the sign-off run of commit e71d27e, schematic).

Time step in the standby run
   With a 3 ps ceiling the standby run stopped with a timestep too small at ff and once at tt. The run now holds the time step to 2 ps, as the loop bench does.

Controller clock tree
   The routed controller draws 358 uW in lock at tt, against 176 uW for the unplaced Yosys netlist, with the activity of a replay of the same tt loop run's decisions in both. The stock flow buffers upd_clk's 134 flops with a BUFx8 root and 16 BUFx16f, and that tree takes 165 uW. Wires and hold buffers add 21 uW. A tree of BUFx4 drew 84 uW in the same replay (274 uW in all), but the setup slack at the slow library fell to 13 ps in a whole flow run, so the stock tree is kept while the lock power leaves room.

Detailed routing in the loop bench
   The whole flow with detailed routing and SPEF took 727 CPU s on one core, over the loop bench's budget, so the loop bench stops the flow after global routing and takes the wires from the global routes. At tt that reads 2.8% above the detailed route's extracted SPEF (358 against 348 uW).

Replica pair decks
   The replica stage of the loop bench takes 3 to 4 CPU minutes a corner against an aim of 2, because each pair deck, the analog top with two delay cells in place of the line, still carries the whole DAC (243 devices). The six decks take 19 CPU s each alone and 25 to 33 s two at a time. A 3 ps step ceiling moved the pair figures by 0.1 to 0.2 ps, and KLU stopped on a time step too small, so the decks keep the default solver at 2 ps. Not fixed.

Signed static phase error
   The first loop run with mismatch at ff printed -8.84 ps as the static phase error, which the row's maximum of 8 ps passes by its sign alone. The bench now prints the error's size as ``static_phase_error_ps`` and the signed figure beside it.

Mismatched top at ff
   Source stepping found no operating point for the top with every pair instance mismatched at ff and 0 C. The closed loop now starts from the operating point without mismatch, and the start check still fails a preset that has not settled by the first step.

Crossings of the corners
   The duty, standby and model benches ran once at each crossing (doc/crossings.rst, commit 56a7ff5, schematic). With slow devices at 0 C the top found no DC operating point at any of codes 0, 1023 and 512. With fast devices hot at 0.665 V the line's range fell to 303 ps, the model's cold lock read its 4096-cycle cap and the duty bench found no lock code. With slow devices and fast passives the range fell to 264 ps and cold lock read its cap. With fast devices and slow passives the line passed no settled edge at code 0 and the duty cycle did not settle. The standby bench passed hot at low supply and with fast passives, and duty passed with fast passives (51.61%). None of these is mended yet, and all are listed as pending. On commit 830ea51 the duty bench had found no operating point at slow devices and 0 C, and no lock code hot at low supply and with fast passives. The architecture's Budgets ask for 440 ps of range at every corner and crossing. On the rebuilt bias chain (make crossings, the report Corner crossings, schematic) the passives' crossings pass every row, with ranges of 480 and 562 ps, and duty and standby pass at every crossing where they ran. Hot at low supply the range is 412 ps and cold lock still reads its cap.

Three-code dither in lock
   In the sign-off run of commit 20486e4 the closed loop at tt with the worst mismatch seed held lock with decisions both ways and a phase error of -0.27 ps, but the code stepped 434, 435, 434, 433 in the judged window, so the lock judge's one-code span failed and the lock rows with it (schematic). Its decisions were mixed at the lock code, since the deterministic jitter (1.21 ps pp) exceeds the code step (0.51 ps). In lock the controller reset its count of agreeing decisions after each step but still took the L decisions in flight, which were made before the step and agree with it, so two fresh decisions were enough for a second step the same way. The controller now discards those L decisions after each step in lock, as the search does after a code change. The logic bench passes all 29 cases with the change.

Coarser time step for the benches
   To shorten the sign-off, the loop and standby benches' open-loop runs and the standby run were tried at a 3 ps ceiling on the time step, with a second run at 2 ps after a stop on a time step too small. At ss the standby bench gave the same figures in 15.9 CPU minutes against 21.2. At ff the stepped run and the standby run both stopped on a time step too small at 3 ps and ran again, which costs more than 2 ps from the start. At tt the loop bench with its stepped run at 3 ps and the closed loop at 2 ps gave the same lock and static phase error, but the loop model, which takes its delays from the stepped run, reversed one coarse step later than the transistors, and the model agreement went from 1.79% to 6.34%. Over 12 ns of the closed loop at tt a 3 ps ceiling moved fb 0.7 to 1.0 ps later and took 0.80 times the CPU of 2 ps. Every transistor run of the loop and standby benches stays at 2 ps, and the open-loop runs now run side by side in two halves to save wall time instead. These runs were made while designing, schematic.

Model steps in two runs
   The model bench's open-loop steps now run as two runs side by side with the arbiter sweep. At ff both runs stopped on a time step too small at 3 ps and ran again at 2 ps, where the single run had passed at 3 ps, and the bench still took 7.3 minutes of wall time against 12 (model bench at ff while designing, schematic).

Replica splitter lightly loaded
   Without mismatch the splitter pair gave +3.1 ps (tt), +5.0 ps (ss) and +1.9 ps (ff) in the sign-off run of commit f949e60, and the worst seed at ss gave 9.41 ps (schematic). Each output splitter drives 7.5 fF of dll_clk's 30 fF, while the replica splitter drove only pad_emu's 1710 ohm inputs, so at ss dll_clk rose 5.8 ps after pad_t with an edge nearly twice as slow. An 8 fF capacitor on each pad_emu input evens the splitter pair within 0.12 ps at every corner. The splitter pair had been covering the receiver and converter pairs, which then left the replica 2.4 to 2.6 ps slow, and seed 4 at ss was predicted at -9.23 ps. pad_emu's capacitors were therefore trimmed from 9.17 to 6.6 fF, which puts the sum of the pairs near zero at ss, where the seeds spread widest (doc/attempts/static_phase_error-1.md and -2.md).

Lock declared across the DAC's major carry
   With 3.0 fF on each cell output the lock point at tt moved to code 575, beside the DAC's major carry at 576. A one-code step across that carry moves the loop's phase by about 2 ps beyond its settled 0.24 ps for about four cycles, where a one-LSB step settles by 0.6 ps without overshoot (open-loop steps at tt, schematic), and the first line's line_bias gives the same kick. In the fine steps the loop took these kicks for reversals, declared lock at 576, and then stepped to 575 and 574 in lock, so the judge read a two-code span and the loop as not locked (loop bench at tt while designing, schematic). The kept line locks six codes below the carry at tt, because its bias holds vbp 0.33 mV lower. The carry's kick is not fixed, and a lock point beside a carry at another corner or seed can meet it.

Walk after lock
   With the loaded replica splitter and trimmed pad_emu, seed 5 at ss declared lock at code 428 and then walked to 426 in lock with 76% of its decisions early, so the judge read a two-code span inside its window (loop bench at ss while designing, schematic). Decisions mixed by the deterministic jitter (0.82 ps pp against a 0.41 ps code step) let the two reversals that declare lock fall a code or two from the point where the decisions split evenly, and in lock the code then moves one code per five agreeing decisions. The run had stopped after a fixed 17 updates of lock, before the walk ended. The run now stops when a copy of the judge's hold, decision and span parts in the controller's Verilog wrapper first passes, so that a walking loop runs on toward its cap, and tests/test_lock_settled.py holds that copy to the judge on the recorded trajectories and on random walks.

Warm-start midpoint ten codes short
   In the sign-off run of commit e71d27e the tt closed loop stepped from its preset in 8-code steps to 598, set the midpoint at 578 and then took ten one-code steps to lock at 49 ns (schematic). The controller averaged the codes judged by its last two decisions, taking each as the code set ``LATENCY`` updates earlier, and ``LATENCY`` was 3, a figure from a time when the lock point was taken to lie at four periods. The lock point lies at three periods of 3.2 GHz at every corner, and the line settles within about 1.8 ns of a code change, so the loop's latency is 2 and the midpoint came one 8-code step early. The lag of vbp was under 2.5% of a step. ``LATENCY`` is now 2, and the midpoint lands on 586 with lock at 588 after 36.6 ns (loop bench at tt while designing, schematic). Every discard keeps a decision spare, so a latency of 3 still locks, which the logic bench checks on an older four-period line.

Short line without its wire loads
   The five-cell line of the duty bench's lock-code probe left out the 0.15 fF wire load that every inner node of the whole line carries, so the probe ran about 1.3% fast, and at ss its replica loop delay came out 12 to 16 ps short of the whole top's (probe and stepped runs at ss while designing, schematic). The probe's line now carries the same wire loads, and its loop delay lies within -1.0 to +3.2 ps of the whole top's at ss. The duty bench's lock codes at tt moved from 799 and 541 to 841 and 575 at 2.4 and 3.2 GHz with the loads (duty bench at tt while designing, schematic), with its duty figure within 0.03%.

Delays one period long in the model bench
   The model bench paired ref with fb and the input source with ``dll_clk`` by counting edges from the start of each open-loop run, and took out only the pulses lost inside the line. The replica and output paths drop one more pulse at start-up, so both delays read one 3.2 GHz period long (1088 ps in place of 776 ps at code 1023 at tt), the lock point was counted at four periods where it lies at three, and the loop model placed its 2.4 GHz lock points on a curve a period off (model bench at tt, ss and ff while designing, schematic). The bench now sums both delays over segments shorter than half a period, as the lock-code probe does, and keeps the paired figures only as a check that they differ by whole periods. The 3.2 GHz lock codes, the line range and the worst cold lock did not move, and the fitted settling time constants became real fits (337 and 247 ps at tt) where they had been bounds.

Time-step stop at ff
   At ff every transistor run of the whole top at a 3 or 2.5 ps ceiling on the time step stops with a time step too small, a few nanoseconds in. With ``ngdebug`` set, a Newton iteration on a fast edge goes to NaN, and the OSDI devices restart from that iteration, so every retry at a smaller step meets it again; the stop names ck_t only because that node is checked first. Tighter tolerances, gear integration, smoothed clock corners and edges moved by 1 ps moved the stop without removing it (short copies of the probe deck at ff, while designing, schematic). Every run at ff therefore starts at 2 ps, and the standby run, which measures no jitter or phase, takes 3 ps at tt and ss with a second run at 2 ps after such a stop.

Duty restart not settled at ss
   In the sign-off run of commit 8ae8641 the duty bench at ss failed its own settling check: the restart that carries seeds 4 and 5 at 3.2 GHz read 49.98, 49.67 and 49.67% over its three measured cycles (schematic). Each restart takes every node voltage of the run before it, whose output paths carry other seeds' mismatch, and its first cycle was measured. The lock codes had moved with the short line's wire loads (3.2 GHz lock near code 645 at ss), which changed the state each restart starts from. Each restart now runs two cycles before the three it measures, and the duty bench at ss then passed with 48.54% (duty bench at ss on commit 20d6d95 while designing, schematic). The duty bench's own probe still holds each code for 1.6 ns, and at ss its loop delay at code 1023 still moved 16.6 ps from one edge to the next there, so its lock codes at ss are those of a bias still settling; the duty figure depends little on the code.

Closed loop's time step and solver
   The first 4 ns of the tt closed loop of the sign-off run of commit 20d6d95 were run again with the deck's ceiling on the time step and options changed, eight runs at once (schematic). Every run took as many time points as its ceiling allows (2226 at 2 ps), so the local truncation error never limits the step and trtol changes nothing. Against 2 ps, fb's edges moved 0.56 ps later at 2.5 ps and 1.32 ps later at 3 ps, and ref's 0.12 and 0.29 ps, so fb against ref moved 0.44 and 1.03 ps. That grows as the square of the ceiling, which puts the 2 ps figures about 0.8 ps later in fb against ref than a far finer step would give. KLU had not finished after six times the CPU of the default solver, and bypass, a tenfold vntol or abstol, reltol of 2e-3 and gear integration saved no more than 4%. The closed loop therefore stays at 2 ps with the default solver, and its length is shortened instead.

Replica pairs at doubled wire load
   With every local net's wire load doubled to 0.3 fF (``make wireload`` on commit 20203e9, schematic), the static phase error with the worst seed read 10.23 ps (tt), 10.80 ps (ss) and 10.59 ps (ff) against 8 ps, where the sign-off run of commit 20d6d95 gave 5.72, 6.76 and 5.81 ps. The pairs without mismatch moved from -0.83, +0.16 and -1.53 ps to -5.65, -3.12 and -5.27 ps, mostly in the receivers (clk_rx against clk_rx_r, -2.2 ps at tt), the converters (d2s_ref against d2s_fb, -1.7 ps) and the drivers (out_drv against drv_r, -0.8 ps). Each net carries the same wire load whatever its device size, and the replica branch runs at a quarter of the main path's width and current (pad_emu at a sixteenth), so the added load slows the replica side about four times as much, fb comes later, and the loop locks with the output early. The lock power at tt also rose from 2.91 to 3.06 mW against 3 mW, since every edge charges the added wire. Neither is mended. A replica that holds its pairs as the wire load grows needs a smaller scale between the two sides, or replica nets drawn short enough that their wire load scales with their devices, and the power that a smaller scale costs must come from elsewhere in the 3 mW.

Shorter closed loop, no less CPU
   The warm start out of reset shortened the tt closed loop from 56.0 to 52.2 ns, and that run took 1432 CPU s while designing (27.4 CPU s/ns beside about five other runs, loop bench at tt, schematic). In the sign-off run of commit 12507ec it took 1815 CPU s (34.8 s/ns), against 1841 s for 56.0 ns in that of commit 20d6d95 (32.9 s/ns), and the model, standby, duty and flow benches also took 5 to 15% more CPU than in the earlier run. The duty bench now runs its two frequencies side by side, so more runs shared the 8 cores at once, and each bench already runs two ngspice runs at a time although the sign-off tool grants it one core. Sixteen copies of one deck at once took 10% more CPU each than eight (short copies of the tt closed loop, while designing). At ss the worst seed declared lock at 605 and then moved between 603 and 605 for 40 updates before a 16-update window held within one code, so its run went on to 93 ns and 2954 CPU s. Not fixed: holding the runs at once to the cores that the sign-off tool grants, and the wander in lock at ss, are the next steps.

Power replay behind the warm start
   With the closed loop's controller leaving reset in the warm start, the loop bench at tt locked (static phase error -5.36 ps), but its power step stopped: the routed netlist, built without START_WARM, still took PRESET over three bus writes on its first updates, so its code read 555 where the run's read 587 (loop bench at tt while designing, schematic and routed netlist). The replay now writes PRESET and preset_go over four updates ahead of the run's first decision, and the netlist then follows the run's code over the judged window (373 uW from that run's trajectory).

Operating point with slow devices at 0 C
   With slow devices at 0 C and 0.665 V the whole top finds no DC solution at any of codes 0, 1023 and 512: source stepping fails, and the transient operating point stops on a time step too small at bias_ref's source_p1 (the model bench's own operating-point deck). Gmin stepping, which the benches skip, fails on the line's load nodes (7.6 CPU minutes), and seeding the deck with every node voltage of the ss operating point as ``.nodeset`` changed nothing (9.4 CPU minutes). The reference itself starts there: bias_ref alone, its outputs held at 0.3 V, starts 67.7 ns into a 100 ns supply ramp at 0 C and 89.8 ns in at -40 C, and bias_ref, the DAC at code 0 or 1023 and line_bias together start 66.8 ns in and settle at vbn 0.353 V and vbp 0.396 V at code 0 (short decks of these blocks alone at ss and 0 C, schematic). A power-up ramp of the whole top over 20 ns with the clock held still starts bias_ref 16.7 ns in, but stops on a time step too small at 24.6 ns, as the converters' outputs flip with the output path enabled, and at 12.0 ns with the converters, the output and the wake domain held off (20 and 50 ps ceilings, schematic). The failure therefore lies in the solver, not in the reference's start-up, and is not mended: the benches still take no operating point there (listed). A ramp of the whole top at a 20 ps ceiling, with the clock held still and en_conv raised once the bias has started, does reach a steady state there, so the benches now fall back to it where every DC attempt fails (about 15 CPU minutes with the failed attempts). The model bench then runs on until its segment timing, which needs the receiver and four cells within half a 3.2 GHz period and reads 174 ps at code 0, and the standby bench passes (make crossings on commit a108172, schematic).

Closed loop's floor of CPU time
   The first 2 ns of the tt closed loop of the sign-off run of commit 12507ec, run alone on an idle machine with ``rusage all``, took 1101 time points and 3778 Newton iterations in 60.6 CPU s (30 s per simulated nanosecond), 52.5 s of it in loading the devices, about 11 us per device and iteration over the top's 1260 BSIM-CMG devices, and 3.5 s in the sparse factorization (schematic). The time steps sit at the 2 ps ceiling, so the cost follows the simulated time. From a 60 ps error the warm start takes 16 coarse updates of 8 codes at tt (0.46 ps a code), then the midpoint, a few one-code steps and the second reversal before lock, and the judge needs 16 updates in lock, which puts the closed loop at about 50 ns and 1500 CPU s a corner at the least. The operating points, the short-line probe and the replica stage add about 490 s a corner and the controller's flow 220 s at tt, so the whole loop bench cannot come within 28 CPU minutes a corner while it runs the whole loop on transistors (release run of commit 6a331cb: 38.5 minutes at tt, 35.5 at ff). Each bench of that run kept to the one core that the sign-off grants it, and the tt closed loop took 1591 CPU s (30.5 s/ns, the rate of the idle machine) against 1815 s in the sign-off run of commit 12507ec, where two to three runs of each bench shared its core.

Controller's clock gate against setup slack
   To bring the controller's lock power toward the architecture's 150 uW, eight groups of registers that hold in lock (the code and its thermometer bits, the older codes, the search tally, the warm-start state, the standby sequence, the relock timer after it saturates, the register file and the read data) were put behind clock gates built on the kit's ICGx1_ASAP7_75t_R, each enabled only where a gated register would otherwise change, on a copy of commit 6a331cb. The logic bench passed every case with no unknown output after reset, a lock-step test against the ungated clocks over 20000 random updates found no mismatch, and the replay of the tt closed loop of the sign-off run of commit 12507ec on its routed netlist gave 214.9 uW against 375.7 uW (sequential 57.8 against 137.7, clock 85.7 against 165.9, routed netlist). The flow bench then routed with no violation, but its setup slack at the slow library was -7.6 ps at one endpoint, the ``asleep`` output from its falling-edge flop, a half-period path: clock tree synthesis balanced the gates as sinks and added two buffers at the root, about 80 ps of clock latency. Its detailed route also took about 1090 CPU s against 651. The gate is not in the design, since a met row may not fail. Taking the gates out of the tree's latency balancing, or launching ``asleep`` nearer its port, is the next step.


Gate leakage through a filter resistor
   With the DAC's source gate line behind 2 Mohm, the gate leakage of the units' 115,000 fins (about 1.1 nA at tt) held the units' gates 2.25 mV under the reference's, and the line's delay at code 0 rose 7% (short bias-chain deck at tt while designing, schematic). At 1 Mohm the drop was 1.1 mV, but the leakage also changes with the code, because each unit steered between iout and its dump moves its cascode and source drains. The model bench at ss then summed the units' currents 0.089 LSB away from the solved current at code 1023 (seed 2), against the 0.02 LSB that the code-step method allows, and failed. Solved in full, the error grew smoothly with the code (0.025 LSB at 511, 0.089 LSB at 1023), so the code step itself moved by under 0.004 LSB. The source line reached 0.02 LSB only near 0.2 Mohm with the cascode line at 1 Mohm, which needs 10 pF for a corner below 100 kHz, and 10 pF on a line that the reference's 10 uA charges and settles (time constant C n kT/q over I, 42 ns) would put the bias start near 300 ns. The source gate line is therefore left unfiltered, and the cascode line sits behind 1 Mohm and 3 pF (0.008 LSB). The filtered output gate line of bias_ref alone keeps the line within 0.03 ps/mV of a supply step, because the DAC's reference current no longer follows the supply (short bias-chain deck at tt, ss and ff while designing, schematic). The source line can be filtered once each dump sits at the output's level, which makes the leakage independent of the code. With the fixed leg of 896 LSB and the source line behind 1 Mohm, the nominal DAC's deck at ss missed by 0.057 LSB at code 1023; with the dumps held at the output's level by an ideal voltage source and the dump switches drawn as lvt devices like the output switches, it missed by 0.0016 LSB, and with that level 20 mV high or low by 0.028 and 0.023 LSB (the model bench's DAC deck at ss, changed by hand, schematic). The dump level must therefore track the output within about 10 mV, which takes a regulator that holds it in lock and through standby, when the line's bias is off; it is not built.

Load by diode stacks
   To make the cell's load device capacitance without more devices, the five-high diode stacks were widened from 20 to 30 and 38 fins, in the cells and in line_bias's replica alike. The line's delay at code 0 rose only from 25.4 to 28.5 ps a cell at tt against 37.6 ps with the 3 fF load capacitors, so matching it would have needed stacks near 80 fins, which change the load's curve (short bias-chain deck while designing, schematic). Each output instead carries an NMOS gate of 46 fins to vss, which gives the tt delay of the 3 fF capacitors within 1% (1271 against 1278 ps over 34 cells at code 0), so the lock power is kept.

Device in place of the swing resistor
   A single slvt NMOS with its gate at vdd in place of line_bias's 3.75 kohm swing resistor gave swings of 0.10 to 0.18 V in place of 0.3 V, and two in parallel a swing that fell from 0.30 to 0.22 V between 0 and 100 C at tt (short bias-chain deck while designing, schematic). The swing reference keeps its ideal resistor, scaled by rscale. Because the core current no longer follows rscale, the swing now moves with the passives (0.285 V at slow devices with fast passives against 0.268 V at ss, at code 0), about 6% of the delay, where the ratio of two ideal resistors had cancelled it.

Range hot at low supply
   With the triode core resistor and the gate-capacitance load the line's range with slow devices and fast passives rose from 269 to 518 ps and with fast devices hot at 0.665 V from 306 to 430 ps, both at 34 cells (short bias-chain deck, one interior cell's delay times 34, which read 3 to 6% above the model bench at tt, ss and ff). Hot at low supply the range is still short of 440 ps, because the tail current still rises with heat and the swing falls 16% between 0 and 100 C at tt (0.320 to 0.270 V), since the swing reference's weak-inversion diode loses about 0.5 mV/K. At fast devices hot at 0.735 V, a point between the corners, the range reads 405 ps. The DAC's fixed leg is now fourteen 64-LSB units in place of sixteen, so the current spans 896 to 1919 LSB (2.14:1) and the range grows about 20% at every point: 493 ps with fast devices hot at 0.665 V (model bench at that crossing while designing on commit f2fc329, schematic), and 482 ps at fast devices hot at 0.735 V (short bias-chain deck). The delay at code 0 grows about 11% with it (short bias-chain deck at ss), and the code step at ss from 2.15 to 2.59 ps (model bench at ss while designing on commit be3ac1b, schematic, worst of the DAC's seeds). A swing and current that hold over temperature are still not built, so the delay still falls with heat, and no range band is built.

Filter capacitor on the reference's core
   With the filter's bypass across from the core's own gate line to the output legs' gates, the power-up ramp of the bias chain found bias_ref's output at 3 to 8 nA after 500 ns at every corner (power-up ramp, schematic). The core's NMOS side discharges its gate line with its own 2.5 uA, and the start-up diodes pass well under 1 uA, so 3 pF (and 0.5 pF as well) held the core near zero current for over 100 ns, and the bypass opened before the output gates had come down. An NMOS switch at 0.38 V, with little gate drive, made it worse. The filter now takes its input from a diode-connected copy of an output leg, mirrored from the core's NMOS side, through a transmission gate, so the core carries no filter capacitor and starts within 10 ns. With a 20 uA copy the output gates still slewed for about 40 ns and then settled with a 15 ns time constant, and the bias start read 218 ns at tt and 261 ns at ss.

Cold lock behind a long bias start
   With a bias start of 261 ns at ss the model's cold lock at 2.4 GHz took 2044 cycles against 2048 (model bench at ss while designing on commit 98dc231). The search sweeps down from code 1023 while the line is still starting, every decision then reads late, and by 261 ns it has passed about 25 coarse codes, so a start phase whose lock point lies in the top 400 codes waits for the second sweep. The copy in bias_ref now carries 40 uA, and a PMOS whose gate follows vdd through a 50 ns RC adds its current to the DAC's reference for the first tens of nanoseconds after power-up, so the reference's 10 uA no longer charges the cascode capacitor and the units' gates alone. The bias start reads 97 ns (ff), 126 ns (tt) and 146 ns (ss), and cold lock 1220, 1240 and 1664 cycles (model bench at each corner while designing on commit 6dbbe6e, schematic and model). With slow devices at 0 C the bias start reads 228 ns (power-up ramp alone, schematic). Two fins in the helping PMOS gave 180 ns at ss, since the lines then overshoot and relax.

Duty window one rise short
   With the d2s fault planted at ss, the duty bench's run at 2.4 GHz found only two whole cycles in its saved window and stopped, so the sign-off could not read the fault as caught, although the 3.2 GHz runs read 43.6 to 46.5% (sign-off run of commit 9c9927d). The window held exactly four periods, and a rise on its first saved point cannot be found as a crossing. The bench now saves a cycle and a half more than the three it measures, and the same run reads 43.56% while the run without the fault still reads 48.5582% (duty bench at ss while designing, schematic).

Bias timers' inverters at slow devices and 0 C
   The whole top's power-up ramp at slow devices and 0 C found no steady state, because the DAC's supply current still moved 1.1% over the last 30 ns at 520 ns (make crossings on commit 9c9927d, schematic). The reference lines had settled by 300 ns. The current was the timers' inverters, whose RC inputs cross their threshold slowly and draw a few uA until about 700 ns (the same ramp run on to 900 ns). A PMOS that snaps each timer's input to the rail once its inverter switches stopped the tt power-up ramp on a time step too small at bias_ref's core and left bias_ref's output creeping 0.12% over 100 ns at ff, so it was not kept. The ramp now raises en_conv at 850 ns, after the inverters have switched.

Line segments over half a period
   The model bench summed the line over four-cell segments, each paired edge to edge, and with slow devices at 0 C the receiver and four cells took 174 ps at code 0, over half a 3.2 GHz period, so the bench stopped (make crossings on commit a108172, schematic). With the fixed leg of 896 LSB four cells at ss would take about 156 ps, at the limit. The line is now tapped every two cells.

Long line filling in the model bench's first window
   With the fixed leg of 896 LSB the line at code 0 lost its first two or three pulses while it filled from the operating point, and the replica path one more. Edges paired by count then trail by those periods, so fewer than three settled pairs fitted in the first 4.29 ns window at tt, and in the window after it at tt and ff (model bench while designing on commits f2fc329 and f52baac, schematic). The first window now holds 1.5 ns more, and a pair counts as settled from the launch of the edge that made its end edge, found from the path's delay summed by segments. With slow devices at 0 C a two-cell segment at code 0 still moved 2.2 ps over the last three edges of that window (make crossings on commit be3ac1b), so the first window now holds 3 ns more.

Slow tail of vbp after a large code step
   After the model bench's step from code 0 to 341 at ss, the replica loop's last three delays still differed by 3.1 ps at the end of the 4.29 ns window, rising 1 to 2 ps a period (model bench at ss while designing on commit 8d68862, schematic). vbp fell about 43 mV and then recovered by 0.9 mV over the last 2 ns, since its narrow loop slows at the lower current of code 0. A window after a step of over 64 codes now holds 2.5 ns more. The loop itself steps 16 codes at most in the search and one in lock, and the widened vbp loop of the Bias chain's rule 2 is not built.

Cascode filter's leakage drop
   At ss the DAC's summed unit currents missed the solved current at code 1023 by 0.0208 LSB against the method's 0.02 LSB (nominal DAC, model bench at ss on commit 19d12f7, schematic), because the cascodes' gate leakage through the 1.5 Mohm filter resistor moves with the code. The same deck gave 0.0136 LSB at 1.2 Mohm and 0.0026 LSB at 1 Mohm, but with slow devices and fast passives (0.8 Mohm) seed 2 still missed by 0.0319 LSB (make crossings on commit be3ac1b), so the miss does not fall steadily with the resistor and shifts with mismatch. At 0.5 Mohm every seed came within 0.0067 LSB at ss and 0.0046 LSB with fast passives (the same decks with the resistor changed), but the 6 pF that keeps the corner there doubled the bias start at ss to 344 ns, and the model's cold lock at ss read 2228 cycles against 2048 (model bench at ss on commit 7d053cc). At 0.7 Mohm with 3.8 pF the bias start at ss still read 240 ns against 170 ns with 3 pF, and cold lock 1996 cycles (model bench at ss on commit edd15d2). The filter is now 0.85 Mohm with 3 pF, a corner of 62 kHz and 98 kHz at fast passives, where every seed came within 0.0087 LSB at ss and 0.0068 LSB with fast passives (the same decks). Why seed 2 missed at 0.8 Mohm alone was not found. Dumps at the output's level would take the cause away; they are not built.

Operating points tried at every code
   With slow devices at 0 C the whole top finds no DC solution at code 0, 1023 or 512, and each attempt took about four CPU minutes before it failed, so with the whole top's ramp after them the standby bench did not finish within its 30 minutes and the duty bench not within its 20 (make crossings on commit be3ac1b). No point run so far has solved at a later code where code 0 failed, so only the first code is tried now, and the ramp follows at once where it fails.

Line at code 0 with slow devices at 0 C
   With the fixed leg of 896 LSB and slow devices at 0 C, the model bench's first window at code 0 and 3.2 GHz found the line's two-cell segments near 98 ps and their delays moving 2 to 3 ps from one edge to the next, and the line's output swing at 0.275 V against 0.305 V at code 341, while vbn, vbp and the DAC's current held still (make crossings on commit 6d180a7, schematic). Each cell takes about 49 ps there, so its output does not settle within half a 3.2 GHz period and each edge depends on the ones before it, and the bench stops on its 2 ps spread. The architecture asks for a full swing at code 0 only at 2.4 GHz, and at 3.2 GHz down to the lowest code the search visits. Held at code 0 for 16 ns, the line's delay still wandered between 1659.6 and 1668.4 ps with no trend from 3 to 14 ns, while vbn and vbp moved under 0.1 mV (the same deck run longer, schematic), so a longer window cannot settle it. The search at 3.2 GHz stops near code 497 there (duty bench's lock fit), so the line never runs at code 0 at that frequency unless a search fails. The line's range is now read as well with a 2.4 GHz clock from the model bench's operating point (`bench/vastdeskew.py range`, run by `make crossings`), where it reads 886.0 ps with a full swing of 0.622 V at code 0 (the model bench's folder of make crossings on commit 6d180a7, schematic). The model bench itself still reads no row at that crossing, since its loop model needs the delay at code 0 and 3.2 GHz (listed as pending). With a 2.4 GHz clock the line at code 0 also reads 60 ps longer than with a 3.2 GHz clock at tt and at ss (1447.3 against 1387.0 ps, and 1349.6 against 1288.8 ps, the sign-off run's open-loop deck of commit ef334bc with its clock changed, schematic), because no cell reaches its full swing within half a 3.2 GHz period, so the range that the model bench reads at 3.2 GHz is the shorter of the two. The loop model's cases at 2.4 GHz (cold lock among them) take the delay curve read at 3.2 GHz, which is that much short at code 0 and about half as much at code 341.

Duty bench's first run with a long line
   With slow devices at 0 C and 3.2 GHz the duty bench's first run held a fixed 2 ns of settling and its measured cycles, and the line lost its first four pulses while it filled, so the first edge reached dll_clk at 2.75 ns and only two whole cycles lay in the saved window (make crossings on commit 6d180a7, schematic). The first run now holds the replica loop's whole periods at the lock code as well.

Dump regulator's slow settling after power-up
   With the dumps held at iout's level by an OTA and an NMOS follower, and the source gate line filtered through 0.5 Mohm and 5 pF, the summed unit currents met the code-step method within 0.012 LSB at ss, but the power-up ramp stopped the model bench, since the DAC's current still moved 0.30% over the last fifth of its 500 ns (model bench at ss while designing on commit 8d3deb0 with the DAC changed, schematic). The units' gate leakage drops about 0.6 mV across the filter resistor, and that drop builds up over microseconds after the bypass opens. Of the versions between, one read a path supply gain of -0.65 ps/mV and 29.4 ps of ripple at ss, and another's DAC current still moved 0.12% over the ramp's last fifth (model bench at ss while designing). The design of commit 8ec2e61 (branch dac-dump, not merged) copies iout through 5 Mohm onto 100 fF, filters the source line through 0.7 Mohm and 3.6 pF, and lengthens the bypass timer to 500 ns and the start-up boost to 75 ns. It meets every model-bench row at ss (supply gain +0.005 ps/mV, ripple 2.84 ps, bias start 144.9 ns) and the standby bench at ss, and the model bench's rows at tt and ff, where the ripple rises to 1.87 and 3.32 ps (model bench at each corner while designing, schematic and model). Once the source line is filtered, 0.02 LSB of summed current is about 0.4 uV on the filtered line, below ngspice's default voltage tolerance of 1 uV, and changes with no effect at DC moved the check by up to 0.01 LSB. The copy of iout follows with a 0.6 us time constant, so dumped tails step by a few millivolts during the search's large code moves. It is listed as pending until it has run at every corner and crossing.
