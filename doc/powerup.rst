Power-up
========

.. Written by python/sweeptable.py from the signoff run of sweeps/powerup.toml. Run make powerup to renew it.

The whole modulator is powered up with its clock running from the start of the supply ramp. The clock source's high level follows the supply, and it drives CLK through 50 Ohm with 5 ns edges. Each case is one run: a 10 us ramp followed by 30 cycles at DC inputs of -0.8, 0 and +0.8 of full scale, and a 1 ms ramp followed by 80 cycles at zero input, at the three corners of the specification and at its four crossings. A node of the clock generator counts as defined from the instant after which it sits within 10 % of VDD of a rail at 16 instants spread over every later half-cycle (a boost or cross line of a doubler may also sit at 1.5 VDD or above). The middle nodes of series stacks float while their stack is off and are left out. The logic rows also leave out the doubler nodes, which take their levels only at the first clock edges that pump them. The settling time runs from the end of the ramp, and the density is taken over the last 16 cycles.

These results come from ``signoff run sweeps/powerup.toml`` at commit 1314e8a. Its verdict was FAIL.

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
   * - supply at which the last node of the clock generator is defined, 10 us ramp with the clock running (transistors)
     - at most 0.6
     -  
     - V
     -  
     -  
     -  
     - not measured
   * - supply at which the last logic node of the clock generator is defined, the doubler nodes left out, 10 us ramp with the clock running (transistors)
     - at most 0.6
     -  
     - V
     -  
     -  
     -  
     - not measured
   * - from the end of a 10 us ramp until the bias current is within 5% and both output common modes within 20 mV of their final values (transistors)
     - at most 200
     -  
     - us
     -  
     -  
     -  
     - not measured
   * - bit density of the last 16 cycles against the input; the ideal loop stays within 0.15 over any 16 cycles (transistors)
     - at most 0.15
     -  
     - of full scale
     -  
     -  
     -  
     - not measured
   * - supply at which the last node of the clock generator is defined, 1 ms ramp with the clock running (transistors)
     - at most 0.6
     -  
     - V
     -  
     -  
     -  
     - not measured
   * - supply at which the last logic node of the clock generator is defined, the doubler nodes left out, 1 ms ramp with the clock running (transistors)
     - at most 0.6
     -  
     - V
     -  
     -  
     -  
     - not measured
   * - from the end of a 1 ms ramp until the bias current is within 5% and both output common modes within 20 mV of their final values (transistors)
     - at most 200
     -  
     - us
     -  
     -  
     -  
     - not measured
   * - bit density of the last 16 cycles against the input after a 1 ms ramp (transistors)
     - at most 0.15
     -  
     - of full scale
     -  
     -  
     -  
     - not measured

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

The runs took 49 CPU-minutes in all.

Misses and failed runs
----------------------

These items of the run did not pass:

