Design review
=============

The plan of the receiver was reviewed before any design work by reviewers who had no part in it and were given only the specification, the locked limits and the plan. They worked concrete cases through it by hand calculation with the SKY130 model files, without simulation, and reported only faults that they could show. A second reading of the plan and the specification, also without simulation, added the cases S1 and S2. The plan was fixed as the table says, and no limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - With the main R_F and a quarter of g_m1 the replica's transimpedance is 0.93 of the main's, so the 7.9 uA threshold acts as about 7.3 uA. Together with the one-sided search residual of up to 1 LSB the trip point sits about 1.06 uA low at ss_hot before any mismatch.
     - serious
     - The replica's R_F is R_F + 3/g_m1. A half-LSB (0.25 uA) sink enters ref_in with the threshold, so the search residual is centred to +-0.25 uA.
     - ``tia`` prints replica_zt_ratio at every corner. ``cal`` holds residual_ua over 8 seeds at the four corners.
   * - R2
     - A 1 MOhm shunt across the ith source moves the pin current by V_GS/1 MOhm (0.5 to 1.4 uA), so a perfect receiver fails the residual offset against the nominal 7.9 uA.
     - serious
     - ith and ibias come from sources with 100 MOhm across them. The residual is referred to the ith current measured through a 0 V source at the pin.
     - ``cal`` and ``prbs_low``
   * - R3
     - The FSM's bit counter fixes the recalibration time whatever the comparator decides, so a reset row could never fail, and a recalibration with data running ends at a random code.
     - serious
     - The reset cases run inside ``prbs`` with the photodiode dark. recal_cycles is printed only when the new code equals the first within 1 LSB, a 32-bit segment after it decodes without error, and a calibration interrupted by reset completes.
     - ``prbs`` (cal_reset at every corner)
   * - R4
     - Even with an ideal amplifier the first plan's loop gave 191 MHz at typical and 124 MHz at ss_hot with the 100 Ohm photodiode resistance, and an active inductor sized by the rule on the output node alone acts near 2.5 GHz.
     - serious
     - A0 is raised to 12 to 17 by running ML at 50 to 100 uA with a bleed source for the rest of M1's current. R_g (C_gs + C_x) is raised towards 1 ns so the inductive load acts in band. R_g's noise is counted.
     - ``tia`` (bandwidth, peaking, droop_db) and ``stability`` at every corner
   * - R5
     - ML's body effect and M1's output conductance leave A0 at 5.4 to 6.1, and the transimpedance at ff_cold at 66.0 dBohm with no margin.
     - serious
     - ML sits in an isolated p-well over deep n-well with its body at its source, at low current. M1 runs at about 20 mS with R_F of about 3.2 kOhm.
     - ``tia`` (transimpedance at ff_cold)
   * - R6
     - With a standard-threshold M1 and ML's body at vss, vb = V_GS1 + V_GS,L needs 1.86 V at ss_cold, above the supply, so ML starves.
     - serious
     - M1 and ML are nfet_01v8_lvt, ML's body is at ``out``. The stack needs about 1.5 V at ss_cold, and vb's PMOS source keeps at least 0.2 V.
     - ``headroom`` at every corner
   * - m1
     - At ss_cold the pfet_01v8_lvt followers shift by 0.70 to 0.75 V, so at 0.8 V input their current sources keep only 0.16 to 0.21 V.
     - minor
     - The shift is 0.45 to 0.5 V at typical, and the follower sources take a low-overdrive gate voltage made inside la_input.
     - ``headroom`` at every corner
   * - m2
     - Small followers make la_input's offset about 4 uA sigma, so the +-16 uA range covers only 3 sigma.
     - minor
     - Each follower has at least 40 um2 of gate. Their load on out and ref_out is counted in the TIA pole and the replica's phase margin.
     - ``cal`` (untrimmed_ua over 8 seeds) and ``stability``
   * - m3
     - A model fitted to the same AC response that gives the bandwidth agrees by construction, so the model's row could not fail.
     - minor
     - The model is fitted per block (TIA open loop, each limiter stage) and its chain bandwidth is compared with the transistors'.
     - ``model``, not built yet (listed in ``signoff/pending``)
   * - m4
     - The noise budget left out R_g and the undecoupled bias lines, and understated la_input.
     - minor
     - R_g and the bias lines are in the budget, and pbias and nbias are decoupled by MIM capacitors.
     - ``noise`` at every corner
   * - m5
     - A transient calibration for every mismatch sample and a separate reset bench would take CI to about an hour on 8 cores.
     - minor
     - ``cal`` is a DC trim search in one ngspice run per sample, and the reset cases run inside ``prbs``.
     - CPU time of each bench, in the README's results
   * - S1
     - ``prbs`` runs without mismatch, so its offset is near zero and the search is never tested. With the code bus reversed between FSM and DAC the trials reach the DAC as 1, 3, 7, 15, 31, 63, the DAC ends at 31, data still decodes and every row passes. Slow DAC settling hides the same way.
     - serious
     - ``prbs`` adds a dark offset current of 3.3 uA at the photodiode, stepped to -5.3 uA inside the last reset. The receiver's own offset adds to it (about -1 uA at the cold corners, read from the codes), and the transient can't measure it alone, so each code is judged by the own offset that it implies: the three calibrations that finish must read it within 1 uA of each other. A reversed bus reads 8.6 uA apart. The cycle figures are printed only when they agree.
     - ``prbs`` (cal_cycles, cal_reset and the project's own row cal_tracking), and ``tests/test_prbs_figures.py`` with the reversed bus
   * - S2
     - The noise was taken at out - ref_out, where la_input is only a load, so its noise was left out of the figure.
     - serious
     - ``noise`` takes its output at the limiter's differential output with the photocurrent set to balance the limiter, and refers it to the photocurrent.
     - ``noise`` at every corner

Review of the drawn core
------------------------

The plan's sections on corners, the drawn core, and the model and logic were reviewed once more before any layout, by one reviewer who had only the specification, the plan, the first review, the tool notes and the receiver as built on the schematic. The reviewer worked by reading and hand calculation with the kit's Magic generators and the sign-off tool's help, without simulation. The plan carries each fix, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - ``headroom`` read its margins from device names inside the cells. Extraction renumbers devices and splits them per finger, so the names vanish and the met headroom rows lose their figures at the first layout.
     - serious
     - ``headroom`` is a command bench (``ortiva.headroom``) that finds each device in ``$SIGNOFF_NETLIST`` by its gate and channel nets, takes a device's worst finger, and skips devices whose terminals share one net.
     - ``headroom`` at every corner on the extracted core, and ``tests/test_headroom.py`` on the small netlist ``tests/cases/headroom_cells.spice``
   * - L2
     - With the drawn cells extracted a ``cal`` sample would take about three minutes of CPU against a one-minute budget.
     - serious
     - ``cal`` takes fewer DC points, with a budget of 2 minutes a sample on the extracted core. In this project the trip points are found by bisection of single operating points to 0.02 uA (ten points across 16 uA), because each DC point costs a gmin-stepped solve of about a second whether swept or not.
     - The CPU table in the README, and CI's wall time
   * - L3
     - The ``model`` bench refits every block from the same netlists, so a circuit slip moves the model and the transistors together and the second circuit fault fails no row.
     - serious
     - The model prints its own chain bandwidth under an own row of at least 180 MHz, and the second circuit fault aims at it.
     - The own row model_chain_bandwidth of the ``model`` bench at every corner, and the planted fault ``tests/faults/la_stage_pair_width.patch`` (the la_stage pair typed ten times too wide), which the sign-off run must see fail that row. In the fault check of the sign-off run of the Results (README) the model's chain read 104 to 134 MHz over the four corners, and the transistors' 93 to 126 MHz.
   * - L4
     - C_D was one 31.5 um MIM square, which the kit's generator clamps to 30 um with only a message, and LVS compares w and l within 1 %.
     - serious
     - C_D is four 15.75 um units in the schematic and the layout.
     - LVS of tia_pair in ``signoff run signoff/tia_pair.toml``, and replica_zt_ratio in ``tia``
   * - l1
     - The kit's mismatch model has no position, so no offset row can show a common-centroid placement.
     - minor
     - An own test reads the built layouts and checks that the gate centroids coincide: the main and replica units of the M1 and MB rows, the two halves of the la_input pair and of its follower sources, and each DAC bit against the array's centre (bit 0, a single unit, with the core dummy opposite it). la_input's own rows are its gain and bandwidth.
     - ``tests/test_centroids.py``, with the planted misplacement ``tests/faults/tia_pair_replica_slot.patch``, which it must catch
   * - l2
     - Dropping every wire estimate of a drawn cell would also drop the estimates of the wires between cells.
     - minor
     - Only estimates of wiring inside a drawn cell leave. The netlist levels held none, so every estimate in ``netlist/frontend.spice`` and ``netlist/limiter.spice`` stands for a wire between cells and stays.
     - A reading of ``netlist/*.spice`` for this change
   * - l3
     - The own ``headroom`` row was held at 0 mV, so 26.8 mV at ss_cold passed.
     - minor
     - The own row holds 100 mV. The pbias diode runs at half its former density and la_input's tail has its own low-overdrive diode.
     - ``headroom`` at every corner, and at the crossings (``make crossings``, recorded in ``doc/crossings.rst``)
   * - l4
     - LVS drops a dummy only when its terminals share one net, so a dummy with its gate on a bias line shows as an extra device.
     - minor
     - Every dummy of the three drawn cells has its terminals on one net.
     - LVS of each drawn cell
   * - l5
     - With the threshold on and no light the limiter is saturated, so a chain bandwidth taken there means nothing.
     - minor
     - The model bench takes the chain bandwidth with the limiter balanced at its trip point.
     - ``model`` at every corner: the photocurrent is bisected to 2 nA until the limiter's outputs cross, every block is simulated and fitted at that operating point, and the model is stepped from its own trip point.

Review of the landed receiver
-----------------------------

The signed-off receiver was read by three reviewers side by side (layout and extraction; model, FSM and flow; circuits and benches), each with the project, its CI run and the kit. They ran it against cases that the project's benches do not hold: the extracted core at the crossings, long and varied PRBS9 patterns, unseen mismatch seeds, and a calibration at one temperature read at another. The fixes below went into the receiver as the table says, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - T1
     - Calibrated at 27 C and read at -40 C with the code held, the extracted core's trip point moved by +0.48 to +0.73 uA on every seed tried, and one seed read 1.013 uA. The DAC's 0.5/6 sinks mirrored a reference of another geometry and its 16 uA source mirrored pbias, so code 32 was zero and the step 0.5 uA only at typical (the ``prbs`` probe read 0.446 uA at ss and 0.562 uA at ff_cold). The same corner shift was the larger part of the spread of the offset before trim, which the README had put down to per-finger mismatch draws.
     - serious
     - The DAC is ratiometric to one 0.5/6 unit: a local reference diode MR of 40 units takes 20 uA from ``unit_source``, every sink is a copy of the unit, and MS is a PMOS mirror fed by 32 units (MF), so the step holds within 4 % over corners and 1 % over temperature. ``unit_source`` copies ibias with two series pairs of MREF's unit and returns it through a 9:10 low-Vt PMOS mirror, because a copy of the pbias unit read the step 7 % low and 3 % higher at 85 C than at -40 C. The threshold's half-LSB sink is two units in series on the same gate, and its mirror of ith is at L = 8 um. ``cal`` holds the code it found and finds the trip point again at the far end of the temperature range in the same ngspice run. The README's account of the offset before trim is corrected.
     - The own row residual_offset_over_temperature of ``cal`` (8 seeds at the four corners, worst 0.65 uA at ff_cold in the run of the README's Results), the ``prbs`` probe's dac_lsb_ua (0.490 to 0.509 uA over the corners in the same run), and the DAC's own rows in ``signoff/dac.toml``
   * - T2
     - ``cal`` compares the limiter's outputs with an ideal comparison and holds the StrongARM idle, so the comparator's own offset was in no row.
     - serious
     - A transient bench of the StrongARM, driven by the last la_stage and loaded by the buffer, ramps its input slowly and reads the input difference between the last low and the first high decision. The input pair grew from 4/0.15 to 16/0.5 and the latch to L = 0.3 when the first run read up to 17.5 mV at ss_cold.
     - The own row comparator_offset of ``strongarm_offset`` (8 seeds at the four corners, worst 4.59 mV at ss_hot in the run of the README's Results)
   * - T3
     - ``powerup`` drove the FSM's outputs and the clock at 1.8 V from t = 0 while vdd ramped, and ibias and ith came from ideal sources that held their pins at 0.70 and 0.46 V with 18 mV of supply, so its rows tested a release on a settled supply.
     - serious
     - Every FSM output reaches the receiver through two inverters on vdd (``netlist/cal_fsm_cosim.spice``), the bench starts the clock once vdd is up, and ibias and ith come from PMOS mirrors on vdd whose references draw current only while their diodes can carry it (``benches/include/bias_mirrors.sp``).
     - The ``powerup`` rows at every corner
   * - T4
     - out_buffer's input pair sat 18 mV above saturation at ss_cold at the limiter's balance point, and its PMOS mirror left a slicer offset of about 0.11 uA outside the calibration loop. ``headroom`` judged only bias, tia_pair, threshold, dac and la_input, and only dark at code 63.
     - serious
     - out_buffer was redesigned as an lvt pair loaded by an lvt PMOS diode on each side, which loads both sides alike and holds the tail up while the limiter clips, with 1:1 copies that pull the output node up and down. MS and MSD have four fingers each, so that MF keeps 100 mV at ss_cold. ``headroom`` now judges every saturated device of bias, unit_source, tia_pair, threshold, dac, la_input, both la_stage cells and out_buffer at code 63, dark and at the limiter's balance point, and reads every device of strongarm and done_buffer to check that none conducts in saturation at either point.
     - ``headroom`` at every corner: 137.3 mV at ss_cold in the run of the README's Results, on la_input's follower sources at the balance point
   * - T5
     - ``model/fsm_tb.sv`` accepted in-range codes within 1 LSB and any latency up to 16 cycles, so a search that never decides the LSB failed only an out-of-range case and a one-flop synchroniser passed with 0 failures.
     - serious
     - The bench computes each case's code by successive approximation from the model's DC balance, compares every final code exactly, checks the trial code after every cycle of the search and of the interrupted searches, and requires exactly 9 cycles with busy falling on done's edge. Both mutants are planted.
     - ``fsm`` with the faults ``tests/faults/lsb_never_decided.patch`` (59 failures when run by hand on the model) and ``tests/faults/one_flop_sync.patch`` (45 failures)
   * - T6
     - The model's replica pick-up was fitted from the chain's own closed-loop AC, the response that bw_error_pct compares with. Without it the model read 11.1 % low at tt and 12.1 % at ss_hot.
     - serious
     - The pick-up is fitted from a deck of its own, the front end at the chain's balance loaded by la_input alone, and the TIA's open-loop deck carries the same load. Both must sit within 1 mV of the chain's operating point. The model's equations were left as they were, because with both decks loaded alike the model reads within 1.4 % of the chain at every corner.
     - ``model`` bw_error_pct at every corner, with the la_stage fault still failing the model's own chain bandwidth
   * - T7
     - la_input's shift nodes carried about 50 fF of wiring each (96 um shift buses along a 1 x 9 source row, two gate tracks, a gate column over each follower), so it reached 529 MHz drawn at ss_hot against 660 MHz with that wiring removed. Its tail reference MTD was the bare end finger of MT, and MPT sat 27 um from MD.
     - serious for its own row
     - The current sources were redrawn as a cross-coupled quad about MD and MPT with short shift buses, each pair gate has one track, the gate columns run on the followers' inner sides, MTD sits at the centre of MT's row between dummy fingers, and MPT beside MD. The cell reaches 546 MHz at ss_hot. A trial with the shift wiring replaced by the devices' own extracted capacitance reaches 595 MHz, so the row stays unmet after seven recorded attempts, in ``signoff/pending``.
     - la_input's own bandwidth row in ``signoff/la_input.toml``
   * - t1
     - The DAC's two PMOS dummies were tied to vss, so Magic booked the vss tap (427 um2) as a 0.3 pF junction between vss and vdd.
     - minor
     - The redrawn DAC ties every PMOS dummy's terminals to vdd.
     - LVS and extraction of dac
   * - t2
     - ``noise.sp`` bisected without checking that a crossing exists.
     - minor
     - It reads the limiter at 16 uA as well, and without a crossing it runs no noise analysis and prints no figure.
     - ``noise``
   * - t3
     - A pyflakes wheel had been committed at the project's root.
     - minor
     - Removed.
     - The tree

Review of the modes plan
------------------------

The plan's sections on background tracking and the second photodiode range were reviewed before any design work by one reviewer who had only the specification and the plan, working by reading and hand calculation. The plan carries every fix below, and no limit was eased. B3 and B5 are answered by the tracking mode (the pin ``track``), B1 and B2 by the second range (the pin ``range``), and B4 by both.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - B1
     - A range change while decoding restarted the search with the light on. On a one, 31.6 - 15.5 uA stays positive at every code, so every trial bit is kept and the code lands at 32 plus a random 0 to 31, with data stuck at 0 and no tracking pair ever completing.
     - serious
     - ``cal_fsm`` passes ``range`` through two synchronising flip-flops and keeps the range in which the calibration started. A change against it drops done at the next edge and holds the code until rst_n, which you pulse with the input dark. The FSM never starts a search by itself.
     - ``range_switch`` at every corner: rows range_change_done_drop (cal_done low by the third rising edge), range_change_code_held (no code step until rst_n), range2_cal_cycles and range2_decode after the dark reset. The ``fsm`` bench checks that a range change alone never moves the code, on the model and on the directly driven FSM, in every state of a calibration, and with tracking on; the planted fault ``range_change_ignored`` must fail it.
   * - B2
     - With an equal resistor switched across R_F + 3/g_m1 in the replica, its transimpedance in the second range would be 1475 against the main's 1550 Ohm (0.952), a trip error of -0.53 to -1.00 uA before mismatch. The switch gate at vdd has only about 0.35 V of overdrive at ss_cold for a regular device.
     - serious
     - ``tia_pair`` switches RF2 across RF and RFR2 across RFR, each through a 40/0.15 um lvt NMOS at the gate end (48 Ohm at ss_cold, 68 Ohm at ss_hot, about 2 % of R_F), and the replica's 3/g_m1 is RSR, 127 Ohm in series outside its switched pair.
     - ``tia`` rows replica_zt_ratio and range2_replica_zt_ratio (within 1.5 %) at every corner, extracted. The ratio's spread over the corners (about 2 % in the second range) comes from 3/g_m1, which follows g_m1 while RSR does not. At the crossings, where the passives and the transistors move apart, it reads 0.954 to 1.020 in the second range and 0.983 to 1.018 in the first, outside 1.5 %, and is listed in ``signoff/pending`` (Crossings, section Results).
   * - B3
     - The power-up search nulls the offset at the last stage's output, but a tracker at la_input's output would null it there, so the first la_stage's own offset (2 to 4 mV sigma) would move the code by 0.2 to 0.37 uA sigma.
     - serious
     - ``track_stage`` taps the first la_stage's outputs (``netlist/limiter.spice``), so only the last la_stage and the buffer stay outside the loop.
     - The own row tracking_mismatch of ``cal`` at tt over its 8 seeds: with the threshold on and the photocurrent at the threshold, the code at which the first la_stage's outputs balance lies within 1 LSB of the code that the search found (0.11 to 0.61 LSB over the 8 seeds in the clean-clone run of commit ac7a901).
   * - B4
     - At the plan's budgets new mismatch transients would have added 190 to 220 CPU-minutes.
     - serious
     - The tracking mismatch case and the second range's residual are judged at DC inside ``cal``'s ngspice run for each seed, never as a transient. The new transients ``track`` and ``range_switch`` stated their budgets (15 and 4 CPU-minutes a corner) before their rows were written.
     - ``cal``; the README's run-time table and the whole run under ``/usr/bin/time``. ``cal`` runs the second range's search and trip after the first range's in each seed's ngspice run (row range2_residual_offset), and the second range's decode rows come from the one ``range_switch`` transient, which stated its budget of 4 CPU-minutes a corner. ``track`` misses its budget: 18.8 minutes a corner at reltol 1e-3 in the clean-clone run of commit ac7a901, and that whole run took 166.9 CPU-minutes against 150 (README, section Run time; ``signoff/pending``).
   * - B5
     - A one used just before a dark gap pairs with the first used zero inside it, so the code may step within the gap's first cycles; and a pair takes 5.3 cycles at a density of 1/2, so a code step takes about 4.3 us.
     - moderate
     - The gap rows allow one step early in the gap and none after it; ``track`` holds its dark-current step for 10 us of data.
     - ``track`` rows track_gap_once and track_gap_settled at every corner, and the tracking sequences of the ``fsm`` bench (dark input and steady light). The pytest cases of ``ortiva/prbs_figures.py`` check the gap's reading on made-up codes.

Two corrections to B5 came out of building it. First, the gap row counts from the gap's fifth rising edge, not its third: the zero that completes the last pair is taken at the gap's first or second falling edge, as chop allows, and passes the class's two synchronising flip-flops before it is used, so the step it causes can show up to the fifth rising edge of the gap (``GAP_SETTLE_EDGES`` in ``ortiva/prbs_figures.py``). Second, 4.3 us a step is the time once L has settled and every pair is decisive. The model with the tt fit reads 5 to 7 cycles a pair and the first pair about 14 cycles after tracking starts, so two steps take 8.8 to 10.3 us, and the transistor runs are about 1 us slower still. The bench's 10 us of data therefore holds one step at every corner and not the two that its dark-current step asks for, and track_code_move stays unmet (Design failures, section Background tracking).
