Crossings
=========

The four corners that CI runs hold process, supply, temperature and the passives together. The crossings below pull them apart, and ``make crossings`` runs the short benches there once, outside CI (``tia``, ``stability``, ``headroom``, ``noise`` and ``powerup``, from ``crossings/ortiva_crossings.toml``). Its rows hold the specification's limits on these figures and the project's own.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.71 V
     - 85 C
     - low
   * - ss_cold_low
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ss_hot_low
     - ss
     - 1.71 V
     - 85 C
     - low
   * - ff_cold_high
     - ff
     - 1.89 V
     - -40 C
     - high
   * - ff_hot_high
     - ff
     - 1.89 V
     - 85 C
     - high

Results
-------

The ``make crossings`` run of 2026-12-24 on commit adde7f1 (``signoff run crossings/ortiva_crossings.toml``, verdict SIGNOFF FAIL, 17 of 19 rows met) simulated tia_pair, la_input and dac from their extracted layouts and the other cells from their schematics. The decks of ``tia``, ``noise`` and ``stability`` run the second range after the first, so its AC rows are judged here too. Two rows miss: the replica's transimpedance against the main's, in both ranges, lies outside 1.5 % where the passives and the transistors move apart. Both stand in ``signoff/pending`` with the reason below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - ss_cold_low
     - ss_hot_low
     - ff_cold_high
     - ff_hot_high
   * - Transimpedance
     - at least 66 dBohm
     - 68.04
     - 67.57
     - 68.01
     - 70.13
     - 70.58
   * - Bandwidth
     - at least 180 MHz
     - 284.5
     - 336.8
     - 315.2
     - 255
     - 238.1
   * - Peaking
     - at most 1.5 dB
     - 0.1213
     - 0.09597
     - 0.1018
     - 0.1786
     - 0.1807
   * - Input-referred noise
     - at most 200 nA rms
     - 101.8
     - 75.87
     - 100.6
     - 63.39
     - 83.94
   * - Phase margin, main
     - at least 45 deg
     - 91.6
     - 89.23
     - 86.77
     - 94.06
     - 91.69
   * - Phase margin, replica
     - at least 45 deg
     - 100.5
     - 97.1
     - 98.24
     - 100.1
     - 100.4
   * - Least saturation margin (own row)
     - at least 100 mV
     - 140.8
     - 143.9
     - 180.9
     - 367.8
     - 154.6
   * - V_SD of vb's PMOS source (own row)
     - at least 200 mV
     - 493.7
     - 261.3
     - 366.3
     - 562.7
     - 669.6
   * - Power-up calibration cycles (own row)
     - at most 16 cycles
     - 9
     - 9
     - 9
     - 9
     - 9
   * - Power-up bit errors (own row)
     - at most 0 bits
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Power-up bits compared (own row)
     - at least 32 bits
     - 32
     - 32
     - 32
     - 32
     - 32
   * - Second range: transimpedance (own row)
     - at least 60 dBohm
     - 61.91
     - 61.51
     - 61.91
     - 64.03
     - 64.47
   * - Second range: bandwidth (own row)
     - at least 180 MHz
     - 203.5
     - 229.4
     - 213.6
     - 201.5
     - 186.8
   * - Second range: peaking (own row)
     - at most 1.5 dB
     - 0.08919
     - 0.06232
     - 0.06517
     - 0.1562
     - 0.1573
   * - Replica against main transimpedance (own row)
     - at least 0.985 and at most 1.015
     - 0.9884
     - 0.9966
     - 0.9834
     - 1.0179
     - 1.0068
   * - Second range: replica against main transimpedance (own row)
     - at least 0.985 and at most 1.015
     - 0.9637
     - 0.9788
     - 0.9540
     - 1.0198
     - 0.9994
   * - Second range: input-referred noise (own row)
     - at most 200 nA rms
     - 197.1
     - 141.5
     - 194.8
     - 117.9
     - 161.4
   * - Second range: phase margin, main (own row)
     - at least 45 deg
     - 106.7
     - 105.5
     - 103.2
     - 107.3
     - 104.1
   * - Second range: phase margin, replica (own row)
     - at least 45 deg
     - 98.92
     - 95.78
     - 96.65
     - 99.34
     - 99.49

The tightest saturation margin at the crossings is la_input's tail at ff_hot_low (140.8 mV, dark) and the pbias sink in ``bias`` at ss_cold_low (143.9 mV). The headroom bench reads every analog cell there, dark and at the limiter's balance point, as in CI.

Failures at the crossings
-------------------------

The first run of ``headroom`` at the crossings, on the schematic before any layout (``signoff sim crossings/ortiva_crossings.toml headroom`` of 2026-12-22), found two devices under 100 mV above saturation. la_input's tail had 50.7 mV at ff_hot_low and 66.4 mV at ff_hot_high, and the pbias sink in ``bias`` had 26.8 mV at ss_cold_low, as at the ss_cold corner. Both were mended in the circuit, as the design failures record, and the case stays as the own ``headroom`` row at 100 mV in CI and here.

The first run of 2026-12-23 stopped in ``headroom`` at every crossing, because the crossings' configuration did not list strongarm and done_buffer among that bench's cells once the bench read them. They were added, and the rerun above met every row.

The second range's first run at the crossings (``make crossings`` of 2026-12-23 on commit ccfb828, before CF1 and CF2) read its input-referred noise at 207.97 nA at ff_hot_low, over the 200 nA row. The replica's feedback resistors add as much noise as the main's, and the replica only gives a DC reference, so 1 pF across its feedback (CF1 and CF2 in ``tia_pair``) now band-limits that noise; the run above reads 197.1 nA there, and the first range's noise fell from 88.5 to 123.1 nA to 63.4 to 101.8 nA over the crossings.

The replica ratio is left as it is. The replica's M1R is a quarter of M1, so its 1/g_m term is four times the main's, and RSR (127 Ohm of res_high_po) stands in for the difference 3/g_m1. RSR follows the passives' corner and 3/g_m1 follows the transistors' and the temperature, so where they move apart the difference is left over: about -65 Ohm at ss_hot_low and +30 Ohm at ff_cold_high. Against the main's transimpedance it is twice as large in the second range, whose R_F is half. It moves the trip point by the threshold current times the ratio's departure from 1, at most -0.73 uA of 15.8 uA in the second range (ss_hot_low) and -0.26 uA of 7.9 uA in the first. The calibration does not cancel it, because it runs with the threshold off. A replica of the main's size would remove the term at about 1 mA more supply current, beyond the tracking mode's 3.6 mA budget.

