# Ortiva

Ortiva is an optical receiver front end for SKY130. It recovers 250 Mb/s NRZ data from a 2 pF on-chip photodiode at 15.8 uA peak photocurrent, on a 1.71 to 1.89 V supply from -40 to 85 C, and it cancels its own offset at power-up. A shunt-feedback TIA with an active-inductor load works against a dark quarter-scale replica, so the signal is differential from the first stage. The slicing threshold and a 6-bit offset DAC sum into the replica's input. A three-stage limiter and a CMOS buffer make the data, and at reset release a successive-approximation FSM reads a StrongARM comparator on the limiter output and sets the DAC.

```
                 +--------------+ out      +----------+   +----------+   +----------+   +------------+
 pd (2 pF) ----->| tia_pair     |--------->| la_input |-->| la_stage |-->| la_stage |-->| out_buffer |--> data
                 |  main TIA    |          +----------+   +----------+   +----------+   +------------+
                 |  replica 1/4 | ref_out       |              |              |      |
 ith --> threshold --> ref_in ->|------------->-+              |              |      v
 code[5:0] --> dac ----^        +--------------+                                   strongarm --> decision
 ibias --> bias: vb, pbias, nbias                                                      |
 clk, rst_n --> cal_fsm (SystemVerilog, d_cosim) <-------------------------------------+
                  --> code[5:0], busy, done --> cal_done
```

## Results

Every figure below comes from the schematic (xschem netlists with junction areas and estimated wire loads, no layout yet), in the `signoff run signoff/ortiva.toml` of 2026-12-22 at the four locked corners (tt; ss at 1.71 V, -40 and 85 C; ff at 1.89 V, -40 C). The worst corner is named. No figure is from an extracted layout or from the model, neither of which exists yet.

| Row | Limit | Worst figure | Where | Bench |
|---|---|---|---|---|
| Transimpedance | at least 66 dBohm | 67.62 dBohm | ff_cold | `tia` |
| Bandwidth (2 pF photodiode) | at least 180 MHz | 292.7 MHz | ss_hot | `tia` |
| Peaking | at most 1.5 dB | 0.16 dB | ss_cold | `tia` |
| Input-referred noise to 180 MHz, from .noise | at most 200 nA rms | 109.5 nA rms | ss_hot | `noise` |
| Phase margin, main TIA | at least 45 deg | 93.9 deg | ss_hot | `stability` |
| Phase margin, replica | at least 45 deg | 86.3 deg | ff_cold | `stability` |
| Residual offset after calibration, 8 seeds a corner | at most 1 uA | 0.41 uA | ff_cold, seed 3 | `cal` |
| Offset before trim, 8 seeds a corner | reported | -1.97 to 2.48 uA | | `cal` |
| Calibration cycles after reset release | at most 16 | 9 | every corner | `prbs` |
| Calibration after a reset in operation and in calibration | at most 16 | 9 | every corner | `prbs` |
| Bit errors, 127-bit PRBS7 at 15.8 uA | 0 | 0 of 127 | every corner | `prbs` |
| Supply current while decoding | at most 10 mA | 3.01 mA | tt | `prbs` |
| Bit errors at 8 uA peak, 4 uA threshold (stretch) | 0 | 0 of 127 | tt | `prbs_low` |
| Least saturation margin, code 63, threshold on (own row) | at least 0 mV | 26.8 mV | ss_cold | `headroom` |
| V_SD of vb's PMOS source (own row) | at least 200 mV | 264 mV | ss_cold | `headroom` |
| Spread of the own offset read by the three calibrations (own row) | at most 1 uA | 0.6 uA | ff_cold | `prbs` |

The tightest device in `headroom` is the NMOS that pulls the pbias diode in `bias`. The model bandwidth, the logic's bench and the FSM's flow rows are not built yet, and stand in `signoff/pending` with every other open part.

### Run time

