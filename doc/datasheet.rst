Ortiva optical receiver front end
=================================

Ortiva recovers 250 Mb/s NRZ data from a 2 pF on-chip photodiode at 15.8 uA peak photocurrent on SKY130. It runs from one 1.71 to 1.89 V supply between -40 and 85 C and cancels its own offset each time reset is released. With the ``range`` pin high it takes a 4 pF photodiode at 31.6 uA peak instead (section Second photodiode range). A shunt-feedback TIA with an active-inductor load works against a dark quarter-scale replica, so the signal is differential from the first stage. The slicing threshold current and a 6-bit bipolar offset DAC (+-16 uA in 0.5 uA steps) sum into the replica's input. A three-stage resistively loaded limiter and a CMOS buffer make the data. At reset release a successive-approximation FSM, written in SystemVerilog, reads a StrongARM comparator on the limiter output and sets the DAC in 9 clock cycles.

The TIA with its replica, the first limiter stage and the DAC array are drawn in Magic, and every figure of the receiver below is simulated with those three cells extracted. The other cells (bias, the DAC's unit source, threshold, the two later limiter stages, the output buffer, the comparator and the done buffer) are simulated from their schematics, with estimated loads on the wires between cells.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - pd
     - in
     - Photodiode cathode. The photocurrent leaves the TIA input.
   * - ith
     - in
     - Slicing threshold current, half the peak photocurrent. It is switched off during calibration.
   * - ibias
     - in
     - Bias current into the bias cell.
   * - clk
     - in
     - Calibration clock.
   * - rst_n
     - in
     - Active-low reset. Its release starts a calibration, and asserting it at any time returns the FSM to code 32. At power-up, hold rst_n low for at least 1 us after vdd is within its range with ibias flowing. A sooner release, or rst_n tied to vdd, starts the search before the bias has settled, so the calibration can end on a wrong code while cal_done rises as usual, and the data then fail until rst_n is pulsed again.
   * - track
     - in
     - Background tracking. High: after the calibration the FSM keeps moving the offset code while it decodes (section Background tracking). Low: the code holds as the calibration left it, as without the mode. It passes two synchronising flip-flops.
   * - range
     - in
     - Photodiode range. Low: a photodiode of up to 2 pF, 15.8 uA peak. High: up to 4 pF, 31.6 uA peak, with R_F halved in both TIAs (section Second photodiode range). Static in use. It passes two synchronising flip-flops, and a change drops cal_done and holds the code until rst_n is pulsed with the input dark.
   * - data
     - out
     - Recovered data, rail to rail.
   * - cal_done
     - out
     - High once calibration has finished.
   * - vdd, vss
     - supply
     - Supply and ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Least
     - Typical
     - Greatest
     - Unit
   * - Supply vdd
     - 1.71
     - 1.8
     - 1.89
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Peak photocurrent
     - 8 (stretch)
     - 15.8
     -
     - uA
   * - Data rate, NRZ
     -
     - 250
     -
     - Mb/s
   * - ibias, from a current source
     -
     - 20
     -
     - uA
   * - ith, half the peak photocurrent
     -
     - 7.9
     -
     - uA
   * - clk, 1 ns edges through 50 Ohm
     -
     - 10
     -
     - MHz
   * - Photodiode: capacitance, series resistance, responsivity
     -
     - 2, 100, 0.8
     -
     - pF, Ohm, A/W
   * - Load on data
     -
     - 50
     -
     - fF
   * - rst_n held low after vdd is within its range with ibias flowing (shown with a 1 us supply ramp)
     - 1
     -
     -
     - us

The benches drive the photodiode as a current source across 2 pF with 100 Ohm in series and 200 ps edges, and ibias and ith from current sources with 100 MOhm across them. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, resistors and capacitors high), ss_hot (1.71 V, 85 C, high) and ff_cold (1.89 V, -40 C, low).

Operation
---------

