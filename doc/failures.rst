Design failures
===============

Each failure met while building the receiver, with its cause and its fix. Figures are from the schematic, in the bench named, at the corner named, unless a layout is named.

TIA
---

ML skewed against its copy in ``bias``
   Cause: at L = 0.15 um the drain-induced barrier lowering of ML differs from that of its copy in ``bias``, whose drain sits at another voltage, so vb set the wrong current in ML.
   Fix: ML and its copy at L = 0.35 um.

vb out of headroom
   Cause: with ML at its first width, vb's PMOS source kept only 0.205 V at ss_cold, at the edge of the 0.2 V that the design holds there (datasheet, section Budgets).
   Fix: ML's width doubled, which lowers its V_GS; the ``headroom`` bench reads 264 mV on that source at ss_cold in the ``signoff run`` of 2026-12-22.

Replica transimpedance off by 2.3 % at ss_cold
   Cause: the replica's R_F of R_F + 3/g_m1 was worked from the typical g_m1; at ss_cold the ratio of the replica's transimpedance to the main's read 1.023.
   Fix: the replica's R_F trimmed to L = 13.25 um, which keeps replica_zt_ratio within 0.1 % at typical and 1.2 % at ss_cold (figures taken by hand with a 40 fF stand-in load).

``tia`` measures taken across plots
   Cause: the replica run is a second AC analysis, and a measure of the first was read from the second's plot.
   Fix: the main transimpedance is kept in a shell variable before the second analysis.

Droop measured past the -3 dB point
   Cause: the droop search ran to the end of the sweep and read the roll-off as droop.
   Fix: ``ortiva.bandwidth`` looks for droop only below the -3 dB frequency.

pbias sink 26.8 mV above saturation at ss_cold
   Cause: the pbias diode MPD was one 1 um unit at 20 uA, so its V_SG reached 1.54 V at ss_cold and left the NMOS that feeds it (MNP) 174 mV of V_DS.
   Fix: MPD is one 2 um unit at the same current, and MB, MBR, MBC and the DAC's source MS are doubled in width to keep their currents. ``headroom`` on the schematic, ``signoff sim`` of 2026-12-22, reads 143.9 mV on MNP at ss_cold and 293.7 mV at typical.

Limiter and comparator
----------------------

la_input tail 50.7 mV above saturation at ff, 85 C, 1.71 V
   Cause: the tail MT took its gate from nbias, whose overdrive grows with temperature (V_DSAT about 206 mV at that crossing), while the follower and pair V_GS fall at the fast hot corner and pull the tail node down to 257 mV.
   Fix: MT takes its gate from a local diode MTD at a quarter of nbias's current density, fed 10 uA from the follower mirror by MPT, and MT is 30 fingers of MTD at L = 0.5 um. ``headroom`` on the schematic at that crossing, ``signoff sim`` of 2026-12-22, reads 143.0 mV.

Model errors with folded nfets
   Cause: in the limiter cells, ``sky130_fd_pr__nfet_01v8`` instances with W = 4 and nf = 2 stopped ngspice with the model's "Dsub negative" and "Pclm" errors.
   Fix: those devices drawn as single fingers.

Follower sources unmatched
   Cause: the two la_input follower current sources had different finger counts from their diode, so their currents differed and added offset.
   Fix: the same finger width in the diode and both sources.

Follower threshold too high
   Cause: the la_input followers at L = 2 um had a high threshold, and their sources had too little V_SD left at ss_cold.
   Fix: the followers at L = 0.45 um, W = 120 um; the ``headroom`` bench holds their sources.

Comparator decisions at random
   Cause: at ngspice's default tolerances the StrongARM's regeneration from a balanced state went either way from step to step.
   Fix: ``reltol=1e-4`` for every simulation, in the sign-off configuration.

Comparator offset from its latch
   Cause: the NAND latch loaded one side of the StrongARM more than the other.
   Fix: both outputs buffered before the latch.

la_input bandwidth short
   Cause: the first la_input reached 736 MHz, short of its 800 MHz share of the limiter.
   Fix: load resistors and pair resized; in the limiter block benches run by hand at typical it reaches 783 MHz, still under its 800 MHz share while the whole limiter reaches 572 MHz. The share is one of the design's own budgets (datasheet, section Budgets), not a row of the specification.

