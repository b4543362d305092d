# Ortiva

Ortiva is an optical receiver front end for SKY130. It recovers 250 Mb/s NRZ data from a 2 pF on-chip photodiode at 15.8 uA peak photocurrent, on a 1.71 to 1.89 V supply from -40 to 85 C, and it cancels its own offset at power-up. With the `range` pin high it takes a 4 pF photodiode at 31.6 uA peak instead, with R_F halved in both TIAs. A shunt-feedback TIA with an active-inductor load works against a dark quarter-scale replica, so the signal is differential from the first stage. The slicing threshold and a 6-bit offset DAC sum into the replica's input, and both are built from one 0.5/6 current unit fed from ibias, so the trim holds over corners and temperature. A three-stage limiter and a CMOS buffer make the data, and at reset release a successive-approximation FSM reads a StrongARM comparator on the limiter output and sets the DAC.

```
                 +--------------+ out      +----------+   +----------+      +----------+   +------------+
 pd (2/4 pF) --->| tia_pair     |--------->| la_input |-->| la_stage |--+-->| la_stage |-->| out_buffer |--> data
                 |  main TIA    |          +----------+   +----------+  |   +----------+   +------------+
                 |  replica 1/4 | ref_out       |                       |        |
 ith --> threshold --> ref_in ->|------------->-+                       |        v
 code[5:0] --> dac ----^        +--------------+                        |    strongarm --> decision
 ibias --> bias: vb, pbias, nbias --> unit_source: 20 uA into the dac   v
 chop, level[4:0] ---------------------------------------------> track_stage --> strongarm --> track_decision
 range --> tia_pair: R_F halved by a switched RF2 in the main TIA and the replica
 clk, rst_n, track, range, decision, data, track_decision --> cal_fsm (SystemVerilog, d_cosim)
                  --> code[5:0], busy, done --> cal_done; chop, level[4:0], track_en
```

## Results

The figures below come from `make test` of 2026-12-24, run by `.ci/run` on a clean clone of commit f5603b7 (the runs of commits ec43dc6, 69e7a3a and 8dc70be gave the same values), which ran `signoff run` on `signoff/ortiva.toml` at the four locked corners (tt; ss at 1.71 V, -40 and 85 C with high passives; ff at 1.89 V, -40 C with low passives) and ended `SIGNOFF OPEN`: every row of the specification is met, every row of the second range is met, and the one row missed is the tracking mode's own track_code_move, which stands in `signoff/pending` after three recorded attempts. With `track` and `range` low every row met before stays met. tia_pair, la_input and dac were simulated from their extracted layouts (capacitance only), and bias, unit_source, threshold, the two la_stage cells, track_stage, out_buffer, strongarm and done_buffer from their schematics, with estimated loads on the wires between cells. The sign-off tool labels every transistor-level row "met on the schematic", and its notes list the cells that it simulated from their schematics, those named above. The comparator's own row is simulated on schematic cells alone (strongarm, la_stage, out_buffer and bias). The model's rows come from the real-number model with its parameters fitted in the same run, the FSM rows from the model and the RTL in Icarus, and the slack and routing rows from the FSM routed by the OpenROAD flow. Every row with its least, typical and greatest value is in the datasheet, `doc/datasheet.rst`.

