vastdeskew datasheet
====================

vastdeskew is the read-path delay-locked loop of a DRAM device. You feed it the controller's differential clock (CK_t, CK_c) at 2.4 to 3.2 GHz, and it delivers ``dll_clk``, which clocks your read-data output path, so that data leaves the pin aligned with the controller's clock edge. The loop holds the receiver, the delay line and the output path at a whole number of clock periods, keeps its code through standby, and relocks within 64 cycles after it. It is designed on the ASAP7 predictive FinFET models for one supply of 0.7 V plus or minus 5% over 0 to 100 C.

The delay line is a chain of 34 differential diff-amp cells with replica-biased PMOS loads. A 10-bit segmented current-steering DAC (six binary LSBs and fifteen thermometer units of 64 LSBs above a fixed leg of 896 LSBs) sets the cells' tail current over a 2.14:1 span, so the delay falls as the code rises. A replica of the receiver and the output path closes the loop, an arbiter compares the reference and feedback edges, and the controller (``rtl/dll_ctrl.sv``), clocked at a quarter of the input clock, moves the code.

The line's current and load follow the devices rather than the ideal passives. Each cell output is loaded by a MOS gate, and bias_ref's core resistor is a stack of triode devices. bias_ref's output gate line and the DAC's cascode gate line are filtered below 100 kHz, each capacitor on the rail of the driven devices' sources, so a supply step leaves the DAC's current where it was. A timer that counts from the start of the supply ramp holds both filters bypassed for about 170 and 240 ns (the DAC's also after a long standby), so they do not slow the start after a 10 ns ramp. After a slower ramp the timer runs out before the supply is up and the filters settle over microseconds, so ``rst_n`` must then stay low for 25 us after the supply is up. In standby line_bias opens its vbp loop and vbp stays on its capacitor to vdd.

.. code-block:: text

    CK_t/CK_c --Rs,Cpad--> clk_rx ==> delay_line ==> d2s --> out_drv --> 4 x splitter --> dll_clk (30 fF)
                             |            ^ vbn,vbp   |
                             |            |           +--> d2s_r --> drv_r --> splitter --> pad_emu --> clk_rx_r --> d2s_fb --fb--+
                             v            |                                                                                      |
                           d2s_ref --ref--|----------------------------------> arbiter_pd <----------------------------------------+
                             |            |                                       | late
                             +--> buffer --> div4 --upd_clk--> dll_ctrl --bin[5:0], therm[14:0]--> dac --Idac--> line_bias
                                                                 ^ rst_n, stby, registers               ^
                                                    bias_ref (always on) -------------------------------+

Pins
----

============================  =========  =========================================================================
Pin                           Direction  Function
============================  =========  =========================================================================
CK_t, CK_c                    in         Input clock, 2.4 to 3.2 GHz, each side swinging 0.3 V below vdd, driven through 50 ohm.
                                         The static phase error below holds for 30 ps 20 to 80% edges at the 50 ohm source, and a
                                         faster edge leaves dll_clk earlier.
dll_clk                       out        Output clock, CMOS, for a load of 30 fF
rst_n                         in         Asynchronous reset, active low. Release it with the input clock running, once the supply is
                                         up after a 10 ns ramp, or 25 us after the supply is up after a slower ramp (Power-up).
stby                          in         Standby request, synchronized to upd_clk inside the controller
upd_clk                       out        Update clock, the input clock divided by 4. The register bus is sampled on its rising edge.
reg_addr[2:0]                 in         Register address
reg_wdata[7:0], reg_we        in         Write data and write enable
reg_re, reg_rdata[7:0]        in, out    Read enable and read data
lock                          out        Lock, asserted at the second reversal after a search or a warm start
asleep                        out        Asserted once standby entry has ended
code[9:0]                     out        Present DAC code
vdd, vss                      supply     0.7 V plus or minus 5%
============================  =========  =========================================================================

Registers
---------

=======  ==========  =====================================================  ==========================================================================  ==========
Address  Name        Bits                                                   Meaning                                                                     Reset
=======  ==========  =====================================================  ==========================================================================  ==========
0        CTRL        upd_div[1:0], search_wait[3:2], preset_go[4],          Act on every 2^upd_div-th update; hold each coarse code L+1+search_wait     0, 2, 0, 0
                     restart[5]                                             updates; a write with preset_go starts the warm start from PRESET; a
                                                                            write with restart reruns the start-up search
1        LOCKWIN     win[3:0], lol_codes[7:4]                               Agreeing decisions needed to step in lock; one-way steps in lock since      5, 8
                                                                            the last reversal that flag loss of lock
2, 3     PRESET      code[7:0] at 2, code[9:8] at 3                         Code loaded by preset_go                                                    1023
4        STATUS      lock[0], lol[1], search_fail[2], asleep[3],            lol and search_fail are sticky and clear when STATUS is read                0
                     state[6:4]
5, 6     CODE        code[7:0] at 5, code[9:8] at 6                         Present code. A read of address 5 holds the upper bits for the read of 6.   1023
=======  ==========  =====================================================  ==========================================================================  ==========

=============  ==========================================
STATUS.state   State
=============  ==========================================
0              Coarse search
1              One-code steps to the second reversal
2              Lock
3              Warm start from PRESET
4              Relock after standby
5, 6           Standby entry and sleep
=============  ==========================================

The controller's parameters are set when you build it:

============  =======  =======================================================================================
Parameter     Default  Meaning
============  =======  =======================================================================================
LATENCY       2        Loop latency L in updates, the decisions discarded after each code change
WARM_STEP     2        Code step of the relock after standby, up to its first reversal
PRESET_STEP   8        Code step of the warm start from PRESET, up to its first reversal
PRESET_RESET  1023     Reset value of PRESET
START_WARM    0        When set, the controller leaves reset in the warm start at PRESET_RESET
============  =======  =======================================================================================

Keep LATENCY at 2. The lock point lies at three periods of 3.2 GHz and at two or three periods of 2.4 GHz at every corner, and the DAC and line settle within about 1.8 ns of a code change, so the second decision after a change already reads the new code.

Operation
---------

Power-up
   bias_ref is always on and needs no enable. After a 10 ns supply ramp its output reaches 1% of its final value within 36 to 79 ns, and the line's current and swing within 129 ns (ff), 176 ns (tt) and 170 ns (ss) (power-up ramp of the bias chain in the sign-off run of commit d5c3233, schematic), and 228 ns with slow devices at 0 C (power-up ramp while designing on commit a108172). Until then the search's decisions read late, so after a 10 ns ramp hold ``rst_n`` low through the ramp and release it once the supply is up. The cold-lock figures below count from that release with the measured bias start.

   The power-up timer charges from vdd, so it counts from the start of the ramp. After a ramp longer than the timer it runs out before the supply is up, and bias_ref's filtered output gate line then settles at its own rate. After a supply ramp slower than 10 ns, hold ``rst_n`` low for 25 us after the supply is up. With a 10 us ramp the line's current and swing came within 1% of their final values 21.0 us after the ramp at ss and 21.9 us with slow devices at 0 C, where the DAC's current ended the ramp at 1% of its final value, so the filter started from almost nothing (the power-up ramp of the bias chain with a 10 us ramp, 50 us after it and a 0.5 ns ceiling on the time step, commit 784b43a, schematic).

Cold lock
   After reset the controller holds code 1023, full current and the shortest delay, and searches down in coarse steps of 16 codes. Each coarse code is held for L+1+search_wait updates, its first L+1 decisions are discarded, and the majority of the rest judges it early or late. A lock point is accepted where three clear early coarse codes are followed by a late one, which marks zero phase error, and rejected when it lies within 48 codes of code 1023, so the loop never locks against the top rail. The loop then steps one code per decision and asserts ``lock`` at the second reversal. Cold lock takes at most 2048 input cycles at 2.4 GHz.

Tracking
   In lock the code moves one step after ``win`` agreeing decisions, and the L decisions still in flight after each step are discarded, so alternating decisions hold the code. The loop follows a slow drift of the delay up to the rails of the code range. A code at a rail with ``win`` decisions pushing past it, or ``lol_codes`` one-way steps since the last reversal, sets ``lol`` in STATUS and reruns the search. The tracking range left after lock at each corner is given below.

Warm start
   Write PRESET, then CTRL with preset_go, and the loop steps eight codes per decision from PRESET to its first reversal, sets the midpoint of the last two judged codes and then steps one code per decision to the second reversal. A preset 60 ps from the lock point locks in 22 to 31 updates at 3.2 GHz (loop bench of the sign-off run, schematic).

Standby and relock
   Raise ``stby`` while the loop is locked. The controller closes the output gate first, so ``dll_clk`` stops low without a runt, waits four updates, switches off the DAC current, the line and the converters other than the reference converter, and asserts ``asleep`` last. The update clock then stops after a whole high phase, and the code is held. bias_ref, the DAC's source gates and the reference path stay biased. When you lower ``stby`` the wake domain starts at once, the blocks switch back on, and the loop steps two codes per decision to its first reversal, sets the midpoint and asserts ``lock``. Relock after an 8-code drift takes at most 64 cycles at 3.2 GHz. If lock has not returned within 64 updates, or the loop was not locked when standby began, the full search runs.

Search failure
   If code 0 is judged without an accepted lock point, which happens when the line's range can't reach a whole number of periods, the controller sets ``search_fail`` in STATUS and starts the search again from code 1023. search_fail stays set until you read STATUS. ``lock`` is never asserted on a failed search.

Results
-------

Every figure below comes from the sign-off run of commit d5c3233 (``signoff run`` inside ``.ci/run`` on a fresh clone), except the column at 0.3 fF, which comes from ``make wireload`` on commit 20203e9, before the bias chain was rebuilt, and was not run again. "Schematic" means transistors with estimated wire loads, and "model" the loop model fitted to the same run's transistor benches. A row marked "not met" is listed among the open items with its reason.

.. list-table::
   :header-rows: 1
   :widths: 22 10 30 8 18 12

   * - Row
     - Limit
     - Figure
     - Corners
     - At 0.3 fF
     - Source
   * - Lock on transistors from a preset 60 ps from lock, 3.2 GHz, worst mismatch seed
     - locks
     - locked at every corner, judged over 16 updates in lock
     - tt, ss, ff
     - locked at every corner
     - schematic, controller in Icarus Verilog
   * - Static phase error, fixed-seed arbiter and replica offsets, worst of five seeds
     - 8 ps
     - 5.79 ps early (tt, seed 4), 6.64 ps early (ss, seed 4), 5.72 ps early (ff, seed 4), with 30 ps 20 to 80% edges on CK_t and CK_c at the 50 ohm source; a faster edge leaves dll_clk earlier
     - tt, ss, ff
     - not met: 10.23, 10.80 and 10.59 ps
     - schematic
   * - Deterministic jitter
     - 10 ps pp
     - 1.36 (tt), 0.47 (ss), 0.89 (ff) ps pp
     - tt, ss, ff
     - 0.90, 0.55 and 2.32 ps pp
     - schematic
   * - Power in lock, 3.2 GHz
     - 3 mW
     - 2.94 mW (2.55 mW analog, 393 uW controller)
     - tt
     - not met: 3.06 mW
     - schematic and routed netlist
   * - Model against transistors, code trajectory after the preset
     - 20%
     - 7.96% (tt), 4.33% (ss), 5.36% (ff)
     - tt, ss, ff
     - 6.32, 4.01 and 5.27%
     - model and schematic
   * - Output duty cycle, five mismatch seeds of converter and drivers, 2.4 and 3.2 GHz
     - 47 to 53%
     - 51.38% (tt), 48.53% (ss), 51.11% (ff), duty bench of commit 708211d
     - tt, ss, ff
     - 51.67, 51.71 and 51.23%
     - schematic
   * - Power in standby
     - 150 uW
     - 82.0 uW (69.6 uW at ss and 103.2 uW at ff)
     - tt
     - 55.7 uW
     - schematic
   * - Runt pulses through standby entry and exit
     - 0
     - 0 on ``dll_clk`` and ``upd_clk``, held code kept
     - tt, ss, ff
     - 0
     - schematic, controller in Icarus Verilog
   * - Random jitter, 3.2 GHz, 1 MHz to 1.6 GHz
     - 1.0 ps rms
     - not met: 3.13 ps rms, 2.89 ps of it from the bias nets vbn and vbp
     - tt
     - 3.38 ps rms
     - schematic, an estimate from ``.noise`` and kicked sensitivities
   * - Line range
     - 460 ps at ff
     - 683.5 ps (ff), 667.0 ps (tt), 561.2 ps (ss)
     - ff
     - 541 ps
     - schematic
   * - Code step with five DAC mismatch seeds
     - 6 ps at ss
     - 2.59 ps
     - ss
     - 1.64 ps
     - schematic
   * - Cold lock at 2.4 GHz, worst of 22 start phases
     - 2048 cycles
     - 1280 (tt), 1364 (ss), 1192 (ff), from power-up with the measured bias start of 176, 170 and 129 ns
     - tt, ss, ff
     - 1212, 1308 and 1240
     - model
   * - Relock after an 8-code drift in standby
     - 64 cycles
     - 50 (tt), 50 (ss), 50 (ff); on transistors from wake 49.5, 49.6 and 53.4
     - tt, ss, ff
     - 50, 50 and 46
     - model, and schematic
   * - Added jitter for 20 mV of 10 MHz supply ripple
     - 10 ps pp
     - 0.90 (tt), 6.05 (ss), 1.05 (ff) ps, lock held
     - tt, ss, ff
     - 19.1, 21.0 and 17.8 ps
     - model
   * - Controller cases around the loop model
     - 0 failures
     - 0 of 44
     - none
     - not run
     - RTL and model
   * - Controller outputs unknown after reset
     - 0
     - 0
     - none
     - not run
     - RTL
   * - Controller setup and hold slack, slow and fast libraries, 5% derate
     - 0 ns or more
     - setup 0.016 ns (slow library), hold 0.023 ns (fast library)
     - slow, fast
     - not run
     - routed layout of the controller
   * - Routing violations of the controller
     - 0
     - 0
     - none
     - not run
     - routed layout of the controller

Wire load and corner crossings
------------------------------

No analog block is drawn on ASAP7, so every schematic carries an estimated 0.15 fF on each local net, and ``make wireload`` runs every bench again at 0.3 fF. At the doubled load the static phase error exceeds its 8 ps limit at every corner and the lock power exceeds 3 mW at tt, because the replica branch, at a quarter of the main path's width and current, slows about four times as much as the main path. Every other row holds. The column "At 0.3 fF" above gives each row's figure there, from the bias chain before it was rebuilt, and the report Doubled wire load gives every row at every corner with the margin's change.

The shortest benches also ran once at the crossings of the corners (slow devices at 0 C, fast devices at 100 C and 0.665 V, and the passives at the opposite end of their spread from the devices), on commit 6d180a7 (schematic). With fast devices hot at low supply and with the passives against the devices every row of the duty, standby and model benches holds: the line's range reads 492.8 ps hot at low supply, where it read 412 ps before the fixed leg was cut to 896 LSB, and 568.0 and 674.7 ps with the passives against the devices, and cold lock takes 1116 to 1332 cycles. With slow devices at 0 C the top starts from a power-up ramp of the whole top, standby passes (0 runts, relock 25.6 cycles) and the duty cycle reads 52.24% (commit 9f916f0), but the model bench reads no row there, because at code 0 and 3.2 GHz the line's swing stops short of full and its delay wanders by about 9 ps for as long as it runs. The line's range with a 2.4 GHz clock, the frequency at which the loop needs all of it, reads 886.0 ps there, and 518.9, 623.1 and 718.8 ps at the other three crossings (commit 9f916f0, from each model bench's operating point), so every crossing holds more than the 440 ps that a 2.4 GHz period needs and no range band is built. The report Corner crossings gives each crossing's rows, failures too.

Tracking range
--------------

.. include:: tracking_range.rst

Toward code 0 the loop can add the delay given, and toward code 1023 take away the delay given, before the code reaches a rail and ``lol`` is set.

Plots
-----

.. figure:: tuning_curves.png

   Line delay against code at the three corners (model bench of the sign-off run, schematic).

.. figure:: lock_transient.png

   Code and phase error of the tt closed loop from its preset (loop bench of the sign-off run, schematic, controller in Icarus Verilog).

.. figure:: noise_by_source.png

   Random jitter by source at tt, an estimate from ``.noise`` and simulated impulse sensitivities (noise bench in the sign-off run of commit d5c3233, 3.13 ps rms, schematic).

.. figure:: controller_layout.png

   The controller routed by the stock OpenROAD flow on asap7, drawn from the flow's own database (``doc/controller_layout.py``).