out_buffer pair 18 mV above saturation at ss_cold
   Cause: at the limiter's balance point the buffer's input pair sat 18 mV above saturation at ss_cold under its PMOS mirror, and the mirror's one-sided load left a slicer offset of about 0.11 uA at the input, outside the calibration loop. ``headroom`` read no limiter device, so nothing showed it.
   Fix: an lvt PMOS diode on each side of the pair and 1:1 copies that pull the output node up and down. Every buffer device keeps 180 mV or more at every corner, and the buffer's own offset read by hand with a slow ramp of the photocurrent through the balance point is 11 nA or less (scratch decks, not part of the project).

out_buffer 175 ps slower with large copies
   Cause: a first redesign with 16/0.35 loads and an 8/0.5 fold added about 175 ps to the data latency in ``prbs``, because its output node slewed 0.1 mA into the drains of large copies.
   Fix: loads and copies at 6/0.35, lvt.

Fold copy 58 mV above saturation at ss_hot
   Cause: with the fold at 3/0.25, MO2 carried the whole tail into a small MN1 while dark and kept 58 mV at ss_hot.
   Fix: MN1 and MN2 at 5/0.2 in two fingers, which leaves MO2 181 mV.

Benches
-------

``.noise`` at the operating point
   Cause: the noise run's operating point stopped with "too many iterations" once the DC source was balanced.
   Fix: ``itl1=500 itl2=200`` for every simulation, and the photodiode source given ``ac 1``.

Headroom lines split by ngspice's notes
   Cause: once ``headroom`` read two operating points through a transient, ngspice's gmin-stepping notes on stderr landed inside the printed margin lines of the shared log, and the reader stopped on "cannot read the idle line".
   Fix: ngspice's stderr goes to a file of its own.

Differential measure syntax
   Cause: ``meas`` with ``vm(out,ref_out)`` is not ngspice syntax.
   Fix: the difference is formed with ``let`` first.

Slow balance sweep
   Cause: a 1601-point DC sweep to balance the limiter took two minutes.
   Fix: 0.1 uA steps, with the crossing interpolated by ``meas``.

Trim search lost its state
   Cause: in the ``cal`` deck every ``op`` and ``dc`` opens a new plot, so the code, the bit counter and the supply level held in the first plot were no longer found; and ``>`` in a ``let`` line is output redirection, not a comparison, so the kept bit read as a voltage.
   Fix: the search keeps its values in the const plot, copying from each analysis's plot by name, and compares with ``gt``. The ``cal`` run of 2026-12-22 at typical then found codes 29 to 36 over 8 seeds, with residual offsets of 0.01 to 0.37 uA.

Trim search ran with the photodiode lit
   Cause: the first bisection in ``cal`` left the photodiode source at its last trial current, where a sweep restores it, so the search that followed found code 48 where the sweep had found 33 at typical.
   Fix: the photodiode source is set back to zero before the search.

Plot names unexpanded in a condition
   Cause: in an ngspice ``if`` the form ``{$last}.side`` is not expanded and reads as a vector named with braces, so every bisection step warned and the figures were lost.
   Fix: each step copies the vector into the const plot with ``let`` first, and the condition reads the copy.

``noise`` read the wrong plot
   Cause: once the balance took many operating points, the integrated noise plot was no longer named noise2, and ``setplot noise2`` failed.
   Fix: the deck reads the integrated plot, which is the current one after the analysis.

done buffer PMOS drawn with drain and source swapped
   Cause: the first ``done_buffer`` schematic placed the drain label of each PMOS at its source pin, which the netlist showed as drain at vdd.
   Fix: the labels moved to the right pins before any bench ran.

Interrupted calibration accepted on any error
   Cause: the first ``prbs`` figures script counted the calibration cut by a reset as interrupted whenever the cycle count raised an error, so done left high through a reset would also have passed that case.
   Fix: ``ortiva.prbs_figures`` now requires done to stay low from that release until rst_n falls again, with a pytest case for each outcome.

Reset hold at power-up left unstated
   Cause: ``powerup`` releases rst_n only 1 us after a 1 us supply ramp, and the datasheet and README gave no hold time. Whole-receiver runs made outside the project's benches and not kept in it, with rst_n tied to vdd or released soon after the supply, let the search decide its upper bits while the bias was still settling, and the calibration ended on a wrong code with cal_done high.
   Fix: the datasheet's pin table and operating conditions and the README's port table ask for rst_n low for at least 1 us after vdd and ibias are up, and the power-up rows name the bench's release.

Drawn core
----------

Each failure below was met while drawing a cell in its Magic Tcl script and running ``signoff run signoff/NAME.toml`` on it.