| Row | Limit | Worst figure | Where | Source | Bench |
|---|---|---|---|---|---|
| Transimpedance | at least 66 dBohm | 67.60 dBohm | ff_cold | extracted core | `tia` |
| Bandwidth (2 pF photodiode) | at least 180 MHz | 265.9 MHz | ss_hot | extracted core | `tia` |
| Peaking | at most 1.5 dB | 0.15 dB | ss_hot | extracted core | `tia` |
| Input-referred noise to 180 MHz, from .noise | at most 200 nA rms | 83.3 nA rms | ss_hot | extracted core | `noise` |
| Phase margin, main TIA | at least 45 deg | 86.9 deg | ss_hot | extracted core | `stability` |
| Phase margin, replica | at least 45 deg | 97.3 deg | ss_cold | extracted core | `stability` |
| Residual offset after calibration, 8 seeds a corner | at most 1 uA | 0.41 uA | ss_hot, seed 3 | extracted core | `cal` |
| Offset before trim, 8 seeds a corner | reported | -7.17 to 2.50 uA | | extracted core | `cal` |
| Calibration cycles after reset release | at most 16 | 9 | every corner | extracted core | `prbs` |
| Calibration after a reset in operation and in calibration | at most 16 | 9 | every corner | extracted core | `prbs` |
| Bit errors, 127-bit PRBS7 at 15.8 uA | 0 | 0 of 127 | every corner | extracted core | `prbs` |
| Supply current while decoding | at most 10 mA | 3.39 mA | tt | extracted core | `prbs` |
| Model chain bandwidth against the transistors' | within 10 % | 3.01 % | ss_hot | model and extracted core | `model` |
| FSM bench around the model: failed checks | 0 | 0 | | model and RTL | `fsm` |
| FSM outputs unknown after reset | 0 | 0 | | model and RTL | `fsm` |
| Worst setup slack, slow and fast, 5 % derate | at least 0 | 30.10 ns | | routed FSM | `flow` |
| Worst hold slack, slow and fast, 5 % derate | at least 0 | 0.209 ns | | routed FSM | `flow` |
| Routing violations | 0 | 0 | | routed FSM | `flow` |
| Bit errors at 8 uA peak, 4 uA threshold (stretch) | 0 | 0 of 127 | tt | extracted core | `prbs_low` |
| Residual offset with the code held, read at the far end of the temperature range, 8 seeds a corner (own row) | at most 1 uA | 0.71 uA | ff_cold, seed 2 | extracted core | `cal` |
| StrongARM input offset with the limiter as its driver, 8 seeds a corner (own row) | at most 10 mV | 4.59 mV | ss_hot, seed 6 | schematic | `strongarm_offset` |
| Model's own chain bandwidth (own row) | at least 180 MHz | 220.6 MHz | ss_hot | model | `model` |
| Least saturation margin of every analog cell, dark and at the limiter's balance, code 63 (own row) | at least 100 mV | 137.2 mV | ss_cold | extracted core | `headroom` |
| V_SD of vb's PMOS source (own row) | at least 200 mV | 261 mV | ss_cold | extracted core | `headroom` |
| Spread of the own offset read by the three calibrations (own row) | at most 1 uA | 0.26 uA | ss_hot | extracted core | `prbs` |
| Power-up, rst_n released 1 us after a 1 us supply ramp: calibration cycles after the release (own row) | at most 16 | 9 | every corner | extracted core | `powerup` |
| Power-up, rst_n released 1 us after a 1 us supply ramp: bit errors of the 32-bit segment (own row) | 0 | 0 of 32 | every corner | extracted core | `powerup` |
| Tracking: bit errors while the code follows a +1.0 uA dark step, 2500 bits (own row) | 0 | 0 of 2500 | every corner | extracted core | `track` |
| Tracking: final code against the power-up code plus the step (own row) | at most 1 LSB | 2.04 LSB, unmet (listed in `signoff/pending`) | ss_cold | extracted core | `track` |
| Tracking: code steps in the dark gap, and after its fifth rising edge (own rows) | at most 1, and 0 | 0 and 0 | every corner | extracted core | `track` |
| Tracking: supply current (own row) | at most 3.6 mA | 3.38 mA | tt | extracted core | `track` |
| Tracking: balance code of the first la_stage against the power-up code, 8 seeds (own row) | at most 1 LSB | 0.58 LSB | tt, seed 2 | extracted core | `cal` |
| Replica against main transimpedance at 1 MHz (own row) | 0.985 to 1.015 | 1.0131 | ss_cold | extracted core | `tia` |
| Second range: transimpedance, 4 pF photodiode (own row) | at least 60 dBohm | 61.48 dBohm | ff_cold | extracted core | `tia` |
| Second range: bandwidth (own row) | at least 180 MHz | 197.8 MHz | ss_hot | extracted core | `tia` |
| Second range: peaking (own row) | at most 1.5 dB | 0.12 dB | ss_hot | extracted core | `tia` |
| Second range: replica against main transimpedance (own row) | 0.985 to 1.015 | 0.9894 | ss_hot | extracted core | `tia` |
| Second range: input-referred noise to 180 MHz, from .noise (own row) | at most 200 nA rms | 160.4 nA rms | ss_hot | extracted core | `noise` |
| Second range: phase margins, main and replica (own rows) | at least 45 deg | 100.4 and 96.5 deg | ss_hot, ss_cold | extracted core | `stability` |
| Second range: residual offset, 8 seeds a corner (own row) | at most 1 uA | 0.61 uA | ff_cold, seed 3 | extracted core | `cal` |
| Range change: clock edges until cal_done falls (own row) | at most 3 | 3 | every corner | extracted core | `range_switch` |
| Range change: code steps until rst_n (own row) | 0 | 0 | every corner | extracted core | `range_switch` |
| Second range: calibration cycles after the dark reset (own row) | at most 16 | 9 | every corner | extracted core | `range_switch` |
| Second range: bit errors, 127-bit PRBS7 at 31.6 uA (own rows) | 0 | 0 of 127 | every corner | extracted core | `range_switch` |
| Second range: model chain bandwidth against the transistors' (own row) | within 10 % | 2.24 % | tt and ss_hot | model and extracted core | `model` |