- spec generator_defined_fast_ramp (error): 6 of 21 runs gave no value: at slow_cold cycles=30 dc_input=0 ramp_us=10, the command of bench powerup exited with 1: benchdeck: ngspice failed in powerup: doAnalyses: TRAN:  Timestep too small; time = 8.56047e-06, timestep = 2.5e-19: trouble with node "vdd"; see /work/main/build/sweeps/powerup/spec/powerup/slow_cold_cycles_30_dc_input_0_ramp_us_10/powerup.log; see build/sweeps/powerup/spec/powerup/slow_cold_cycles_30_dc_input_0_ramp_us_10/command.log
- spec generator_logic_defined_fast_ramp (error): 6 of 21 runs gave no value: at slow_cold cycles=30 dc_input=0 ramp_us=10, the command of bench powerup exited with 1: benchdeck: ngspice failed in powerup: doAnalyses: TRAN:  Timestep too small; time = 8.56047e-06, timestep = 2.5e-19: trouble with node "vdd"; see /work/main/build/sweeps/powerup/spec/powerup/slow_cold_cycles_30_dc_input_0_ramp_us_10/powerup.log; see build/sweeps/powerup/spec/powerup/slow_cold_cycles_30_dc_input_0_ramp_us_10/command.log
- spec settling_fast_ramp (error): 6 of 21 runs gave no value: at slow_cold cycles=30 dc_input=0 ramp_us=10, the command of bench powerup exited with 1: benchdeck: ngspice failed in powerup: doAnalyses: TRAN:  Timestep too small; time = 8.56047e-06, timestep = 2.5e-19: trouble with node "vdd"; see /work/main/build/sweeps/powerup/spec/powerup/slow_cold_cycles_30_dc_input_0_ramp_us_10/powerup.log; see build/sweeps/powerup/spec/powerup/slow_cold_cycles_30_dc_input_0_ramp_us_10/command.log
- spec density_fast_ramp (error): 6 of 21 runs gave no value: at slow_cold cycles=30 dc_input=0 ramp_us=10, the command of bench powerup exited with 1: benchdeck: ngspice failed in powerup: doAnalyses: TRAN:  Timestep too small; time = 8.56047e-06, timestep = 2.5e-19: trouble with node "vdd"; see /work/main/build/sweeps/powerup/spec/powerup/slow_cold_cycles_30_dc_input_0_ramp_us_10/powerup.log; see build/sweeps/powerup/spec/powerup/slow_cold_cycles_30_dc_input_0_ramp_us_10/command.log
- spec generator_defined_slow_ramp (error): 3 of 7 runs gave no value: at typical cycles=80 dc_input=0 ramp_us=1000, the command of bench powerup exited with 1: benchdeck: ngspice failed in powerup: doAnalyses: TRAN:  Timestep too small; time = 0.000700647, timestep = 2.5e-19: trouble with node "vdd"; see /work/main/build/sweeps/powerup/spec/powerup/typical_cycles_80_dc_input_0_ramp_us_1000/powerup.log; see build/sweeps/powerup/spec/powerup/typical_cycles_80_dc_input_0_ramp_us_1000/command.log
- spec generator_logic_defined_slow_ramp (error): 3 of 7 runs gave no value: at typical cycles=80 dc_input=0 ramp_us=1000, the command of bench powerup exited with 1: benchdeck: ngspice failed in powerup: doAnalyses: TRAN:  Timestep too small; time = 0.000700647, timestep = 2.5e-19: trouble with node "vdd"; see /work/main/build/sweeps/powerup/spec/powerup/typical_cycles_80_dc_input_0_ramp_us_1000/powerup.log; see build/sweeps/powerup/spec/powerup/typical_cycles_80_dc_input_0_ramp_us_1000/command.log
- spec settling_slow_ramp (error): 3 of 7 runs gave no value: at typical cycles=80 dc_input=0 ramp_us=1000, the command of bench powerup exited with 1: benchdeck: ngspice failed in powerup: doAnalyses: TRAN:  Timestep too small; time = 0.000700647, timestep = 2.5e-19: trouble with node "vdd"; see /work/main/build/sweeps/powerup/spec/powerup/typical_cycles_80_dc_input_0_ramp_us_1000/powerup.log; see build/sweeps/powerup/spec/powerup/typical_cycles_80_dc_input_0_ramp_us_1000/command.log
- spec density_slow_ramp (error): 3 of 7 runs gave no value: at typical cycles=80 dc_input=0 ramp_us=1000, the command of bench powerup exited with 1: benchdeck: ngspice failed in powerup: doAnalyses: TRAN:  Timestep too small; time = 0.000700647, timestep = 2.5e-19: trouble with node "vdd"; see /work/main/build/sweeps/powerup/spec/powerup/typical_cycles_80_dc_input_0_ramp_us_1000/powerup.log; see build/sweeps/powerup/spec/powerup/typical_cycles_80_dc_input_0_ramp_us_1000/command.log