R_F and R_FR 1.3 % long in LVS (tia_pair)
   Cause: the strips were given l = 12.86 and 13.41 um on the belief that Magic reports the drawn body, 0.16 um shorter than l. Magic reports the generator's l.
   Fix: each strip takes the schematic's length as its l.

MIM pad too close to a bottom plate (tia_pair, KLayout capm.2b_a)
   Cause: the metal3 pad of the ref_in via stack of C_D sat 0.4 um from a bottom plate, where 1.2 um is needed.
   Fix: the via stack moved down onto the ref_in bus.

Isolated gate-contact pads under minimum metal1 area (tia_pair, m1.6)
   Cause: the kit's generator leaves small gate-contact pads at the bottom of the 0.2 and 0.35 um devices.
   Fix: a metal1 bar across each unit's bottom pads, which lie on the gate net.

C_X via pads inside the capacitor's spacing (tia_pair, Magic capm.11)
   Cause: the via pads of the C_X and C_XR top plates sat within 1.34 um of the capacitor.
   Fix: the pads moved further out.

Via1 and via2 without metal enclosure (dac and la_input, via.5a and via2.4a)
   Cause: a 0.26 um via1 on the generator's 0.23 um contact strips and gate stubs, and a 0.28 um via2 on 0.26 um metal2 stubs, left edges bare (over 1,200 hits each in Magic).
   Fix: every via gets its own metal1 and metal2 landing pads, and the stubs are 0.28 um wide.

Via spacing on the dac's ground and n-tap lines (KLayout via.5a, via2.5)
   Cause: a via1 sat too close to the end of the n-tap's metal1 line, and a via1 from the ground line overlapped the via2 of the lowest switch row.
   Fix: the metal1 line runs past the via, and the switch rows moved up 1 um.

MS1 and MS2 sources reached vss only through the substrate (la_input, LVS)
   Cause: after the follower drain bus moved, the vss strap of MS1 and MS2 landed where the bus no longer was.
   Fix: the strap and its via moved onto the bus.

Current-source drains off their buses (la_input, LVS)
   Cause: with source and drain metal kept to opposite ends of each strip, the generator's drain setting lands on the even strips, which the script wires as sources.
   Fix: the two settings swapped.

