Model SNDR over the input common mode
=====================================

.. Written by python/sweeptable.py from the signoff run of sweeps/commonmode.toml. Run make commonmode to renew it.

The model bench runs with OTA1 at its lowest DC gain over input common modes of 0.30, 0.32, 0.55, 0.78 and 0.80 V in place of the ota bench's gain at 0.55 V. The gains come from the first integrator's common-mode deck (benches/integrator1_cm.sp) on the extracted integrator1 at the same corner, and every other block parameter, OTA1's noise estimate from .noise included, is the model bench's own. The SNDR is held to the specification's 56 dB and the gain to the 40 dB of the ota_gain row.

These results come from ``signoff run sweeps/commonmode.toml`` at commit 411ec39. Its verdict was FAIL.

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
   * - model SNDR in 500 Hz, 200 Hz sine at -6 dBFS, OTA1 at its lowest DC gain over input common modes of 0.30 to 0.80 V (extracted integrator1), OTA1 noise estimated from .noise
     - at least 56
     - 68.15
     - dB
     - slow_cold
     - 68.15
     - 69.138
     - met on the schematic
   * - OTA1's lowest DC gain over input common modes of 0.30 to 0.80 V, from the virtual-ground error of the clocked integrator (extracted integrator1)
     - at least 40
     - 19.843
     - dB
     - slow_cold
     - 19.843
     - 49.362
     - missed on the schematic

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
   * - sndr_commonmode
     - typical
     - 68.956
     - dB
     - schematic
     - not recorded
   * - sndr_commonmode
     - slow_cold
     - 68.15
     - dB
     - schematic
     - not recorded
   * - sndr_commonmode
     - fast_hot
     - 69.138
     - dB
     - schematic
     - not recorded
   * - ota1_gain_commonmode
     - typical
     - 47.402
     - dB
     - schematic
     - not recorded
   * - ota1_gain_commonmode
     - slow_cold
     - 19.843
     - dB
     - schematic
     - not recorded
   * - ota1_gain_commonmode
     - fast_hot
     - 49.362
     - dB
     - schematic
     - not recorded

No run left CPU figures in its logs.

Misses and failed runs
----------------------

These items of the run did not pass:

- spec ota1_gain_commonmode (fail): 19.8435 dB (at least 40) at slow_cold; 3 values from 19.843 to 49.362, 1 outside
- spec pending/sndr_commonmode (fail): nothing fails under the pending row commonmode:spec:sndr_commonmode: remove the row