CPU time of each bench at typical with one ngspice thread, measured with `/usr/bin/time` around `signoff sim` on 2026-12-22. The plan's budgets are 15 minutes for `prbs` at a corner and 1 minute for a `cal` sample.

| Bench | CPU time at tt |
|---|---|
| `tia` | 1.5 s |
| `stability` | 1.7 s |
| `headroom` | 1.7 s |
| `noise` | 34 s |
| `cal` | 50 s a sample, 8 samples |
| `prbs` | 25 s |
| `prbs_low` | 12 s |

A whole `signoff run` takes about 5 minutes on 8 cores.

## Using it

You need ngspice, xschem, Icarus Verilog, Python 3 with numpy and pytest, the SKY130A kit under `$PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. Until the layout, the model and the flow are built, a whole run ends `SIGNOFF OPEN`, with the open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds the netlists, the light stimuli and the FSM image, then runs the PRBS bench at typical and prints its figures |
| `make test` | Runs the unit tests, then `signoff run signoff/ortiva.toml` whole |
| `make netlists` | Netlists the xschem leaf cells into `build/xschem/` |
| `signoff sim signoff/ortiva.toml BENCH --corner tt` | Runs one bench at one corner while designing |

`.ci/run` installs what CI needs, runs `make test` and prints `signoff/pending`.

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: `tia_pair`, `bias`, `threshold`, `dac`, `la_input`, `la_stage`, `out_buffer`, `strongarm` |
| `netlist/` | Hand-written levels above the leaves: `frontend`, `limiter`, `ortiva`, and the d_cosim wrapper of the FSM |
| `rtl/` | `cal_fsm.sv` and its co-simulation wrapper |
| `benches/` | One ngspice deck a bench; `blocks/` holds block benches used while designing |
| `ortiva/` | Measurements run as post scripts: bandwidth, bit errors, calibration cycles, noise contributors, PRBS stimuli |
| `tests/` | pytest cases and Icarus testbenches; `cases/` holds inputs written for them, `faults/` the planted faults |
| `doc/` | The design review table and the design failures |

## Ports of the top cell

| Port | Direction | Function |
|---|---|---|
| pd | in | Photodiode cathode; its current leaves the TIA input |
| ith | in | Slicing threshold current, half the peak photocurrent (7.9 uA) |
| ibias | in | Bias current, 20 uA |
| clk | in | 10 MHz calibration clock |
| rst_n | in | Active-low reset; its release starts a calibration |
| data | out | Recovered data |
| cal_done | out | High once calibration has finished |
| vdd, vss | supply | 1.71 to 1.89 V |

The FSM's own ports (decision, code[5:0], busy, done, cal_range) are brought out on the analog part, `ortiva_analog`.

## Departures from the plan

- `tia_pair` has two more ports, fb and ref_fb, the ends of R_F and of the replica's R_F. The front end ties them to in and ref_in.
- `la_input` has no pbias port. Its follower sources take a low-overdrive gate voltage made inside the cell from nbias, as the design review's case m1 asks.
- `la_input` reaches 783 MHz and a gain of 3.6 at typical, under the plan's 800 MHz and 4. The three-stage limiter still reaches 572 MHz at typical, and the case is listed in `signoff/pending`.

## Calibration bench in `prbs`

The `prbs` bench runs the whole receiver with the FSM in Icarus through d_cosim. A dark offset current of 3.3 uA flows at the photodiode, stepped to -5.3 uA inside the last reset, so that the search has an offset to find. Four reset releases are applied: the first calibration, a reset after the first PRBS segment, a reset that cuts a calibration, and the calibration after it. The calibration figures are printed only when the three calibrations that finish read the receiver's own offset within 1 uA of each other, the code after the reset in operation matches the first, and a 32-bit segment after it decodes without error.

The design review of the plan, with the test or run that covers each case, is in `doc/design_review.rst`. The failures met while designing are in `doc/failures.rst`.
