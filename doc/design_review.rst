Design review
=============

The plan was read by reviewers who had no part in it and were given only the specification and the plan. Each case below was worked by hand from the plan, and the plan was changed where the case held. Severity is serious where a row of the specification or the loop's function would fail, and moderate where a margin is lost. The last column names the test or run that covers the case now, or says that none exists yet.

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
     - The wake net is in the analog top. No standby bench exists yet (listed as pending).
   * - DR2
     - The search detector reads stale decisions after a restart as early then late and locks near code 1023, or half a period off.
     - serious
     - Discard L+1 decisions after each code change, judge a coarse code by majority, accept only early followed by late, clamp the last step to code 0, clear the detector on entry.
     - Not built yet. The start-up search is listed as pending.
   * - DR3
     - Loop latency of 4 or 5 updates breaks relock in 64 cycles and a hold window of 4.
     - serious
     - The code register takes ``late`` directly and the decoder is not registered (L of 2 or 3), ``win`` resets to 5, relock steps two codes then sets the midpoint.
     - The logic testbench runs the warm start at latencies 2 and 3. The loop bench shows the hold on transistors at tt.
   * - DR4
     - An SR-latch arbiter hands its grant over when the winner falls first, so decisions near lock have the wrong sign.
     - serious
     - The arbiter holds its grant until both inputs are low. Retiming samples inside the valid window and a second flop registers on the next ref edge.
     - The model bench sweeps the arbiter over a whole period at every corner and prints its wrong decisions (none at tt, ss or ff in the sign-off run, schematic), the early window's share of the period (50.0 to 50.1%) and the unsettled band around half a period (8 to 14 ps). The specification has no row for it, so the figures gate nothing.
   * - DR5
     - A lock point near code 1023 drifts into the rail, the code saturates and loss of lock is never flagged.
     - serious
     - Saturate at both rails, flag lol when ``win`` decisions push past a rail, reject lock points within 16 codes of 1023.
     - The logic testbench pushes the code into a rail. The search's rejection is not built yet.
   * - DR6
     - The line's thermal jitter alone reaches the random-jitter limit at 31 uA per cell.
     - serious
     - Size the line from the jitter formula: about 60 uA per cell at the lock code, 0.3 V swing.
     - The model bench counts dead-clock cases at codes 0 and 1023 and runs one cell's .noise at the fitted lock code. In the sign-off run (schematic) the cell's F is 5.4 at tt and the 34-cell line alone gives 1.49 ps rms at the lock code, over the 1 ps limit, so the case holds and the random-jitter row is open.
   * - DR7
     - The transistor loop can't settle 60 ps in 100 ns at one code per update, and a run takes 50 to 100 minutes.
     - serious
     - A preset's warm start steps eight codes per decision to the first reversal, then takes the midpoint and one-code steps, and relock steps two. The loop bench estimates its CPU time from its open-loop runs and prints it.
     - The loop bench prints its CPU estimate and CPU seconds per corner, runs the whole loop at every corner and stops once lock has held for the hold window.
   * - DR8
     - Unequal loads on d2s_ref and d2s_fb, on clk_rx and clk_rx_r, and a true and complement pair from two converters give 2 to 4 ps each.
     - moderate
     - d2s_ref drives only the arbiter and a buffer, d2s_fb an equal dummy, and the complement comes from one driver through a splitter.
     - The loop bench's static phase error, taken from the input clock to dll_clk. A replica bench of each pair is not built yet.
   * - DR9
     - The line's tail current follows vdd, so 20 mV of ripple gives 11 ps and the loop can't follow.
     - serious
     - line_bias servos vbn through a replica half-cell, and the DAC sources are cascoded.
     - The line's supply sensitivity is measured in its block bench. The ripple row of the model is not built yet.
   * - DR10
     - A full-impedance replica input network costs 1 mW and pushes lock power past 3 mW.
     - serious
     - The replica branch is scaled in impedance by 4.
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
     - Not built yet. The start-up search is listed as pending with this rule.
   * - R2.4
     - The splitter delays only the replica path, so dll_clk leads by the splitter's delay.
     - serious
     - Four copies of the splitter carry dll_clk, which matches the quarter-scale replica splitter at four times its load.
     - The loop bench takes static phase error from the input clock's source to dll_clk.
