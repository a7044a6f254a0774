Further mismatch seeds
======================

.. Written by python/sweeptable.py from the signoff run of sweeps/seeds.toml. Run make seeds to renew it.

The psrr bench runs on 16 mismatch samples at slow_cold and at fast_hot. make seeds passes --seed 1 to signoff, so the samples are seeds 10001 to 10016, none of which is one of the seeds 1 to 8 that CI uses. Each sample must meet the specification's 50 dB, and the worst is held to the 56 dB goal.

These results come from ``signoff run sweeps/seeds.toml`` at commit 1314e8a. Its verdict was FAIL.

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - first OTA differential-output PSRR, 10 mV ripple at 1 kHz on the supply, CMFB clocked, every further mismatch sample (transistors)
     - at least 50
     - 50.8
     - dB
     - fast_hot sample 10006
     - 50.8
     - 90.466
     - met on the schematic

Runs
----

Every value that a run gave, with the CPU time of the runs at its point. The netlist reads configured where the cells are simulated as the configuration sets them: the first integrator and the bootstrapped switch from their extracted layouts, every other cell from its schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Value
     - Unit
     - Netlist
     - CPU (s)
   * - psrr
     - slow_cold sample 10001
     - 62.206
     - dB
     - schematic
     - 345
   * - psrr
     - slow_cold sample 10002
     - 59.602
     - dB
     - schematic
     - 350
   * - psrr
     - slow_cold sample 10003
     - 69.456
     - dB
     - schematic
     - 358
   * - psrr
     - slow_cold sample 10004
     - 61.261
     - dB
     - schematic
     - 319
   * - psrr
     - slow_cold sample 10005
     - 60.302
     - dB
     - schematic
     - 325
   * - psrr
     - slow_cold sample 10006
     - 66.18
     - dB
     - schematic
     - 315
   * - psrr
     - slow_cold sample 10007
     - 60.125
     - dB
     - schematic
     - 305
   * - psrr
     - slow_cold sample 10008
     - 62.741
     - dB
     - schematic
     - 302
   * - psrr
     - slow_cold sample 10009
     - 55.468
     - dB
     - schematic
     - 297
   * - psrr
     - slow_cold sample 10010
     - 61.999
     - dB
     - schematic
     - 281
   * - psrr
     - slow_cold sample 10011
     - 66.992
     - dB
     - schematic
     - 285
   * - psrr
     - slow_cold sample 10012
     - 54.259
     - dB
     - schematic
     - 280
   * - psrr
     - slow_cold sample 10013
     - 64.086
     - dB
     - schematic
     - 291
   * - psrr
     - slow_cold sample 10014
     - 57.56
     - dB
     - schematic
     - 294
   * - psrr
     - slow_cold sample 10015
     - 58.386
     - dB
     - schematic
     - 288
   * - psrr
     - slow_cold sample 10016
     - 55.999
     - dB
     - schematic
     - 293
   * - psrr
     - fast_hot sample 10001
     - 62.747
     - dB
     - schematic
     - 293
   * - psrr
     - fast_hot sample 10002
     - 63.181
     - dB
     - schematic
     - 281
   * - psrr
     - fast_hot sample 10003
     - 65.118
     - dB
     - schematic
     - 305
   * - psrr
     - fast_hot sample 10004
     - 57.684
     - dB
     - schematic
     - 309
   * - psrr
     - fast_hot sample 10005
     - 59.326
     - dB
     - schematic
     - 300
   * - psrr
     - fast_hot sample 10006
     - 50.8
     - dB
     - schematic
     - 302
   * - psrr
     - fast_hot sample 10007
     - 62.206
     - dB
     - schematic
     - 302
   * - psrr
     - fast_hot sample 10008
     - 90.466
     - dB
     - schematic
     - 300
   * - psrr
     - fast_hot sample 10009
     - 64.309
     - dB
     - schematic
     - 279
   * - psrr
     - fast_hot sample 10010
     - 58.868
     - dB
     - schematic
     - 285
   * - psrr
     - fast_hot sample 10011
     - 54.253
     - dB
     - schematic
     - 283
   * - psrr
     - fast_hot sample 10012
     - 74.318
     - dB
     - schematic
     - 293
   * - psrr
     - fast_hot sample 10013
     - 66.772
     - dB
     - schematic
     - 283
   * - psrr
     - fast_hot sample 10014
     - 61.903
     - dB
     - schematic
     - 284
   * - psrr
     - fast_hot sample 10015
     - 53.165
     - dB
     - schematic
     - 275
   * - psrr
     - fast_hot sample 10016
     - 61.256
     - dB
     - schematic
     - 277

The runs took 160 CPU-minutes in all.

Misses and failed runs
----------------------

These items of the run did not pass:

- goals spec.psrr (fail): 50.8 (at least 56)