The eight planted faults are caught: R_F drawn at R_g's width fails the bandwidth row, the la_stage pair typed ten times too wide fails the model's own chain bandwidth, the kept bit's polarity reversed, a search that never decides the LSB, a one-flop synchroniser, the tracker's code step reversed and a range change that leaves cal_done high each fail the FSM bench, and the deep n-well left out under ML fails tia_pair's LVS.

The DAC step that the `prbs` bench measures on its probe DAC in the same run reads 0.502 uA at tt, 0.490 uA at ss_cold, 0.492 uA at ss_hot and 0.509 uA at ff_cold (extracted dac), against 0.446 uA at ss and 0.562 uA at ff_cold that the review of the landed receiver read on the same probe before the DAC was made ratiometric to its unit (design review, section Review of the landed receiver). The offset before trim also narrowed, from -5.00 to 5.02 uA in the `make test` of the release on commit d73b7f7 (the same three cells extracted) to -1.12 to 2.39 uA in the run of commit 4cc0839. In this run it reads -7.17 to 2.50 uA, because the two capacitors added to tia_pair shift the fixed-seed mismatch draws of every later device, and seed 7 now reads -5.1 to -7.2 uA at every corner; the calibration leaves it at 0.03 to 0.27 uA. Most of the earlier spread was the corner shift of the DAC's zero, because its sinks mirrored a reference of another geometry and code 32 nulled only at typical, and not the per-finger mismatch of the extracted cells to which this README had put it down. The tightest devices in `headroom` are la_input's follower sources at the limiter's balance point.

Long records on the model, too long for CI, are in the datasheet: a calibration over 1000 drawn offsets and a PRBS15 record of a whole period with input noise sized from the `noise` bench.

The same short benches also ran once at the crossings of process, supply, temperature and passives (`make crossings`), where every row is met. The table is in `doc/crossings.rst`.

### Drawn cells

Each drawn cell is a short Magic Tcl script in `layout/` that places the kit's device generators and wires them with explicit paint. Its own configuration, `signoff/NAME.toml`, runs DRC (KLayout and Magic), LVS and extraction, and holds one own row on the cell alone. The figures are from the same `make test`, on the extracted netlists at the four corners (tia_pair with the second range's switches and resistors and the replica's feedback capacitors, drawn in this release).