la_input bandwidth lost to the shift nodes
   Cause: the first drawn la_input reached 469 MHz at ss_hot in ``la_input_ac`` against 695 MHz on the schematic. Removing all extracted capacitance gives back 698 MHz, and removing only that of shiftp and shiftn gives 657 MHz. Each shift node carries about 24 fF to vss (12 fF of it the follower's own n-well), 13 fF to pgate from the current-source drains, 9 fF to vdd, 7 fF to the other shift node and 6 fF to its input.
   Fix, in part: the followers lost their guard rings for a side tap, source and drain metal went to opposite ends of each strip, and the buses were thinned and spaced. That reached 529 MHz at ss_hot. Raising the follower current by scaling the current-source fingers of the extracted netlist by 1.5 and 2 (a trial outside the design, run by hand with ngspice at ss_hot) gave 578 and 617 MHz, still short of the own row's 625 MHz and at 100 to 200 uA more.
   Later attempts, at ss_hot in ``la_input_ac``: the current sources as a cross-coupled quad about MD and MPT with short shift buses over their own units (547 MHz), one gate track for each pair gate (548 MHz), the gate columns moved off the followers (546 MHz), and MTD at the centre of MT's row between dummy fingers with MPT beside MD (546 MHz, the drawn cell). The same trial on that cell's extracted netlist, with the shift nodes' wiring replaced by what the kit's devices hold when extracted alone (the follower wells and contact strips), reaches 595 MHz, so routing alone can't meet the row. It stays unmet in ``signoff/pending`` with 546 MHz.

Calibration codes read 1.10 uA apart at ff_cold (extracted core)
   Cause: the first ``signoff run`` with the three cells extracted ended the three calibrations of ``prbs`` at ff_cold on codes 35, 35 and 20. Read at the nominal 0.5 uA step these imply own offsets 1.10 uA apart, over the own row cal_tracking, but the drawn DAC's step at ff_cold is about 0.56 uA, and at that step the codes agree.
   Fix: ``prbs`` measures the DAC step in the same run with a second DAC and bias cell on their own supply, and ``ortiva.prbs_figures`` reads the codes at that step. The rerun at ff_cold reads 0.18 uA apart, and a reversed bus still fails at any step in pytest.

``cal`` and ``noise`` slow on the extracted core
   Cause: with the drawn cells extracted, a ``cal`` sample took 113 to 144 s against the 2-minute budget and ``noise`` took 593 s at typical. Every DC point of the receiver failed Newton's iterations (up to itl1 = 500 of them) and fell back to gmin stepping, so each point cost 1 to 4 s, and the decks used about 75 and 160 points.
   Fix: both decks set ``option noopiter`` to go to gmin stepping at once, and find their trip points by bisection of single operating points (to 0.02 uA in ``cal``, to 5 nA in ``noise``). A ``cal`` sample then took 47 s at ff_cold and ``noise`` 24 s at typical, run alone. Going to gmin stepping at once left the code and residual offset of a sample unchanged.

R_F width slip no longer caught
   Cause: the planted fault changed R_F only in the schematic, and once tia_pair was drawn every bench simulated its layout, so the bandwidth row did not move.
   Fix: the patch makes the same slip in the layout script, and ``make netlists layout`` rebuilds both. ``tia`` then reads 77.6 MHz at ss_hot.


Offset over temperature
-----------------------

Each failure below was met while making the offset trim hold over temperature. ``cal`` figures are the worst of its 8 seeds, with tia_pair, la_input and dac extracted.

DAC step 7 % low and rising with temperature
   Cause: the first ratiometric DAC fed its 40-unit reference diode MR from MPR, a copy of the pbias unit in ``bias``. MPR's drain sits at the unit diode, so its V_SD was about 1.0 V against MPD's 1.33 V at L = 0.5, and ``dac_codes`` on the drawn dac (``signoff sim signoff/dac.toml dac_codes``, with ``--at temp`` for the two temperatures) read a mean step of 0.445 uA at ss_cold and 0.487 uA at ff_cold, rising 3 % from -40 to 85 C at every corner. The rise turned a trimmed draw far from code 32 by up to 0.1 uA.
   Fix: the unit current comes from ``unit_source``. Two series pairs of MREF's own unit copy ibias with an output conductance too small to matter, and a 9:10 low-Vt PMOS mirror returns their 0.9 of ibias as 20 uA with its V_SG near the V_SD of its output. The drawn DAC's mean step now reads 0.490 uA at ss_cold and 0.509 uA at ff_cold in ``signoff run signoff/dac.toml``, within 1 % over temperature.

Cascoded copy of MREF out of headroom at ss_cold
   Cause: a first ``unit_source`` trial, a scratch deck on the DAC's schematic run by hand with ``signoff sim``, cascoded a single MREF copy with a low-Vt NMOS on vb. At ss_cold, 1.71 V, the PMOS diode's V_SG left the cascode 50 mV of V_DS.
   Fix: the two series pairs, which need no cascode bias.

Copy off MREF's geometry drifted with temperature
   Cause: in the same scratch deck, widening the series pairs to 4.42 um, to bring their 0.9 of ibias to 1, made the copy's ratio fall 1.5 % from -40 to 85 C, because the units no longer matched MREF's.
   Fix: the pairs keep MREF's 4/1 unit, and the 9:10 finger count of the PMOS mirror sets the ratio.

Slicing threshold 2 % low
   Cause: the threshold mirror MD and MM at L = 4 um copied ith 2 % low at ff_cold (read in a copy of ``cal`` that printed the threshold's current, run by hand), because MM's drain (steer) sits a switch below ref_in while MD's sits at its own V_GS. With the DAC's step rise this left 0.91 uA at ff_cold and 0.75 uA at ss_cold on the residual read at the far end of the temperature range.
   Fix: MD and MM at W = 32, L = 8 um. With ``unit_source`` the worst residual at the far temperature reads 0.76 uA at ff_cold and 0.69 uA at ss_cold.

MF 91 mV above saturation at ss_cold
   Cause: MSD's V_SG at two fingers of 3.36/2 left MF, the NMOS that feeds it, 90.7 mV of margin at ss_cold once ``headroom`` judged it with ``unit_source`` in place.
   Fix: MS and MSD at four fingers each, ABBAABBA, which lifts MF to 184 mV and also moves the zero at code 32 closer to null.

StrongARM offset 17.5 mV at ss_cold
   Cause: the first run of ``strongarm_offset`` read up to 17.5 mV over its 8 seeds at ss_cold, against the 10 mV own row, from the 4/0.15 input pair and the minimum-length latch.
   Fix: the input pair at 16/0.5 and the latch devices at L = 0.3 um. The bench reads 5.2 mV or less at every corner.

``Dsub`` stop in hand runs
   Cause: ngspice run by hand on the kit's models, outside ``signoff``, stopped with "Dsub is negative".
   Fix: a ``.spiceinit`` with ``set ngbehavior=hsa`` in the folder of the run, as the sign-off tool writes for its own runs.

Model and logic
---------------

Two bias cells on one ibias in the model's chain deck
   Cause: the chain deck of the ``model`` bench placed a bias cell beside the front end, which holds its own, and both took the one 20 uA source. nbias fell from 0.785 to 0.721 V, the limiter stages lost 3 to 4 dB of gain, and the transistor chain read 10 dB of gain short of the product of its blocks.
   Fix: the chain deck feeds the front end's own bias cell only, and the block decks, which have no front end, keep theirs.

Model chain bandwidth 11 % low at typical
   Cause: the limiter sees out - ref_out, and ref_out follows out by 2 to 10 % through the bias lines that main and replica share, with a resonance near the replica's closed-loop poles. That pick-up widened the transistor chain to 273 MHz, while the model, with a quiet replica, read 244 MHz. Taken with the main loop open, the pick-up is quite different (16 % at 1 MHz), because the main's input then swings 1 V.
   Fix: the model carries the pick-up as a ratio of two quadratics in s, fitted from ref_out against out in the chain's own closed-loop AC run. The model then reads 285 MHz against 273 MHz at typical, 4.4 %.

Limiter blocks fitted away from the trip point
   Cause: the first block decks were biased dark, with the threshold on, where the limiter is saturated and the TIA carries no photocurrent. At the trip point the TIA's open-loop gain is 12.9 at 1 MHz against 8.5 dark.
   Fix: the chain deck finds the trip point first, and the open-loop deck carries the same photocurrent as a DC source at the TIA's input, and the limiter deck the same common mode.

FSM bench twice as slow as needed
   Cause: ``ortiva_model``, unused by the FSM bench, became a second root in Icarus and ran its own analog model alongside.
   Fix: ``ortiva.fsm`` compiles with the bench as the only root (``-s fsm_tb``).

Model refused by Icarus 12
   Cause: an initialised real array in ``ortiva_model.sv`` is not supported by Icarus 12, which is also on this machine (/usr/bin) behind Icarus 13.
   Fix: the array is set in an initial block. The FSM bench still needs Icarus 13, which is the one found first on the path.

Model 66 % wide at ss_cold with the pick-up from its own deck
   Cause: once the replica's pick-up came from a front-end deck of its own, the model read 428 MHz at ss_cold against the chain's 257 MHz. The TIA's open-loop deck was still loaded by the whole balanced limiter, whose output buffer pulls nbias through its tail source's gate capacitance, and nbias sets pbias and vb. That path put a resonance near 3 MHz into the open-loop response, which the TIA's fitted form cannot hold, and the replica's pole was read as 2.2 MHz.
   Fix: the open-loop deck, like the pick-up deck, is loaded by la_input alone, and both must sit within 1 mV of the chain's balanced operating point. The model leaves the buffer's path out; with the buffer's nbias copied through a unity-gain source, the chain read by hand moves from 256.0 to 255.5 MHz at tt.

Open-loop fit refused under the la_stage fault
   Cause: with the planted la_stage slip at ss_cold the TIA's open-loop gain fell from 36 at 1 MHz to 18 at 30 MHz, and the fit of one zero and a pole pair from 3 MHz up put a pole in the right half-plane. The model bench refused it and gave no figure, so the fault could not show the own row failing.
   Fix: the open-loop fit starts at 10 MHz, above the bias lines' low-frequency effects in the deck of that time, which the whole limiter loaded. The model's bandwidth moved by 0.6 % or less at the four corners, computed from the same runs, and the faulty case then reads 120 MHz.

la_input's unmet row given its attempts as text
   Cause: the row's three attempts were written into its ``out_of_reach`` key as sentences, and the sign-off tool reads that key as the paths of three record files, so it reported an error on the row.
   Fix: the key is gone, the attempts stand in a comment above the row and in this file (section Drawn core), and the row stays in ``signoff/pending`` as before.

Model code unknown in the step bench
   Cause: the step bench declared rst_n with an initial value of 0, so the FSM's asynchronous reset saw no falling edge, the code stayed unknown, and the replica current read as if at code 0. The limiter sat saturated at the supposed trip point.
   Fix: rst_n starts unknown and is driven low at time 0, which the FSM takes as a falling edge.

Unsettled step record passed the bandwidth reader
   Cause: the reader's test that the record has settled allowed its last tenth to move by 1 % of the step, and a record cut at five time constants passed. The pytest case of a truncated record caught it.
   Fix: the last tenth may move by 0.1 % of the step.

Datasheet include directive refused
   Cause: the datasheet used Sphinx's ``literalinclude`` for the record summaries, which plain docutils does not know.
   Fix: ``include`` with ``:literal:``.

Background tracking
-------------------

Each failure below was met while building the tracking mode (``track_stage``, the tracker in ``cal_fsm``, the ``track`` bench). Figures are from the schematic at tt unless another corner is named.

MOS tails of track_stage out of saturation
   Cause: the first track_stage had an NMOS current source under each side of its degenerated pair. With the largest level current one tail carries most of the pair's current through RS, and its drain fell to 131.5 mV of margin at tt in ``headroom``, and less at ss_cold.
   Fix: resistor tails RT1 and RT2 (13 kOhm), which need no saturation. ``headroom`` then reads 137.3 mV at ss_cold, set by the same device as before tracking (la_input's follower source), and 283.7 mV at tt.

Kit models refused in scratch decks
   Cause: hand-run trial decks that included the kit's combined models stopped on fatal errors about device bins, because ngspice's default compatibility mode does not take the kit's binned parameter sets as the sign-off tool's ``.spiceinit`` does.
   Fix: the trial folders carry a ``.spiceinit`` with ``set ngbehavior=hsa``, as the sign-off tool writes for its own runs.

Diagnostic run without its FSM image
   Cause: a copy of a ``track`` run folder was run by hand without the co-simulation image that the sign-off tool copies into each run folder (``cosimNNNN``), and ngspice stopped at the d_cosim model.
   Fix: copy the whole run folder, image included, and its ``.spiceinit``.

Level DAC beyond the pair at the slow corners
   Cause: with the level sinks at L = 13 um the stage balanced every code at tt but not codes 30 and 31 at ss_cold, where the resistor tails carry less current and the largest level current asks for more than the pair can steer. The model bench fitted a cubic through all 32 codes and stopped at ss_cold and ss_hot (CI run of commit ffb718a: model_bandwidth and model_chain_bandwidth gave no value there).
   Fix: the level is fitted as a table of the balanced codes; the top codes that never balance must be contiguous, lie above the start code 16, and take the servo's 1 V bound, so that the model's comparator never reads above there, as the stage's does not.

Tracking comparator tripping 60 mV low
   Cause: ``track_comparator_offset`` read the tracking comparator's trip 60 mV below the stage's static crossing at level 16. The level's steering switches load outp and nothing loads outn, so the StrongARM's kickback moves the two outputs apart; 5 fF more on outn alone moved the trip to 11 mV. Chopping cancels the shift, but it raised the level at which L settles, to code 25 or 26 of 31 at tt, and cost the first code step the cycles that L takes to climb from 16.
   Fix: five off switches of twice MON's width on outn; the trip then lies 2 mV below the crossing at the old sizes and 10 mV below with the new level sinks.

Two code steps not made within the bench's 10 us
   Cause: the first ``track`` runs followed the +1.0 uA step by one code only. At tt with the first level sinks (L = 16 um) the step came at about 8.4 us after the release, 7 us into the data, and the final code read 39 against 39.99 (0.992 LSB, met). With L = 13 um the CI run of commit ffb718a read 0.964 to 1.04 LSB over the four corners, two corners over 1 LSB: again one step each. The model with the fitted tt parameters and no noise shows why: with every pair decisive, pairs complete every 5 to 7 cycles at a density of 1/2, the first about 14 cycles after tracking starts, so two steps take 88 to 103 cycles (8.8 to 10.3 us), and more the farther L must climb from 16, against the 10 us of data in the bench. The row reads one step as 1.0 LSB plus or minus the measured DAC step's departure from 0.5 uA.
   Third attempt: the kickback balance above and level sinks at L = 9 um, so that the level at tt settled near the start code (runs of ``signoff sim signoff/ortiva.toml track`` on commit a6985fd). Every corner still made one step, at 7.65 us (tt), 11.05 us (ss_cold), 7.35 us (ss_hot) and 9.55 us (ff_cold), and the figure read 0.964 to 1.04 LSB as before. The row stays unmet in ``signoff/pending``, because the logic and the bench, not the stage, set the time of two steps.

Level dithering across the major carry
   Cause: with the level sinks at L = 9 um the tracked level sat at 13 to 15 and crossed 15/16 again and again, so every such step switched all five sinks between outp and vdd. The first 3.3 us of ``track`` at tt took 339 CPU-seconds against 164 to 194 before, and each corner about 25 CPU-minutes.
   Fix: the sinks went back to L = 13 um, with the kickback balance kept, so that the level settles at a mean of 19 to 24 over the corners (clean-clone run of commit ac7a901), away from the major carry.

Tracking bench over its CPU budget
   Cause: ``track`` took 22 CPU-minutes at tt at the configuration's reltol of 1e-4, against its budget of 15 minutes a corner. Tracking itself costs little: the first 3.3 us took 303 CPU-seconds with track high and 285 with it low.
   Fix, in part: the deck sets reltol to 1e-3, which gave the same codes, levels and data bits over the first 3.3 us in 194 against 287 CPU-seconds, and ``prbs`` and ``powerup`` followed after a comparison at tt (their decks give the figures). The bench still took 18.8 minutes a corner in the clean-clone run of commit ac7a901, and the whole run 166.9 CPU-minutes against 150, which stands in ``signoff/pending``. The whole 12.3 us of ``track`` was not run at both tolerances.

Tracking bench past its time-out
   Cause: the clean-clone CI run of commit 72d9619 (2026-12-24) failed: every corner of ``track`` was stopped by the bench's time-out of 30 minutes, which the configuration had set at twice the bench's CPU budget of 15 minutes a corner. The same deck had taken 20.5 minutes of wall time a corner in the clean-clone run of commit ad72c6e and 25.5 in that of f5603b7 the same morning, with no change to its circuits or deck: read from the run folders' file times by a short script that is not part of the project, every bench of the failed run took about 1.3 times as long as in the first of the three, so the machine had slowed.
   Fix: the time-out of ``track`` is 60 minutes, as a guard against a run that hangs. Its CPU budget stays at 15 minutes a corner and is missed, as ``signoff/pending`` (ci_cpu_budget) says; the levers of the plan's section CPU budget belong to the next issue. In the clean-clone run of commit ec43dc6 the four corners took 30.1 to 32.5 minutes of wall time and passed.

Tracking record lost to its own window
   Cause: ``make record-track``'s summary asked for the last 300 cycles of each data phase, but the testbench logs 299 cycles of the first 300-cycle phase, and the record stopped with "299 cycles for a window of 300" after 26 minutes of runs on 8 cores, whose results were in a temporary folder and were lost.
   Fix: the window is 250 cycles, which leaves the loop the first 50 cycles of a 300-cycle phase to settle. The record was run again on the first two mismatch seeds only, for the time left in the session.

Second photodiode range
-----------------------

Each failure below was met while building the second range (the switched R_F in ``tia_pair``, the range pin in ``cal_fsm``, the ``range_switch`` bench). Figures are from tt unless another corner is named.

Second-range loops with no unity crossing
   Cause: the first ``stability`` runs of the second range read a main loop gain of 1.3 dB and found no unity crossing in the replica's loop. The deck had left the replica's current injection on from the first range's last analysis, so both loops were driven at once.
   Fix: the second range's block zeroes that source before its first analysis; the loops then read 20 and 22 dB, as in the first range.

Replica ratio under 1 in the second range
   Cause: with RSR (3/g_m1) outside the switched pair the second range's replica ratio read 0.988 at tt, ss_hot and ff_cold and 1.009 at ss_cold (schematic), against 1.001 to 1.014 in the first range. Half R_F loads the quarter-size replica's output four times as hard, relative to its own output resistance, as it loads the main's, so its loop gain falls more, and 3/g_m1 follows g_m1 over the corners while RSR does not.
   Fix: none needed within the row's 1.5 %; drawn, the ratio reads 0.9895 to 1.0095. Lengthening RFR2 by 0.1 um (about 23 Ohm) would raise the second range's ratio alone by about 0.4 %, by hand calculation; it was not needed and not made.

Held code read after the reset
   Cause: the first ``range_switch`` run read one code step while the code was held. rst_n fell at 2450 ns, half a nanosecond after a rising clock edge, and the code of that edge, read a quarter period later, was the reset's code 32.
   Fix: the figure reads only the edges whose code is read before rst_n falls, and the deck pulses rst_n from 2420 ns, away from an edge. A pytest case holds the reset code out.

FSM bench reading the balance before the range switched
   Cause: the new sequence of the ``fsm`` bench raised ``range`` and read the model's balance point in the same time step, before the model had switched its parameter set, so the reading belonged to the first range.
   Fix: the bench raises ``range`` before the dark wait that precedes the reading.

Model error rose with the redrawn tia_pair
   Cause: in the clean-clone run of commit 4cc0839 the model's chain read 4.85 to 5.18 % wider than the transistors' in the first range, against 0.09 to 0.66 % in the previous release, because the transistor chain lost 4 to 5 % of its bandwidth (245.2 against 256.5 MHz at tt) and the model's did not. Scratch runs of the model bench at tt on the schematic tia_pair read 1.86 % with both switches and both RF2 branches taken out of its netlist and 2.09 % with them, so the switches' devices are not the cause, and 80 fF more on the model's input node moves its bandwidth by only 1 %. The loss lies in the redrawn cell's wiring, which the open-loop and input fits do not see, and the path has not been traced.
   Fix: none at first. The row model_bandwidth (at most 10 %) was still met, and the second range read 0.88 to 1.73 %. With CF1 and CF2 added (clean-clone run of commit c95b9f8) the first range read 5.68 to 5.90 % and the second 1.76 to 2.16 %.
   Traced later: the feedback's own transimpedance in the model bench's open-loop run (v(out) over the current into fb) falls from 3203 Ohm at 10 MHz to 2951 Ohm at 1 GHz at tt in the first range and stays flat in the second, so the drawn cell puts about 8 fF across R_F that the model's pure R_F left out. The extraction holds it as one coupling of 8.42 fF between main_switch, the node between RF2 and its switch, and fb: the switch's drain and source fingers side by side. With the switch off, main_switch follows out through RF2, so the coupling lies across R_F; with the switch on it is shorted, which is why the second range never showed the error. The schematic has no such coupling, which is why the schematic runs above read about 2 %.
   Fix, then: the model bench fits C_F across R_F from the feedback's admittance between 10 MHz and 1 GHz (6.93 fF at tt in the first range, -0.62 fF in the second), and the model's input node carries it. The replica is now closed with its measured feedback, CF1 or CF2 included, where its fit had used R_FR alone; its pole moves from 165 to 40 MHz at tt and the chain's bandwidth not at all, since the photocurrent reaches the replica only through the pick-up. In a ``model`` bench run at tt on the working tree the first range's error fell from 5.77 to 2.91 % and the second's read 2.24 %. The coupling stays in the layout: by the model's own sensitivity at tt (its chain moves by about 0.95 MHz a femtofarad of C_F, in model runs on that run's fits with C_F at 0, 6.93, 8.4 and 10 fF) it costs the model's chain about 8 MHz, 3.4 % (not measured on the transistors), and the first range's bandwidth row keeps 86 MHz of margin.

Second-range noise over its row at a crossing
   Cause: ``make crossings`` on commit ccfb828 read the second range's input-referred noise at 207.97 nA at ff_hot_low, against 200 nA (183.3 nA at ss_hot, the worst of the four corners). Half R_F doubles the feedback resistors' noise power in both TIAs, the replica's as much as the main's, and the 15.8 uA threshold current doubles the threshold mirror's share.
   Fix: 1 pF across the replica's feedback (CF1 and CF2, bottom plates on ref_out), since the replica only gives a DC reference. On the schematic at ss_hot the second range's noise fell from 183.6 to 162.0 nA and the first range's from 115.3 to 83.8 nA, and the replica's phase margin rose from 84 to 97 degrees. The crossings then read 197.1 nA at ff_hot_low. The first range's bandwidth fell by about 4 % (313 against 327 MHz at tt on the schematic), because the replica no longer follows the main output's pick-up at high frequency. In the clean-clone run of commit c95b9f8 the ``track`` bench at ss_cold then made no code step within its data (track_code_move 2.04 against 1.04 LSB, a row already unmet), where its one step had come at 10.05 us, 1.25 us before the data ended.

Replica ratio outside 1.5 % at the crossings
   Cause: the replica's 3/g_m1 is RSR, a res_high_po resistor, which follows the passives' corner, while g_m1 follows the transistors and the temperature. At the four corners they move together and the ratio reads 0.9895 to 1.0136. At the crossings they move apart and it reads 0.9540 to 1.0198 in the second range and 0.9834 to 1.0179 in the first.
   Fix: none. The error moves the trip point by at most 0.73 uA at 15.8 uA and is listed in ``signoff/pending`` (Crossings, section Results).