While rst_n is low the FSM holds the DAC at code 32 with busy high and done low, and the threshold current is off. The release passes two synchronising flip-flops, and then one bit is decided a clock cycle, most significant first. The trial bit is set at the rising edge, the DAC and replica settle for 50 ns, the comparator evaluates in the low phase, and the next rising edge keeps the bit while the main TIA's output is above the replica's. The search leaves the DAC up to 1 LSB short of the offset, and a half-LSB sink that enters with the threshold centres the residual. Then busy falls, the threshold current enters the replica's input and cal_done rises. A code that ends at 0 or 63 means that the offset was out of range, and the FSM raises cal_range.

Characteristics
---------------

Every row of the specification and every own row is listed with its least, typical and greatest value over the four corners (and over the 8 mismatch seeds a corner where the row has them). The third column names the corners (or seeds) of the least and greatest values, then the source. "Extracted core" means the whole receiver with tia_pair, la_input and dac extracted and the other cells from their schematics. "Model" means the real-number model with its parameters fitted at that corner from block simulations of the extracted core. "Routed FSM" means the FSM after the OpenROAD flow, timed at its own slow and fast corners with a 5 % derate.

.. include:: datasheet_rows.rst

The rows come from the run named in the table's generator line, by ``signoff run`` on ``signoff/ortiva.toml``, ``signoff/tia_pair.toml``, ``signoff/la_input.toml`` and ``signoff/dac.toml``. The noise row is an estimate from ``.noise``, because ngspice has no periodic noise analysis. The bandwidth of la_input alone is short of its own row of 625 MHz at tt, ss_cold and ss_hot and is listed as unmet; the section Budgets below explains it.

Transimpedance against frequency at the four corners, from the ``tia`` bench of the same run (extracted core):

.. image:: plot_transimpedance.png

The eye of the limiter's differential output and of the data output at ss_hot, the slowest corner, over the 127-bit PRBS7 of the ``prbs`` bench, and the first calibration at typical from the same bench, both from the same run (extracted core). The plots are drawn by ``make plots`` (``doc/plots.py``) from the benches' own output:

.. image:: plot_eye.png

.. image:: plot_calibration.png

Long records on the model
-------------------------

Records too long for transistor-level simulation run on the model, as make targets outside CI. The calibration and PRBS records were run on 2026-12-24 with the parameters of ``make model-params-sim`` on commit 3b94c88 (C_F included) and, for the offsets' spread and the noise, the values of the clean-clone CI run of commit ad72c6e, whose circuits are those of this release. Their summaries are committed in ``doc/records/`` and shown here as written, failures included.

Calibration over 1000 offsets (``make record-cal``), with the model fitted at ff_cold, where the DAC step is largest. The offsets are drawn with a fixed seed from a normal distribution with the mean and spread of the 32 untrimmed offsets that ``cal`` measured over the four corners, and each residual is the model's DC trip point less the threshold current, as ``cal`` measures it:

.. include:: records/cal_record.txt
   :literal:

A PRBS15 record of one whole period or more (``make record-prbs``), in segments that each start with their own calibration, with the model fitted at ss_hot, the corner of the largest noise. White input noise, drawn with fixed seeds, is sized so that it integrates to the ``noise`` bench's worst figure up to 180 MHz. The vertical eye is read at the TIA's differential output at its best sampling phase and referred to the input by the model's transimpedance, and the horizontal eye at the data output:

.. include:: records/prbs_record.txt
   :literal:

Tracking on the model (``python3 -m ortiva.records track ... --seeds 2 --workers 8``, the command of ``make record-track`` with only the first two of the eight mismatch seeds, for the time left in the session), with the model fitted at tt by ``make model-params-sim`` on commit 8f8c6db, each stage's offset from ``make record-track-inputs`` (block mismatch at tt, schematic with la_input extracted) and white input noise sized from the ``noise`` bench at tt. It fails five of its verdicts, shown as written: with the noise a code step takes about 15.6 us at a density of 1/2 and 48 to 71 us at 1/8 and 7/8, against the plan's 4.3 and 26 us, the settled code lies up to 1.15 LSB from the ideal in four runs, and steady light moved the code at its fifth cycle, one cycle after the record's grace of four, which the same synchroniser latency explains as in the ``track`` bench's gap row (design review, section Review of the modes plan):

.. include:: records/track_record.txt
   :literal:

Receiver model
--------------

``model/ortiva_model.sv`` is a real-number model stepped at a fixed time step in Icarus, with the FSM of ``rtl/cal_fsm.sv`` in the loop. Its voltages are deviations from the operating point, and its currents are drawn from the inputs.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Block
     - Equations
     - Fitted from
   * - Photodiode
     - C_pd dv_pd/dt = -(i_ph + i_os) - (v_pd - v_in)/R_s
     - Bench values: 2 pF, 100 Ohm
   * - TIA amplifier
     - v_out = -A_0 (1 + s/w_z) / (1 + s/(w_0 Q) + s^2/w_0^2) v_in, the zero being the active inductor's
     - Open-loop AC of tia_pair, loaded by la_input, at the balanced operating point
   * - TIA input node
     - (C_gs + C_gd + C_F) dv_in/dt = (v_pd - v_in)/R_s + (v_out - v_in)/R_F + (C_gd + C_F) dv_out/dt
     - Input admittance of the same run, Y = s C_gs + s C_gd (1 - A); R_F and C_F from the feedback's admittance 1/R_F + s C_F, fitted from 10 MHz to 1 GHz
   * - Replica
     - One pole to Z_R times the current drawn: DAC (I_mid + (code - 32) I_lsb), and when not calibrating the threshold (k ith + I_half)
     - Open-loop AC of the replica, closed by hand with its measured feedback (R_FR with CF1 or CF2 across it); DC currents of dac and threshold at ref_in
   * - Replica pick-up
     - v_pick = (b_0 + b_1 s + b_2 s^2) / (1 + a_1 s + a_2 s^2) v_out
     - ref_out against out, front end loaded by la_input, both loops closed (see below)
   * - Limiter stage k
     - tau_k dv_k/dt = V_k tanh(G_k v_(k-1) / V_k) - v_k
     - AC and DC of la_input, la_stage and la_stage, each loaded by the next
   * - Buffer
     - data = (v_3 > 0), delayed by t_buf
     - Transient of the limiter and buffer
   * - Comparator
     - decision = (v_3 > 0) at the falling clock edge while busy
     -

The replica's output follows the main output through the bias lines that the two share (vb and pbias). The pick-up is under 0.1 % at 1 MHz and rises to a resonance of 12 % between 0.6 and 1 GHz, near the replica's own closed-loop poles. Because the limiter sees out - ref_out, the pick-up is worth about 3 % of the model's bandwidth (249 instead of 256 MHz at tt with its coefficients set to zero, in a model run by hand on the fits of the run named below). It is taken from a deck of its own, in which the front end carries la_input as its only load and the photocurrent that balances the chain. The open-loop deck carries the same load. The bench stops unless out and ref_out in both decks lie within 1 mV of their values in the balanced chain.

The model leaves out one path through the bias lines. At the trip point the output buffer's tail moves by about a quarter of the limiter's output and pulls nbias through the gate-drain capacitance of its tail source, and nbias sets pbias and vb in the bias block. The limiter's output therefore reaches both TIAs. Block decks load the front end with la_input alone to keep this path out of the fits. With the whole limiter as the load of the open-loop deck, the path put a resonance near 3 MHz into the TIA's and the replica's open-loop responses at ss_cold, which their forms cannot hold, and the model read the chain 66 % wide there (in a model bench run at ss_cold with that load). The path moves the chain's own bandwidth little. With the buffer's nbias copied through a unity-gain source, the chain deck of the model bench reads 255.5 instead of 256.0 MHz at tt and 255.0 instead of 257.2 MHz at ss_cold (run by hand on the extracted core).

The ``model`` bench runs at every corner. It balances the limiter at its trip point by bisection of the photocurrent, takes the transistor chain's response from the photocurrent to the limiter output there, simulates each block at the same operating point, fits the parameters (``ortiva/fit.py``), and applies a 0.02 uA step of light to the model at the same trip point. The model's bandwidth comes from that step response (``ortiva/step_response.py``). model_bandwidth compares the two chains, and model_chain_bandwidth holds the model's own figure, which catches a slip that moves the model and the transistors together.