| Cell | Area | Devices extracted | Wiring | Own row | Worst figure | Verdict |
|---|---|---|---|---|---|---|
| tia_pair | 7067 um2 | 263 | 502 fF | transimpedance with the photodiode and bias cell, at least 66 dBohm | 67.60 dBohm, ff_cold | SIGNOFF PASS, with the planted deep n-well fault caught by LVS |
| la_input | 2520 um2 | 159 | 316 fF | gain into la_stage, at least 3.2 | 3.64, ff_cold | SIGNOFF OPEN |
| | | | | bandwidth into la_stage, at least 625 MHz | 546 MHz, ss_hot (unmet) | |
| dac | 9788 um2 | 224 | 1053 fF | least step over the 64 codes, at least 0.25 uA | 0.475 uA, ss_hot | SIGNOFF PASS |
| | | | | worst differential nonlinearity, at most 0.5 LSB | 0.035 LSB, ss_hot | |

la_input's bandwidth row was set at 90 % of the schematic's worst corner before the layout. The drawn cell loses bandwidth to the capacitance of its follower wells and current-source drains on the shift nodes, and after seven recorded attempts it stays unmet in `signoff/pending` with its best figure. A trial with the shift nodes' wiring replaced by the devices' own extracted capacitance reaches 595 MHz, so routing alone can't meet the row. The whole receiver still meets every row with the drawn la_input.

The cells are matched as follows. In tia_pair the 4 replica units of M1 and MB sit symmetrically among the 16 main units of each row, ML and MLR sit in isolated p-wells over deep n-well, R_F, R_FR and the second range's RF2 and RFR2 lie side by side between dummy strips in the order R_FR, R_F, RF2, RFR2, so that each range's parallel pair has its centre where the replica's has, the switches MS and MSR lie in one row as main, replica, replica, main between dummies, and the R_g strings are equal 25 um segments. The la_input pair is ABBA ABBA with dummies at both ends, its current sources form a cross-coupled quad about the follower diode MD and MPT, and the tail's diode MTD sits at the centre of MT's row between dummy fingers. The DAC's 63 sink units, the 40 units of its reference diode MR, the 32 units of MF and one dummy form an 8 x 17 array inside a ring of dummies, with each group spread about the array's centre, and MSD and MS lie ABBAABBA between dummies in the PMOS row above it. `tests/test_centroids.py` reads the built layouts and checks that the gate centroids of main and replica, the centres of RF with RF2 and of RFR with RFR2, the switches' centres, of the pair's halves and current sources, of every DAC bit with MR and MF (bit 0, a single unit, with the core dummy opposite it), and of MS with MSD coincide.

![tia_pair](doc/layout_tia_pair.png)

![la_input](doc/layout_la_input.png)

![dac](doc/layout_dac.png)

The views are drawn from the built layouts by `make layout-png` (`layout/plot_layouts.py`).

### Run time

