Design review
=============

The plan was read by reviewers who had no part in it and were given only the specification and the plan. Each case below was worked by hand from the plan, and the plan was changed where the case held. Cases R3.1 to R3.19 came later, from a reading of the first closed loop (every netlist, bench, the controller and the sign-off figures) and of the revised plan, each worked on a copy or from the netlists. Cases R4.1 to R4.13 come from a review of the corners closed, which read the loop with mismatch, noise, duty and standby benches, the CPU of its sign-off and the revised plan's bias chain. Cases W1 and W2 were opened by the runs at doubled wire load, and F1 to F4 give the planted faults and their catches. Severity is serious where a row of the specification or the loop's function would fail, and moderate where a margin is lost. The last column names the test or run that covers the case now, or says that none exists yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - div4 is clocked through d2s_ref, which standby switched off, so upd_clk stops before the logic closes its gate and the held code is lost on exit.
     - serious
     - A wake domain (clk_rx, d2s_ref, div4) on one enable, not (stby and asleep). ``asleep`` is set last from an ungated flop. div4 starts behind an enable synchronizer.
     - The logic bench's standby case stops and restarts the update clock around the controller and checks the held code, the order of the enables and ``asleep`` set last. The standby bench on transistors, with the controller in Icarus, counts no runt on dll_clk or upd_clk through entry and exit and keeps the held code at every corner, with ``asleep`` from a flop on the falling edge of upd_clk (standby bench, signoff sim runs of commit 830ea51 with the fourth random-jitter attempt's line, schematic). Taken from the rising edge, ``asleep`` cut one upd_clk pulse to 49 to 69 ps (see the design failures).
   * - DR2
     - The search detector reads stale decisions after a restart as early then late and locks near code 1023, or half a period off.
     - serious
     - Discard L+1 decisions after each code change, judge a coarse code by majority, accept only early followed by late, clamp the last step to code 0, clear the detector on entry.
     - Built. The logic bench's restart in lock, lines too short and starts in each region (early, late, on the half-period boundary) at 2.4 and 3.2 GHz.
   * - DR3
     - Loop latency of 4 or 5 updates breaks relock in 64 cycles and a hold window of 4.
     - serious
     - The code register takes ``late`` directly and the decoder is not registered (L of 2 or 3), ``win`` resets to 5, relock steps two codes then sets the midpoint.
     - The model bench prints L at every corner at 3.2 and 2.4 GHz (2 at tt, ss and ff, model) and relock cycles after an 8-code drift each way (50 to 54 cycles, model). The logic bench relocks after 8 codes both ways. The loop bench judges the hold over a dither cycle (span 1 code at tt and ff, schematic).
   * - DR4
     - An SR-latch arbiter hands its grant over when the winner falls first, so decisions near lock have the wrong sign.
     - serious
     - The arbiter holds its grant until both inputs are low. Retiming samples inside the valid window and a second flop registers on the next ref edge.
     - The model bench sweeps the arbiter over a whole period at every corner with its register loading on every edge, and prints wrong decisions (none at tt, ss or ff, schematic), the early window's share (50.01 to 50.06%), the unsettled bands at zero (0.10 to 0.15 ps) and at half a period (8 to 14 ps) and the offset (0 to 0.2 ps), which the model takes. No row gates them.
   * - DR5
     - A lock point near code 1023 drifts into the rail, the code saturates and loss of lock is never flagged.
     - serious
     - Saturate at both rails, flag lol when ``win`` decisions push past a rail, reject lock points within 16 codes of 1023.
     - Built. The logic bench pushes the lock point 40 ps past code 1023 (lol set, search rerun) and starts with a zero crossing inside the rejected band.
   * - DR6
     - The line's thermal jitter alone reaches the random-jitter limit at 31 uA per cell.
     - serious
     - Size the line from the jitter formula: about 60 uA per cell at the lock code, 0.3 V swing.
     - The noise bench estimates every block's random jitter at tt by .noise densities and kicked impulse sensitivities (schematic, an estimate). On the kept line it gives 3.41 ps rms at the 3.2 GHz lock code in the sign-off run of commit e71d27e, of which the line's own devices give 1.16 ps, so the case holds, and vbn and vbp from line_bias, the DAC and bias_ref give 3.19 ps. The model bench still counts dead-clock cases at codes 0 and 1023. The random-jitter row is open (listed as pending).
   * - DR7
     - The transistor loop can't settle 60 ps in 100 ns at one code per update, and a run takes 50 to 100 minutes.
     - serious
     - A preset's warm start steps eight codes per decision to the first reversal, then takes the midpoint and one-code steps, and relock steps two. The loop bench estimates its CPU time from its open-loop runs and prints it.
     - The loop bench finds delay against code on a five-cell copy of the line and prints the CPU of each part. The preset warm start locks 23 to 32 updates after the preset load, and the closed loop takes 1841 to 2033 CPU s a corner, the whole bench 39.0 to 44.4 CPU minutes (the sign-off run of commit 20d6d95, schematic), over the 28 that the CPU budget gives it (listed as pending).
   * - DR8
     - Unequal loads on d2s_ref and d2s_fb, on clk_rx and clk_rx_r, and a true and complement pair from two converters give 2 to 4 ps each.
     - moderate
     - d2s_ref drives only the arbiter and a buffer, d2s_fb an equal dummy, and the complement comes from one driver through a splitter. pad_emu loads each replica splitter input with an output splitter's share of dll_clk.
     - The loop bench's replica stage prints each pair's delay difference at the lock code, without mismatch and for seeds 1 to 5, at every corner, and adds them with the arbiter's offset into the predicted static phase error. With 8 fF on each pad_emu input the splitter pair gives -0.03 ps (tt), +0.12 ps (ss) and -0.11 ps (ff) without mismatch, and with pad_emu's capacitors trimmed to 6.6 fF the pairs add up to -0.84, +0.16 and -1.53 ps (the sign-off run of commit e71d27e, schematic).
   * - DR9
     - The line's tail current follows vdd, so 20 mV of ripple gives 11 ps and the loop can't follow.
     - serious
     - line_bias servos vbn through a replica half-cell, and the DAC sources are cascoded.
     - The model bench steps the supply by 15 mV in its open-loop run and gives the loop and output supply gains to the model's ripple case. The path moves 0.37 to 0.46 ps/mV within 3 ns of a step, so the case holds and the ripple row is open (listed as pending).
   * - DR10
     - A full-impedance replica input network costs 1 mW and pushes lock power past 3 mW.
     - serious
     - The replica branch is scaled in impedance by 4, and pad_emu by 16.
     - The loop bench's power in lock at tt.
   * - R2.1
     - Slow supply or temperature drift in lock moves the lock code by 15 to 35 codes, which an excursion limit of 8 to 15 codes from the lock code reads as loss of lock.
     - serious
     - The excursion counts consecutive steps in one direction since the last reversal.
     - The logic testbench drifts the lock code by 30 codes in lock and checks that lol stays low.
   * - R2.2
     - In the two-run form ten reference cycles show no code update, so hold dither and the DAC glitch are never measured on transistors.
     - serious
     - The transistor loop runs whole at every corner and holds lock for 13 updates on transistors. Where a corner needs the two-run form, its transistor run must last until the code has stepped both ways.
     - The loop bench at every corner. The two-run form is not built.
   * - R2.3
     - A line too short for half a period ends the search at code 0 while still early, and neither lock nor search_fail is set.
     - serious
     - search_fail is set and the search restarts whenever code 0 has been judged without an accepted lock point, early or late.
     - Built. The logic bench's lines too short (search_fail set, lock never claimed) and the model bench's short_line_lock_claims at every corner.
   * - R2.4
     - The splitter delays only the replica path, so dll_clk leads by the splitter's delay.
     - serious
     - Four copies of the splitter carry dll_clk, which matches the quarter-scale replica splitter at four times its load.
     - The loop bench takes static phase error from the input clock's source to dll_clk.
   * - R3.1
     - ``late`` reaches the controller untimed, so it can change at the update edge and the code flops take a mix of two codes.
     - serious
     - arbiter_pd loads its output register only in the ref period that div4's ``load`` output marks, so ``late`` changes one ref period before the update edge. In the controller ``late`` only selects between two next states computed from registers. The SDC declares ref and times ``late`` against it with one period.
     - The model bench's load-timing run (arbiter and div4 on transistors) prints at least 345 ps from a change of ``late`` to the next update edge and 885 ps after it, with no change off the load edge. The flow prints ``late_setup_slack_ns``. The logic bench changes ``late`` on every ref edge, the update edge included.
   * - R3.2
     - Without a coarse search the controller locks half a period off near code 1023.
     - serious
     - The coarse search accepts a lock point only where three clear early coarse codes are followed by a late one, and rejects points within 48 codes of 1023.
     - The logic bench's starts 2 ps either side of half a period with a 6 ps random band, which lock at zero phase error.
   * - R3.3
     - Cold start can loop for ever without a flag, or lock after more than 2048 cycles.
     - serious
     - search_fail and a restart whenever code 0 has been judged without an accepted lock point.
     - The model's cold lock at 2.4 GHz over 22 start phases at every corner, and the logic bench's lines too short.
   * - R3.4
     - DAC bits glitch at carries and ``lock`` can pulse.
     - moderate
     - The thermometer bits and ``lock`` are registered from the next state on the code's own edge, and the binary bits come from the code flops.
     - The logic bench compares the bits with the code at every edge. A DAC bench that skews the bits at the carries is not built.
   * - R3.5
     - The static phase error is measured without arbiter or replica offsets.
     - serious
     - The loop bench measures each matched pair and the arbiter over seeds 1 to 5, and the closed loop runs with every pair instance, pad_emu and the arbiter as their own mismatched copies of the seed with the largest predicted error. Each pad_emu input carries an output splitter's share of dll_clk (8 fF), and pad_emu's capacitors are trimmed so that the pairs add up near zero at ss.
     - The loop bench prints ``static_phase_error_ps`` with ``static_phase_error_seed``, the signed error, the predicted sum and each pair's part: 5.75 ps early at tt (seed 4, 5.95 ps predicted), 6.76 ps at ss (seed 5, 6.09 ps predicted) and 5.84 ps early at ff (seed 4, 6.30 ps predicted) in the sign-off run of commit e71d27e (schematic). The row is met at every corner, ss 0.26 ps over the 6.5 ps target. The attempts are in doc/attempts/static_phase_error-1.md and -2.md.
   * - R3.6
     - The loop bench's ``locked`` can't fail once the lock flag is high.
     - serious
     - ``locked`` needs lock held, decisions both ways, a span of at most one code and the arbiter's phase error within three code steps, over at least 16 updates or two reversals in lock.
     - ``tests/test_lock_judge.py`` reads the walking case as 0 and a dither as 1. The loop bench prints each part. In the sign-off run of commit 20486e4 the judge read the worst seed's loop at tt as not locked, because the code stepped over three codes in lock (see the design failures, three-code dither), and the controller now discards the decisions in flight after each step in lock. A loop that walks a code or two after declaring lock runs on until a copy of the judge's hold, decision and span parts in the controller's wrapper passes, and ``tests/test_lock_settled.py`` holds that copy to the judge at every update of the recorded trajectories and of random walks. In the sign-off run of commit e71d27e the loop is judged locked at every corner.
   * - R3.7
     - The line barely covers the 2.4 GHz period at ss.
     - serious
     - A range of 440 ps at every corner, traded against the random-jitter row.
     - Each cell output carries 3.0 fF. The model bench gives 566 ps at tt, 456 ps at ss and 517 ps at ff, and the model's cold lock locks every phase within 1452 (tt), 1568 (ss) and 1472 (ff) cycles in the sign-off run of commit e71d27e (schematic and model). The first line with 3.0 fF spanned two codes in lock at tt because its lock point sat beside the DAC's major carry (see the design failures), and the kept line's bias moves that lock point six codes below the carry.
   * - R3.8
     - Random jitter is over the limit and the power to fix it is spent elsewhere.
     - serious
     - An estimate of every source by the specification's method, then a lower-noise bias and the power of pad_emu returned to the line. The controller's power comes from the stock flow's routed netlist with its clock tree, at the activity of a replay of the loop run's decisions over the lock window.
     - The noise bench prints every source and the total: 3.41 ps rms at tt, 3.19 ps of it from vbn and vbp (the sign-off run of commit e71d27e, schematic, an estimate). Five attempts are recorded under doc/attempts. The loop bench prints lock power by block from the top's supply meters, checked against the whole supply within 1%, and the controller's power from the routed netlist: 2.92 mW at tt, of which 395 uW is the controller (same run). The random-jitter row is open (listed as pending).
   * - R3.9
     - The sign-off leaves no room for faults or a smaller machine.
     - serious
     - Short benches per concern, one stepped open-loop run in place of six runs in the loop bench, a model bench within 12 CPU minutes, and the controller's flow beside the closed loop.
     - The README's CPU table from the sign-off run. See R4.9 for the present figures (listed as pending).
   * - R3.10
     - The controller's inputs are unloaded and the 60 ps start is unchecked.
     - moderate
     - upd_clk and ``late`` carry the synthesised controller's pin capacitance and wire. The DAC holds the preset from the start, and the bench fails unless the loop starts 60 plus or minus 5 ps from lock on the preset's side.
     - The loop bench prints the loads and ``initial_phase_error_ps`` and stops outside the band.
   * - R3.11
     - ``late`` through the code adder does not fit its window.
     - serious
     - As R3.1, with the select kept as its own module so that synthesis can't fold ``late`` into the adder.
     - The flow's ``late_setup_slack_ns`` at the slow and fast libraries.
   * - R3.12
     - A noise factor near 2 still misses the random-jitter row.
     - serious
     - The target is the product F n.
     - The noise bench prints every source at tt. Five attempts are recorded under doc/attempts. The kept line gives 3.41 ps rms in the sign-off run of commit e71d27e, and bias noise on vbp, not F n, sets the figure (F 4.79, the line's own devices 1.16 ps). The row is open (listed as pending).
   * - R3.13
     - pad_emu draws 0.6 mW in standby.
     - serious
     - pad_emu is scaled in impedance by 16 in place of 4, and a series PMOS opens each upper resistor in standby.
     - The standby bench's power: 55.6 uW at tt, 57.5 uW at ss and 66.4 uW at ff, and in lock pad_emu draws 147 uW at tt, against about 570 uW at a scale of 4 (the sign-off run of commit e71d27e, schematic).
   * - R3.14
     - A DAC switched by series enables cannot relock in 64 cycles.
     - serious
     - Every unit, the fixed leg included, steers to its dump in standby, and the source stacks stay on.
     - The standby bench prints the DAC's current error one, two and three updates after wake (0.44, 0.30 and 0.29% high at tt, the DAC alone) and the line's (58% low one update after wake at tt, and still 12% low after three updates at ss, see the design failures), and relocks on transistors from 8 codes above the fitted lock point in 14 updates at tt and ss and 13 at ff (49 to 53 cycles) (the sign-off run of commit e71d27e, schematic).
   * - R3.15
     - The two-run form would save little and lose the step response.
     - serious
     - The whole loop stays, with one stepped open-loop run.
     - The whole loop runs at every corner. The loop bench takes 39.0 to 44.4 CPU minutes a corner in the sign-off run of commit 20d6d95, over the 30 minutes past which the specification allows the two-run form, which is not built (listed as pending).
   * - R3.16
     - The loop latency is 3 where the lock point is four periods.
     - moderate
     - The lock point lies at three periods of 3.2 GHz at every corner (the four periods came from delays paired by edge count, see the design failures), so L is 2, and ``LATENCY`` is 2. Every discard keeps a decision spare, so a loop whose latency is 3 still discards every stale decision.
     - The model bench prints L (2 at every corner at 3.2 and 2.4 GHz) and the lock periods. The logic bench's warm starts land the midpoint within half a preset step of the lock code, and its older four-period line, whose latency is 3, locks cold and relocks. The tt closed loop sets its midpoint at 589 and locks at 587 and 588 (the sign-off run of commit 20d6d95, schematic), where L of 3 had set 578 for a lock at 588.
   * - R3.17
     - The worst cold lock visits 65 coarse codes, and 16 phases can miss it.
     - moderate
     - The model adds the phases at the zero crossing at code 1023 and at the rejection boundary, and 2 ps either side of each.
     - The model bench prints each of its 22 phases and the worst.
   * - R3.18
     - A 16-code rejection leaves 4 ps to the top rail.
     - moderate
     - Lock points within 48 codes of 1023 are rejected, judged by the early coarse code above the crossing.
     - The logic bench's lock point just below the band with 10 ps of drift toward the rail, which holds lock. At ss the line's 456 ps leaves every one of the 22 start phases a lock point below the rejected band, and each locks within 1568 cycles (model bench in the sign-off run of commit e71d27e, model).
   * - R3.19
     - The output's duty cycle is 1.6% off before any mismatch: 51.65% at tt, 51.47% at ss and 51.62% at ff in the first loop's sign-off run, with the input at exactly 50%.
     - moderate
     - d2s is two mirrored halves, so both line outputs carry the same load, and its first inverter's threshold and a 5-fin pull-down at its output take up its own skew and the output splitters' slower fall.
     - The duty bench prints the nominal duty beside each of five seeds at 2.4 and 3.2 GHz at every corner: nominal 49.99 to 50.29%, worst seed 48.48 to 51.42% (the sign-off run of commit e71d27e, schematic).
   * - R4.1
     - The bias nets vbn and vbp carry 3.19 of the 3.41 ps rms of random jitter at tt, through line_bias, the DAC and bias_ref, with a delay gain of 6.2 ps/mV on vbp.
     - serious
     - In part. bias_ref's output gate line sits behind 1 Mohm with 3 pF to vdd and the DAC's cascode gate line behind 0.85 Mohm with 3 pF to vss, each below 100 kHz, so bias_ref's resistors and core no longer reach the line above the corner. The DAC's source gate line is not filtered, because the units' gate leakage through a filter resistor changes with the code unless every dump sits at iout's level (see the design failures). A DAC with a dump regulator and the filtered source line meets the model and standby benches at ss (commit 8ec2e61, not merged, listed as pending). A lower gm/I on the devices that turn vbn and vbp into current, a vbp loop narrow only in lock, and the controller's clock gate are not built.
     - The noise bench at tt prints each source's share and the total: 3.13 ps rms, of which the bias nets give 2.89 ps (3.19 before) and bias_ref's resistors no longer appear among the largest terms (the sign-off run of commit d5c3233, schematic, an estimate); the line's delay gain on vbp read 5.96 ps/mV in the sign-off run of commit a108172. The random-jitter row stays open (listed as pending).
   * - R4.2
     - The line's delay scales with the ideal passives (an ideal 3 fF load and a beta multiplier through an ideal resistor), so the range falls to 264 ps with slow devices and fast passives and to 303 ps with fast devices hot at 0.665 V.
     - serious
     - Each cell output is loaded by a 46-fin NMOS gate in place of 3 fF, and bias_ref's core resistor is a stack of five triode rvt devices, so the current and the load follow the device corner. The DAC's fixed leg is fourteen 64-LSB units (896 LSB), so the current spans 2.14:1 and the range is about 20% longer than at 2:1. The swing reference keeps its ideal resistor, which sets the swing and not the current. Range bands are not built, since no crossing read needs one.
     - ``make crossings`` on commit 6d180a7 (the report Corner crossings): 674.7 ps with fast devices and slow passives, 568.0 ps with slow devices and fast passives (264 ps in the first loop) and 492.8 ps with fast devices hot at 0.665 V (303 ps in the first loop, 412 ps at a 1024-LSB fixed leg); with slow devices at 0 C the model bench reads no row at code 0 and 3.2 GHz (listed as pending), and the range at 2.4 GHz from each model bench's operating point reads 886.0 ps there and 518.9 to 718.8 ps at the other crossings (commit 9f916f0). The model bench's line range in the sign-off run of commit d5c3233: 667.0 (tt), 561.2 (ss) and 683.5 ps (ff), schematic.
   * - R4.3
     - The whole top finds no DC operating point with slow devices at 0 C, so a reference that does not start cannot be told from a solver that fails.
     - serious
     - A power-up ramp of the bias chain from 0 V supplies at every corner gives the bias start, and the operating point falls back to a ramp of the whole top where the DC attempt at the first code fails.
     - The model bench's power-up ramp: bias start 176 (tt), 170 (ss) and 129 ns (ff), bias_ref's own start 55, 79 and 36 ns (the sign-off run of commit d5c3233, schematic), and 228 ns with slow devices at 0 C (power-up ramp while designing on commit a108172). ``make crossings`` at slow devices and 0 C takes the operating point from the whole top's ramp, and the standby bench there passes (0 runts, relock 25.6 cycles, commit 6d180a7).
   * - R4.4
     - The supply reaches the delay through the DAC's bias, so the path moves 0.37 to 0.46 ps/mV within 3 ns of a supply step and 20 mV of 10 MHz ripple gives 15.9 to 18.5 ps.
     - serious
     - bias_ref's output gate line is filtered with its capacitor on vdd, so the DAC's reference current holds through a supply step, and the DAC's cascode line with its capacitor on vss.
     - The model bench's supply-step gains: the line with its bias +0.022, +0.053 and +0.047 ps/mV and the path -0.063, -0.082 and +0.001 ps/mV at tt, ss and ff (schematic), and the ripple row, 0.90, 6.05 and 1.05 ps against 10 ps (model), in the sign-off run of commit d5c3233.
   * - R4.5
     - With vbp lifted to vdd in standby and a narrow vbp loop, the wake takes about 10 updates and relock about 84 cycles.
     - serious
     - vbp is held on its capacitor through standby by a transmission gate that opens the vbp loop, and is no longer lifted. The vbp loop is not narrowed, so it is wide in every state.
     - The standby bench's relock on transistors, 49.5 (tt), 49.6 (ss) and 53.4 cycles (ff) from wake, and the line's current three updates after wake, 0.1% high (tt) and 19% low (ss), in the sign-off run of commit d5c3233 (schematic).
   * - R4.6
     - The plan's search text accepted a lock point after one early coarse code and set search_fail only when code 0 read late.
     - serious
     - Already built in the controller: three clear early coarse codes before a late one, a tie counted as neither, and search_fail whenever code 0 is judged without an accepted lock point.
     - The logic bench's half-period and short-line cases.
   * - R4.7
     - A band change costs a whole failed search, 2904 cycles at 2.4 GHz against 2048.
     - serious
     - No band is built, and none is needed at the sign-off corners.
     - The model bench's cold lock at 2.4 GHz at the three corners with no band and the measured bias start: 1280 (tt), 1364 (ss) and 1192 cycles (ff) in the sign-off run of commit d5c3233 (model), and 1116 to 1332 cycles at the crossings where the model bench reads (commit 6d180a7). No logic bench case needs a band, since no band exists.
   * - R4.8
     - The latency was taken as 3 everywhere, so the lock-time budgets were short.
     - moderate
     - The lock point lies at three periods of 3.2 GHz, where (4L - 2 - N) T is 0.94 ns for L of 2 against the 0.75 ns of bit delay and settling, and the line settles within about 1.8 ns of a code change on transistors at tt, so L is 2 and the controller's ``LATENCY`` is 2.
     - The model bench's cold lock at 2.4 GHz, 1220 (tt), 1316 (ss) and 1268 (ff) cycles, and relock, 50, 50 and 46 cycles (the sign-off run of commit 20d6d95, model).
   * - R4.9
     - The CPU budget was below the benches' own runs.
     - moderate
     - The loop and standby benches find their lock point on a five-cell copy of the line, the controller's flow runs in the loop bench at tt alone, the DAC's code steps come from each unit's current at 27 operating points per seed, the warm start's midpoint lands where L of 2 puts it, the closed loop's controller leaves reset in the warm start at the preset, the standby run takes a 3 ps ceiling outside ff, and the runs at ff start at 2 ps. The budget is not met.
     - The README's CPU table from the sign-off run of commit 12507ec: the rows took 296 CPU minutes and the four faults 53 more, and the whole `.ci/run` 353 by `/usr/bin/time`, against 200 in all, with the loop bench at 40.9 to 58.0 CPU minutes a corner (listed as pending, see the design failures).
   * - R4.10
     - About a quarter of each code step's delay waits for the vbp loop, so a slow vbp loop leaves the warm start about three codes behind at its reversal.
     - moderate
     - The vbp loop is not narrowed in any state, so the lag stays as in the first loop.
     - The loop bench's warm start and the model's agreement with the transistors at every corner.
   * - R4.11
     - The random-jitter split did not add up, and the plan quoted two figures for the line.
     - moderate
     - One split in the plan (line 0.75, bias 0.45, converters 0.15, clk_rx 0.1 ps).
     - The noise bench at tt.
   * - R4.12
     - The routed controller draws 395 uW at tt against 100 uW planned, which leaves no power for a quieter bias.
     - moderate
     - None yet. A clock gate on the registers that hold in lock reached 215 uW but failed setup at the slow library (see the design failures).
     - The loop bench's routed controller power at tt.
   * - R4.13
     - With ``asleep`` set on the rising edge of upd_clk, the wake domain's enable falls inside a high phase and cuts the pulse.
     - moderate
     - Already built: ``asleep`` comes from a flop on the falling edge.
     - The standby bench's runt count on upd_clk at every corner.
   * - W1
     - At doubled wire load (0.3 fF on every local net) the replica branch, at a quarter of the main path's width and current, slows about four times as much as the main path, and the static phase error with the worst seed exceeds 8 ps at every corner.
     - serious
     - None yet. The replica needs a smaller scale between its two sides or nets whose wire load scales with their devices (see the design failures).
     - ``make wireload`` on commit 20203e9 (the report Doubled wire load, schematic): 10.23 ps (tt), 10.80 ps (ss) and 10.59 ps (ff), the pairs without mismatch at -5.65, -3.12 and -5.27 ps. Listed as pending.
   * - W2
     - At doubled wire load the lock power at tt exceeds 3 mW.
     - moderate
     - None yet. The added wire is charged on every edge of the line and the output path.
     - ``make wireload`` on commit 20203e9: 3.06 mW at tt (2.70 mW analog and 356 uW of controller, schematic and routed netlist). Listed as pending.
   * - F1
     - The search reads each coarse code's majority the wrong way round (planted: ``tests/faults/search_verdict_inverted.patch``).
     - serious
     - A planted fault, not a design change.
     - Caught by the logic bench in the sign-off run of commit 12507ec: 8 failed cases against 0.
   * - F2
     - The DAC's fixed leg drawn as twenty 64-LSB units in place of fourteen, so the current spans 1.8:1 (planted: ``tests/faults/dac_fixed_leg_oversized.patch``).
     - serious
     - A planted fault, not a design change.
     - Caught by the model bench's line-range row at ff in the sign-off run of commit 12507ec: 379 ps against 460 (schematic).
   * - F3
     - d2s's nn4 drawn with the four fins of np4 (planted: ``tests/faults/d2s_threshold_nfin_copied.patch``).
     - serious
     - A planted fault, not a design change.
     - Caught by the duty bench in the sign-off run of commit 12507ec: 45.62% (tt), 43.50% (ss) and 45.96% (ff) against 47 to 53% (schematic).
   * - F4
     - The controller's flow skips its timing repair after clock tree synthesis and after global routing (planted: ``tests/faults/timing_repair_skipped.patch``).
     - serious
     - A planted fault, not a design change.
     - Caught by the flow bench's hold-slack row in the sign-off run of commit 12507ec: -0.149 ns at the slow library against 0 (routed layout of the controller).