The figures below come from the ``model`` bench in the run named in the table's generator line, with tia_pair, la_input and dac extracted and the other cells from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Transistor chain (MHz)
     - Model (MHz)
     - bw_error_pct (%)
     - Second range: transistor chain (MHz)
     - Second range: model (MHz)
     - range2_bw_error_pct (%)
   * - tt
     - 233.75
     - 240.55
     - 2.91
     - 182.06
     - 186.14
     - 2.24
   * - ss_cold
     - 230.78
     - 237.46
     - 2.90
     - 182.95
     - 186.41
     - 1.89
   * - ss_hot
     - 214.12
     - 220.56
     - 3.01
     - 169.16
     - 172.96
     - 2.24
   * - ff_cold
     - 258.50
     - 266.14
     - 2.96
     - 197.88
     - 202.11
     - 2.14

The model carries one parameter set for each range. The photodiode, the TIA's open loop and R_F, the replica, its pick-up, and the DAC and threshold currents at ref_in are fitted a second time with ``range`` high, the 4 pF photodiode and the 15.8 uA threshold, and the model switches sets when its ``range`` input changes. The limiter, the buffer and the tracking stage are shared. A parameter file without the second set stops the model at its first step. With the second range's switches and resistors drawn into tia_pair, the first range's error rose from 0.09 to 0.66 % in the release before the second range to 5.68 to 5.90 % (clean-clone run of commit c95b9f8). The cause is one coupling in the drawn cell: 8.42 fF between main_switch, the node between RF2 and its switch, and fb, where the switch's drain and source fingers lie side by side. With the switch off, main_switch follows out through RF2, so the coupling lies across R_F, and the feedback's transimpedance in the ``model`` bench's open-loop run at tt falls from 3203 Ohm at 10 MHz to 2951 Ohm at 1 GHz; with the switch on it is shorted. The model now carries a capacitance C_F across R_F, fitted from the feedback's admittance between 10 MHz and 1 GHz: 6.4 to 7.4 fF over the corners in the first range, and -1.0 to -0.4 fF, R_F's own distributed capacitance, in the second (clean-clone run of commit ec43dc6, extracted core), and the error reads 2.90 to 3.01 % in the first range and 1.89 to 2.24 % in the second in the run of the table's generator line (Design failures, section Second photodiode range). The replica is closed with its measured feedback, CF1 or CF2 included (its pole is given in the section Second photodiode range).

The blocks' measured responses, composed by the model's equations without any fit, read the chain within 0.5 % at every corner, so the fits account for the rest. The open-loop fit is within 22 % of the TIA's measured gain between 10 MHz and 5 GHz and within 12 % below 1 GHz, and the largest errors lie near 5 GHz, where the measured phase keeps falling past the form's last pole. Because the band starts above the active inductor's zero, the fitted A_0 lies 10 to 17 % above the TIA's open-loop gain at 100 kHz, and the model's DC transimpedance, A_0 R_F / (1 + A_0), reads 0.8 to 1.3 % high. These figures were computed from the run files of the model runs on commit df61fe0 by a short script that is not part of the project.

Background tracking
-------------------

With ``track`` high the receiver keeps correcting its offset after the power-up calibration, while it decodes, with no pause in the data. With ``track`` low it behaves exactly as without the mode: chop stays low, the level holds at 16, the tracking comparator is idle, and no code moves.

How it works. ``track_stage`` taps the first la_stage's outputs, where the one and zero levels are compressed but still differ with the offset, and only the last la_stage and the buffer stay outside the loop (design review, section Review of the modes plan, B3). A chopper swaps its inputs while chop is high; a pair degenerated by 11 kOhm with 7.4 kOhm loads (gain 0.92 at tt) and a 5-bit level DAC steered into outp make its outputs cross where the chopped input equals the level L. A second StrongARM reads them on the clock's low phase. In ``cal_fsm`` chop alternates every cycle, the class of each sample is ``data`` caught at the falling edge and passed through two synchronising flip-flops, and a sample is used only when its class matches its chop state (a one with chop low, a zero with chop high), so both levels are compared as magnitudes against the same L and the stage's and comparator's own offsets cancel. L moves one step towards every used sample. The first used one and the first used zero after the last pair form a pair, which moves a counter by +1 when the one lies above L and the zero below, by -1 the other way, and not at all otherwise. At +8 or -8 the DAC code moves one LSB and the counter returns to 0; the code saturates at 0 and 63 and raises cal_range there. Dark input or steady light completes no pair once the last one before it has paired, so it moves the code at most once, in its first cycles. A reset stops tracking and restarts the calibration.

