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

The ``make crossings`` run of 2026-12-23 on commit 7382f75 with the crossings' headroom bench given strongarm and done_buffer (``signoff run crossings/ortiva_crossings.toml``, verdict SIGNOFF PASS, 11 of 11 rows met) simulated tia_pair, la_input and dac from their extracted layouts and the other cells from their schematics. Every row is met at every crossing.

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
     - 314.4
     - 375.3
     - 350.2
     - 281.5
     - 263.9
   * - Peaking
     - at most 1.5 dB
     - 0.12
     - 0.10
     - 0.10
     - 0.20
     - 0.19
   * - Input-referred noise
     - at most 200 nA rms
     - 121.9
     - 91.2
     - 120.1
     - 87.5
     - 115.0
   * - Phase margin, main
     - at least 45 deg
     - 91.2
     - 88.7
     - 86.4
     - 93.2
     - 91.0
   * - Phase margin, replica
     - at least 45 deg
     - 84.3
     - 79.1
     - 81.2
     - 85.5
     - 85.9
   * - Least saturation margin (own row)
     - at least 100 mV
     - 140.8
     - 143.9
     - 180.9
     - 367.8
     - 154.6
   * - V_SD of vb's source (own row)
     - at least 200 mV
     - 494
     - 261
     - 366
     - 563
     - 670
   * - Power-up calibration cycles (own row)
     - at most 16 cycles
     - 9
     - 9
     - 9
     - 9
     - 9
   * - Power-up decode errors (own row)
     - 0 bit errors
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

The tightest saturation margin at the crossings is la_input's tail at ff_hot_low (140.8 mV, dark) and the pbias sink in ``bias`` at ss_cold_low (143.9 mV). The headroom bench reads every analog cell there, dark and at the limiter's balance point, as in CI.

Failures at the crossings
-------------------------

The first run of ``headroom`` at the crossings, on the schematic before any layout (``signoff sim crossings/ortiva_crossings.toml headroom`` of 2026-12-22), found two devices under 100 mV above saturation. la_input's tail had 50.7 mV at ff_hot_low and 66.4 mV at ff_hot_high, and the pbias sink in ``bias`` had 26.8 mV at ss_cold_low, as at the ss_cold corner. Both were mended in the circuit, as the design failures record, and the case stays as the own ``headroom`` row at 100 mV in CI and here.

The first run of 2026-12-23 stopped in ``headroom`` at every crossing, because the crossings' configuration did not list strongarm and done_buffer among that bench's cells once the bench read them. They were added, and the rerun above met every row.