The whole `.ci/run` on a clean clone of commit 8dc70be, the last run, took 15767 s of user and 159 s of system CPU time, 265.4 CPU-minutes in all, and 49.1 minutes of wall time on 8 cores, measured with `/usr/bin/time` around it on 2026-12-24 with an empty HOME and nothing else running on the machine. The run of commit 69e7a3a before it took 15123 s of user and 167 s of system CPU time, 254.8 CPU-minutes, and 49.1 minutes. The values of both agree with those of the run of commit f5603b7 in every figure that the datasheet's rows tables print (four significant digits), their fitted model parameters are the same to the last digit, and the plots that `make plots` drew from the run of 8dc70be are the committed ones byte for byte. The run of commit ec43dc6 before it, whose values matched f5603b7's to the last digit, took 19118 s of user and 182 s of system CPU time, 321.7 CPU-minutes, and 60.5 minutes of wall time, and that of f5603b7 took 14687 s of user and 153 s of system CPU time, 247.3 CPU-minutes, and 49.9 minutes of wall time. Each of these is over the budget of 150 CPU-minutes that lets CI end within 120 minutes on a machine of 2 cores, and the miss stands in `signoff/pending`. The same benches vary widely between runs on this machine. Two hours before the run of f5603b7 a clean clone of commit ad72c6e, whose benches, circuits and logic differ from f5603b7's only in the model's fit of C_F, took 11978 s of user and 140 s of system CPU time, 202.0 CPU-minutes, and 41.0 minutes of wall time, while six runs of the `model` bench and one of `fsm` ran beside it (their CPU time is not in that figure). Read from the run folders' file times by a short script that is not part of the project, every bench of the later run took about 20 % longer (cal 1.20, track 1.21, prbs 1.24, powerup 1.21 times), so the change did not cost it; what slowed the machine was not found. It went on slowing through the morning: a `prbs` corner took 4.1, 5.2, 5.6 and 7.3 minutes of wall time in the runs of ad72c6e, f5603b7, 72d9619 and ec43dc6, and in the run of 72d9619 every corner of `track` passed its time-out of 30 minutes and the run failed (Design failures, section Background tracking). Earlier clean-clone runs of the same benches took 179.0 CPU-minutes (commit c95b9f8, 33.9 minutes of wall time) and 194.3 (commit a031cec, 38.4 minutes); the run of commit 4cc0839 (the second range without the replica's feedback capacitors) took 196.4, and that of the release before it (commit ac7a901, without the second range) 166.9.

Each bench's share in the run of commit c95b9f8, read as the wall time of each of its simulations (from its deck's start to its last file's write), with eight running at a time on the 8 cores, so each figure includes some slowing from the others:

| Bench | Runs | Each | Total |
|---|---|---|---|
| `track` (12.3 us simulated, reltol 1e-3) | 4 corners | 17.1 min | 68.3 min |
| `cal` (search, the trip at two temperatures, the tracking case at DC, the second range's search and trip) | 32 samples | 80 s | 42.7 min |
| `prbs` (6.9 us simulated, reltol 1e-3) | 4 corners | 214 s | 14.3 min |
| `strongarm_offset` | 32 samples | 22 s | 11.7 min |
| `range_switch` (4.85 us simulated, reltol 1e-3) | 4 corners | 115 s | 7.6 min |
| `powerup` (reltol 1e-3) | 4 corners | 75 s | 5.0 min |
| `model` (both ranges) | 4 corners | 73 s | 4.9 min |
| `noise` (both ranges) | 4 corners | 44 s | 2.9 min |
| `headroom` | 4 corners | 30 s | 2.0 min |
| `flow` | once | 104 s | 1.7 min |
| `prbs_low` | once | 95 s | 1.6 min |
| `stability`, `tia` (both ranges) | 4 corners each | 23 and 10 s | 2.1 min |
| `fsm` | once | 83 s | 1.4 min |

The rest of the run is the builds, the drawn cells' own configurations, the unit tests and the planted faults (the receiver's seven faults took 283 s of wall time). The second range added about 25 CPU-minutes: `range_switch` (7.6 minutes, within its stated budget of 4 minutes a corner), the second range's search and trip in `cal` (42.7 against 31.6 minutes in the release before), and the second range's AC runs and model fits (about 4 minutes). The `fsm` bench got faster (83 against 154 s) because the model now steps in a static task. `track` alone is still nearly 40 % of the run, at about 83 s a simulated microsecond against 31 s for `prbs` and 24 s for `range_switch` at the same tolerance; where its extra time goes has not been measured. The levers left are in the plan's section CPU budget; they were not taken in this issue. The tracking case in the second range (`make record-track-range2`) took 1009 s of user and 5 s of system CPU time at tt, and stays outside CI.

## Using it