The level DAC's step is about 20 mV of chopped input at tt (328.8 mV at code 16 and 537.3 mV at code 31 in the model bench at tt). Five off switches on outn give it the load that the level's switches give outp, so the tracking comparator's kickback moves both outputs alike and its trip lies 2 mV below the stage's static crossing at level 16 (``track_comparator_offset`` at tt, schematic). At ss_cold and ss_hot codes 30 and 31 ask for more current than the pair can steer and never balance; the model holds them at its servo's bound, so that its comparator never reads above them. The tracked level settled at a mean of 19 to 24 over the four corners in the ``track`` runs of the release run.

Rate. With every pair decisive a pair takes 5 to 7 cycles of the 10 MHz clock at a density of 1/2, and the first pair about 14 cycles after tracking starts. On the model with the tt fit and no noise (scratch runs of ``model/track_record_tb.sv`` outside the project, with a +1.0 uA step at tracking start and random bits), the first step came 55 to 67 cycles and the second 88 to 103 cycles after tracking started, over level sizes and comparator offsets about the built ones: about 3.3 us a step once L has settled, against the plan's 4.3 us. The record ``make record-track`` below gives the rate at densities of 1/8, 1/2 and 7/8 with mismatch and input noise.

On transistors the ``track`` bench (extracted core) calibrates, steps the dark current by +1.0 uA (2 LSB) at 1.2 us, sends 2500 bits of PRBS7 at 15.8 uA from 1.3 us, then 1 us dark. In the release run (the table's generator line) it decoded every bit at every corner and moved the code by one LSB at 8.05 us (tt), 7.65 us (ss_hot) and 8.55 us (ff_cold), and never in the gap. At ss_cold the code did not move within the data, where the previous release's run stepped at 10.05 us, 1.25 us before the data ended. The second step does not come within the bench's 10 us of data at any corner, so the final code lies 0.964 to 2.04 LSB from the power-up code plus the step, read at the DAC step of the same run, and the row track_code_move is unmet at ss_cold and ss_hot after three recorded attempts (``signoff/pending``; Design failures, section Background tracking). The supply current while tracking is 3.38 mA at tt. The mismatch case at DC inside ``cal`` (B3) reads 0.03 to 0.58 LSB over its 8 seeds at tt.

.. image:: plot_tracking.png

The plot shows the code less the power-up code, and the level L, read 40 ns after each rising clock edge, in the ``track`` runs of the release run (extracted core; drawn by ``make plots``).

Second photodiode range
-----------------------

With ``range`` high the receiver takes a photodiode of up to 4 pF with 100 Ohm in series at the same 250 Mb/s. Such a photodiode has twice the area and so twice the current of the 2 pF one, so a one is 31.6 uA and you set ``ith`` to 15.8 uA. Both TIAs then put a resistor equal to R_F across their own R_F through an NMOS switch, so R_F halves. R_F C_T stays as in the first range and the transimpedance falls by 6 dB, so the voltage eye at the TIA output stays as it is. With ``range`` low the switches are off and the receiver is the one characterised above, with their off capacitance on the TIA inputs included in every row. The redrawn cell costs the first range some bandwidth: 265.9 to 305.8 MHz over the corners in the release run against 296.4 to 336.0 MHz in the previous release (commit ac7a901), partly through the off switches' capacitance and partly through CF1 and CF2 below. Its noise fell from 86.6 to 113.9 nA to 63.0 to 83.3 nA.

How it works. Each switch (``nfet_01v8_lvt``, 40/0.15 um) sits at the gate end of its R_F, where the node rests near 0.68 V at tt. Its on-resistance is 48 Ohm at ss_cold and 68 Ohm at ss_hot, about 2 % of R_F, and the same in the main TIA and the replica. The replica's 3/g_m1 (RSR, 127 Ohm) lies in series outside its switched pair, so both ranges give the replica the main's R_F - 1/g_m1 and the trip point stays at the threshold current (design review, section Review of the modes plan, B2). The replica keeps its 2 pF dummy. Two MIM units (CF1 and CF2, 1 pF) across its feedback band-limit its noise, because the replica only gives the DC reference and its feedback resistors would otherwise add as much noise as the main's. Its closed-loop pole, fitted by the ``model`` bench in the clean-clone run of commit ec43dc6 (extracted core), then lies at 31 to 53 MHz in the first range and 57 to 98 MHz in the second, a time constant of 3 to 5 ns, well inside the 50 ns that a search bit allows the DAC and replica to settle.

Range change. A change on ``range`` passes two synchronising flip-flops, and cal_done falls at the third rising clock edge. The code then holds until rst_n is pulsed. Darken the photodiode and pulse rst_n, and the calibration runs as at power-up, in the new range. The FSM never starts a search by itself, because a search with light on keeps every trial bit and ends on a random code (B1). A change back does not raise cal_done again. A change during a calibration lets the search finish with its normal timing, and cal_done stays low. With ``track`` high, tracking goes on while cal_done is low, so the tracker can move the held code, but cal_done rises only after rst_n.

The second range's own rows, with their least, typical and greatest values over the four corners (and over the 8 mismatch seeds a corner of ``cal``), come from the same run as the table above. The AC rows come from the ``tia``, ``noise`` and ``stability`` decks, which run the second range after the first in the same ngspice run with the 4 pF photodiode and the 15.8 uA threshold. ``cal`` runs the second range's search and trip after the first range's in the run of each seed. The ``range_switch`` bench calibrates in the first range with the 4 pF photodiode, sends 64 bits at 31.6 uA, raises ``range`` at 2 us while they are decoded, darkens the photodiode, pulses rst_n from 2.42 to 2.63 us and then sends a 127-bit PRBS7 at 31.6 uA in the second range.

.. include:: datasheet_rows_range2.rst

Transimpedance against frequency with the 4 pF photodiode at the four corners, from the ``tia`` bench of the same run (extracted core):

.. image:: plot_transimpedance_range2.png

Tracking in the second range. ``make record-track-range2`` runs the case of the ``track`` bench (a +1.0 uA dark step and 2500 bits of PRBS7, here at 31.6 uA with the 4 pF photodiode and ``range`` high from the start) once at tt, outside CI, because it costs 17 to 20 CPU-minutes a corner. In its run on commit c95b9f8 (extracted core, 1014 CPU-seconds) it decoded all 2500 bits, moved the code by one LSB at 8.05 us (track_code_error 0.992 LSB, as in the first range at tt), made no code step in the dark gap, and drew 3.40 mA. These figures are not rows.

Headroom in the second range. With the ``headroom`` bench's rig changed by hand to ``range`` high, the 4 pF photodiode and a 15.8 uA threshold (scratch runs outside the project, extracted core, at the four corners), the least margin above saturation read 143.9 mV at ss_cold and 293.7 mV at tt (on commit ea2d2d4, before CF1 and CF2, which carry no DC current), so the doubled threshold current does not set the receiver's headroom.

Design notes
------------

Offset DAC
~~~~~~~~~~

The DAC's sinks, its reference diode MR and the feed of its PMOS source are all copies of one 0.5/6 um unit, and ``unit_source`` feeds MR with 20 uA copied from ibias, so the step and the zero at code 32 follow ibias at every corner. The table gives the step and the residual offset read with the code held at the far end of the temperature range, from the run named in the table's generator line (dac and the core extracted). The mean step is the current from code 0 to code 63 over 63, with ref_in held at 0.5 V, and the probe step is the same figure on the second DAC of the ``prbs`` bench.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Mean step, ``dac_codes``
     - Probe step, ``prbs``
     - Worst residual with the code held, ``cal``
   * - tt
     - 0.502 uA
     - 0.502 uA
     - 0.39 uA (read at -40 C)
   * - ss_cold
     - 0.490 uA
     - 0.490 uA
     - 0.55 uA (read at 85 C)
   * - ss_hot
     - 0.492 uA
     - 0.492 uA
     - 0.28 uA (read at -40 C)
   * - ff_cold
     - 0.509 uA
     - 0.509 uA
     - 0.65 uA (read at 85 C)

Budgets
~~~~~~~

The design was laid out against the budgets below, each block's share of the receiver's current, gain, bandwidth, noise and offset. They are the design's own targets, not rows of the specification. The right-hand column gives what the built design reaches where a bench measures it.

.. list-table::
   :header-rows: 1
   :widths: 14 16 22 12 12 24

   * - Block
     - Current, typical
     - Gain and speed
     - Noise share, input-referred
     - Offset sigma, input-referred
     - Reached
   * - TIA
     - 1.5 mA (ML 50 to 100 uA, the bleed source the rest)
     - open-loop gain 12 or more in the band, Z_T 2.9 kOhm, 300 MHz with the photodiode at typical and 250 MHz at ss_hot
     - 60 nA (M1, R_F, R_g, bleed)
     -
     - see transimpedance and bandwidth above
   * - Replica
     - 0.38 mA
     - Z_T within 1.5 % of the main's over the corners
     - 90 nA (M1 with its 2 pF dummy, R_F, R_g)
     - 0.7 uA (M1, ML)
     - replica_zt_ratio of the ``tia`` bench
   * - DAC and threshold
     - 0.07 mA
     - a DAC step settles to 0.25 LSB in 40 ns, bias lines decoupled
     - 40 nA
     - 0.2 uA
     - 9 cycles to done at every corner, step 0.490 to 0.509 uA over the corners, residual with the code held at the far temperature 0.65 uA or less
   * - la_input
     - 0.5 mA (followers 2 x 0.1, tail 0.3)
     - gain 4 and 800 MHz or more, input common mode 0.45 to 0.8 V
     - 35 nA
     - 1 uA
     - 3.70 and 623 MHz drawn at typical, 546 MHz at ss_hot: short of the share
   * - la_stage, two
     - 0.3 mA each
     - gain 4 and 800 MHz or more each, the limiter 36 dB or more and 400 MHz or more
     -
     -
     - fitted by the model bench at every corner
   * - out_buffer
     - 0.5 mA
     - rail to rail into 50 fF, duty-cycle error under 10 % of a bit
     -
     -
     - 0 errors at bit centres in ``prbs``
   * - strongarm
     - dynamic
     - resolves 1 mV in 20 ns
     -
     - under 0.1 uA
     - input offset 4.59 mV or less over 8 seeds a corner (``strongarm_offset``, schematic), about 0.05 uA at the input
   * - bias
     - 0.2 mA
     -
     -
     -
     -

The shares add to about 4.5 mA and to some 120 nA of noise, and the offsets to about 1.3 uA sigma against the DAC's +-16 uA. The top-level targets at typical and at the worst corner were 69 and 67.5 dBohm (ff_cold), 300 and 250 MHz (ss_hot), peaking 0.5 and 1.2 dB, phase margin 60 and 50 deg, noise 120 and 160 nA, a residual within +-0.25 uA from the search and +-0.3 uA from the threshold path, 10 calibration cycles, and 4.5 mA. Headroom at ss_cold is held at 0.1 V above saturation on every saturated device, and 0.2 V on vb's PMOS source and on the followers' current sources. The CPU budgets on the extracted core are 15 minutes for ``prbs`` at a corner and 2 minutes for a ``cal`` sample.

la_input misses its 800 MHz share and its own row of 625 MHz. The drawn cell loses bandwidth to the capacitance of the follower wells and current-source drains on its shift nodes, and seven recorded attempts (listed in ``signoff/la_input.toml`` and in the design failures) did not recover it. The whole receiver still meets every row with it, because the TIA and not the limiter sets the chain's bandwidth.

Layout
~~~~~~

The three drawn cells, from ``make layout-png``:

.. image:: layout_tia_pair.png

.. image:: layout_la_input.png

.. image:: layout_dac.png