You need ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy and pytest (and matplotlib for the plots), the SKY130A kit under `$PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds the netlists, the layouts, the light stimuli and the FSM image, then runs the PRBS bench at typical and prints its figures |
| `make test` | Runs the unit tests, then `signoff run` on tia_pair, la_input, dac and the whole receiver |
| `make netlists` | Netlists the xschem leaf cells into `build/xschem/` |
| `make layout` | Draws the three cells into `build/layout/` with Magic in batch |
| `make crossings` | Runs the short benches at the crossings (outside CI) |
| `make inductor-sweep` | Sweeps the active inductor's R_g and C_x with the `tia` bench |
| `make model-params` | Copies the model's parameters fitted by the last whole sign-off run into `model/params/` |
| `make model-params-sim` | Fits the model at each corner with the model bench alone and writes `model/params/` |
| `make record-cal`, `make record-prbs` | Run the long records on the model (outside CI) into `doc/records/` |
| `make record-track-inputs`, `make record-track` | Run the block mismatch and noise inputs of the tracking record, then the record on the model (outside CI) |
| `make record-track-range2` | Runs the `track` bench's case once in the second range at typical on transistors (about 20 CPU-minutes, outside CI) |
| `make plots` | Draws the datasheet's plots from the last sign-off run's output |
| `signoff sim signoff/ortiva.toml BENCH --corner tt` | Runs one bench at one corner while designing |

`.ci/run` installs what CI needs, runs `make test` and prints `signoff/pending`.

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: `tia_pair`, `bias`, `unit_source`, `threshold`, `dac`, `la_input`, `la_stage`, `track_stage`, `out_buffer`, `strongarm`, `done_buffer` |
| `netlist/` | Hand-written levels above the leaves: `frontend`, `limiter`, `ortiva`, and the d_cosim wrapper of the FSM |
| `layout/` | Magic Tcl scripts of tia_pair, la_input and dac, and the script of the layout views |
| `rtl/` | `cal_fsm.sv` and its co-simulation wrapper |
| `model/` | The receiver's real-number model, its testbenches (step, FSM, long records) and the parameters fitted at each corner |
| `flow/` | The FSM's OpenROAD configuration, constraints and timing script |
| `benches/` | One ngspice deck a bench; `blocks/` holds block benches and the inductor sweep used while designing |
| `ortiva/` | Measurements run as post scripts or command benches: bandwidth, bit errors, calibration cycles, headroom, noise contributors, stimuli, layout centroids, block fits, the model, the FSM bench, the flow and the long records |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `crossings/` | The crossings' configuration, kept out of CI |
| `tests/` | pytest cases and Icarus testbenches; `cases/` holds inputs written for them, `faults/` the planted faults |
| `doc/` | The datasheet with its plots and records, the design review, the design failures and the crossings |

## Ports of the top cell

| Port | Direction | Function |
|---|---|---|
| pd | in | Photodiode cathode; its current leaves the TIA input |
| ith | in | Slicing threshold current, half the peak photocurrent (7.9 uA, or 15.8 uA in the second range) |
| ibias | in | Bias current, 20 uA |
| clk | in | 10 MHz calibration clock |
| rst_n | in | Active-low reset; its release starts a calibration. Hold it low for at least 1 us after vdd and ibias are up. A sooner release, or rst_n tied to vdd, calibrates on an unsettled bias and can end on a wrong code with cal_done high, and the data then fail until rst_n is pulsed again |
| track | in | Background tracking: high, the offset code keeps following the offset while the receiver decodes; low, the code holds after calibration |
| range | in | Photodiode range: low, up to 2 pF; high, up to 4 pF with R_F halved. A change drops cal_done and holds the code until rst_n is pulsed with the input dark |
| data | out | Recovered data |
| cal_done | out | High once calibration has finished |
| vdd, vss | supply | 1.71 to 1.89 V |

The FSM's own ports (decision, code[5:0], busy, done, cal_range, and for tracking chop, level[4:0], track_en and track_decision) are brought out on the analog part, `ortiva_analog`.

## Design notes

### Active inductor

ML's load impedance rises from 1/g_mL towards R_g above 1/(2 pi R_g (C_gs + C_x)), so it acts as an inductance of R_g (C_gs + C_x)/g_mL in series with 1/g_mL. The specification's starting rule for flat shunt peaking, R_g C_gs/g_m = 0.4 C_tot/g_m^2, takes g_m as g_mL and C_tot as the capacitance of `out`. The operating point at typical on the schematic (`signoff sim benches/blocks/inductor_rule.toml inductor_rule --corner tt`, 2026-12-22) gives g_mL = 1.24 mS and C_gs = 21.9 fF. The drain junctions of M1 and MB (39.3 and 29.1 fF) and the 10 fF wire estimate put at least 78 fF on `out`, before la_input's gate and the overlaps. The rule then asks for R_g of at least 1.16 kOhm, an inductance of some 20 nH whose zero lies in the gigahertz range, far above the band. It is written for a stage whose own output node sets the bandwidth, and in this TIA the 2 pF photodiode at the input does. What the inductor must do here is hold the loop gain up through the band, so the TIA uses R_g of 100 um of 0.35 um res_high_po (93 kOhm at the kit's nominal 325 Ohm a square) with C_x a 6 um MIM square (about 72 fF at 2 fF/um2). By hand from those nominal values, R_g (C_gs + C_x) is 8.7 ns and the inductance 7.1 uH, with the load rising from about 18 MHz.

The values were chosen with the `tia` bench swept over R_g's length and C_x's side (`make inductor-sweep`, which runs `benches/blocks/inductor_sweep.sh`; the replica's R_g and C_x follow in step). The run of 2026-12-22 on the schematic gave, in part:

| R_g length | C_x side | Bandwidth tt | Bandwidth ss_hot | Bandwidth ff_cold | Peaking ff_cold |
|---|---|---|---|---|---|
| 50 um | none | 221.7 MHz | 208.8 MHz | 241.9 MHz | 0.03 dB |
| 100 um | none | 258.4 MHz | 244.5 MHz | 278.6 MHz | 0.02 dB |
| 100 um | 4 um | 292.1 MHz | 284.4 MHz | 306.8 MHz | 0.04 dB |
| 100 um | 6 um | 305.5 MHz | 298.7 MHz | 319.4 MHz | 0.14 dB |
| 100 um | 8 um | 313.3 MHz | 306.5 MHz | 326.9 MHz | 0.25 dB |
| 150 um | 8 um | 313.9 MHz | 306.4 MHz | 328.3 MHz | 0.34 dB |

Past 100 um and 6 um the bandwidth gains little while the peaking grows, and the longer strip adds R_g's noise, so the TIA stops there. The transimpedance does not move across the sweep (69.17 dBohm at typical).

### Bias

The pbias diode is one 2 um unit at 20 uA, half the density of the 1 um unit first drawn, so that the NMOS feeding it keeps 100 mV above saturation at ss_cold. MB, MBR and the bias copy are doubled in width to keep their currents. la_input's tail takes its gate from a local diode at a quarter of nbias's current density, fed from the follower mirror, so that it keeps 100 mV at ff, 85 C and 1.71 V, where nbias's overdrive is largest and the shift level lowest.

### Offset DAC and threshold

The DAC is offset-binary. Its 63 sinks are copies of one 0.5/6 um unit, which mirror a local diode MR of 40 units, and MS returns the current of 32 units (MF) through a PMOS mirror, so code 32 nets to zero and each code is one unit at every corner. MR takes its 20 uA from `unit_source`. There two series pairs of MREF's 4/1 unit copy ibias at about 0.9 of its value, with an output conductance too small to matter, and a mirror of 9 to 10 low-Vt PMOS fingers of 2.5/2 returns that as 20 uA with its V_SG close to the V_SD at its output. The threshold's half-LSB sink is two units in series on the same gate, and the ith mirror is 32/8 so that the switch below MM costs little of ith.

| Corner | Mean step, drawn dac (`dac_codes`) | Probe step in `prbs` | Worst residual with the code held at the far temperature (`cal`) |
|---|---|---|---|
| tt | 0.502 uA | 0.502 uA | 0.39 uA |
| ss_cold | 0.490 uA | 0.490 uA | 0.55 uA |
| ss_hot | 0.492 uA | 0.492 uA | 0.28 uA |
| ff_cold | 0.509 uA | 0.509 uA | 0.65 uA |

The figures are from the run of the Results, with dac and the rest of the core extracted as stated there. `dac_codes` holds ref_in at 0.5 V, and its mean step is the current from code 0 to code 63 over 63. `cal` calibrates at the corner's temperature, holds the code, and reads the trip point again at 85 C from the cold corners and at -40 C from the others, in the same ngspice run.

The trim still moves over temperature by 0.1 to 0.5 uA, and mostly to the negative side from cold to hot. In a copy of `cal` that also read the DAC's and the threshold's currents at each trip point (run by hand at ss_cold and ff_cold on the 8 seeds, and not part of the project), the DAC gave 0.1 to 0.3 uA of that. Its zero moves because MF's drain sits at the PMOS diode and the sinks' drains at ref_in, which move apart with temperature. The rest is the offset itself, mostly a voltage through R_F, whose value rises with temperature. A DAC of current copies can't follow a voltage offset, so a draw far from code 32 drifts most.

### Output buffer

out_buffer slices the limiter's output into data. Its lvt input pair is loaded by an lvt PMOS diode on each side, so both sides see the same load and the tail stays up while the limiter clips, and 1:1 copies of the two diode currents pull the output node up and down (MO1 directly, MO2 through the NMOS mirror MN1 and MN2). Every buffer device keeps at least 180 mV above saturation at every corner in `headroom`.

### Power-up

The `powerup` bench ramps vdd from 0 to its corner value in 1 us from a transient whose every node starts at 0 V (`uic`, with no operating point), holds rst_n low through 50 Ohm until 2 us, and then reads the calibration and a 32-bit segment at 15.8 uA.

## Design choices and shortfalls

The design's budgets for each block are in the datasheet (`doc/datasheet.rst`, section Budgets). These choices and shortfalls stand against them.

- `tia_pair` has two more ports, fb and ref_fb, the ends of R_F and of the replica's R_F. The front end ties them to in and ref_in.
- `la_input` has no pbias port. Its follower sources take a low-overdrive gate voltage made inside the cell from nbias, as the design review's case m1 asks. Its tail has its own diode, as the bias notes say.
- `la_input` reaches 802 MHz and a gain of 3.66 at typical on the schematic (`la_input_ac`, `signoff sim --schematic` of 2026-12-22) and 623 MHz and 3.70 drawn (`la_input_ac` in the `make test` of the Results), under its budget of 800 MHz and 4. The case is listed in `signoff/pending`.
- `cal` finds its trip points by bisection of single operating points to 0.02 uA rather than by a coarse sweep and 0.05 uA steps, as first designed. Every DC point of the receiver costs a gmin-stepped solve whether swept or not, so a dozen points reach a finer figure than the 38 of the sweeps.
- The `prbs` bench reads the calibration codes at the DAC step measured in the same run, by a second DAC with its own bias cell and supply stepped from code 0 to 63 before the first reset release. The step moved by about 12 % over the corners before the DAC was made ratiometric, and at the nominal 0.5 uA the drawn receiver's three codes at ff_cold then read 1.1 uA apart although its search followed the offset. It now moves by 4 %, and the bench still reads the codes at the measured step.

## Calibration bench in `prbs`

The `prbs` bench runs the whole receiver with the FSM in Icarus through d_cosim. A dark offset current of 3.3 uA flows at the photodiode, stepped to -5.3 uA inside the last reset, so that the search has an offset to find. Four reset releases are applied: the first calibration, a reset after the first PRBS segment, a reset that cuts a calibration, and the calibration after it. The calibration figures are printed only when the three calibrations that finish read the receiver's own offset within 1 uA of each other, the code after the reset in operation matches the first, and a 32-bit segment after it decodes without error.

The design review of the plan, with the test or run that covers each case, is in `doc/design_review.rst`. The failures met while designing are in `doc/failures.rst`.
