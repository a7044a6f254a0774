Design review
=============

The architecture of dumsd2 was reviewed before any circuit was drawn, by working concrete cases
through it at the worst corner. The table keeps each case that held, its severity, the fix and the
test or run that covers it. A second set of cases (R1 to R3) came from a later reading of the
architecture and the requirements, a third (DR11 to DR14) from the review of the first
whole-modulator runs, and a fourth (DR15 to DR18, DR20, DR22 and DR29) from the review of the
built specification. DR19 and DR21 concern the chopper and the third-order loop, and come with those
parts. Each figure says whether it comes from the schematic or from the
extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - covered by
   * - DR1
     - high
     - CPU time. A 288-cycle whole-modulator run with too many MOS and a small time step would take
       longer than its budget of 12 CPU-minutes, and CI longer than 30 minutes.
     - At most 350 MOS (304 are used), one doubler per phase shared by every bootswitch and gate
       driver of that phase, TMAX of 0.2 us, only measured nodes saved, ``minutes = 45`` on long
       benches. The measured cost is in the section below.
     - the sine bench prints ``rusage`` at the end of its log
   * - DR2
     - high
     - The AC benches have no valid operating point: the switched-capacitor CMFB node, the
       bootstrapped gates and the summing nodes are set only by leakage at DC.
     - The ota and cmfb benches find the operating point from a clocked transient first, then hold
       those nodes through 1 GH inductors for ``.ac``, with the switches frozen in the phase under
       test. Both are one command bench, ``python/loopbench.py``, with no blanket load.
     - ota and cmfb benches, which print the output common mode of both steps; the phase-margin
       tests in ``tests/test_loopgain.py``
   * - DR3
     - medium
     - Phase margin in phi2 only. In phi1 the feedback factor rises and the load falls.
     - Both phase networks of both OTAs are measured and the worst is printed.
     - ota bench (four loop margins)
   * - DR4
     - high
     - PSRR of an open integrator. A mismatch offset integrates and drifts v1 by tens of millivolts,
       which a plain sine fit reads as millivolts at 1 kHz.
     - Ripple 0 and ripple 10 mV run in one deck by ``alterparam`` with the same mismatch draw, and
       the 1 kHz Hann-weighted fit is taken of the difference of v1. The ripple starts after four
       clock cycles, so that both runs integrate the same start-up.
     - psrr bench; ``tests/test_psrr.py`` (50 mV drift plus a 30 uV tone)
   * - DR5
     - high
     - A plain sine fit over too few cycles misses 0.02 of full scale on an ideal loop.
     - 32 warm-up and 256 fitted cycles, Hann-weighted fit of sine, cosine and offset.
     - sine bench; ``tests/test_sinefit.py`` (ideal-loop bitstreams at 0.5 and 0.25, and the factor
       of 2 caught)
   * - DR6
     - medium
     - A bootswitch on the floating cmfb node pumps its gate charge into that node and shifts the
       output common mode.
     - Switches at the cmfb node are plain NMOS driven by a gate driver at the VBREF level, and every
       bootswitch has its ``in`` on the driven side.
     - cmfb bench (common-mode error against VCMO)
   * - DR7
     - medium
     - Start-up. From zero charge the output common mode converges slowly when Cs_cm is small against
       Cc, and a short warm-up leaves v1 displaced.
     - Cs_cm/Cc = 1 in the CMFB, 32 warm-up cycles in every whole-circuit bench, and every transient
       of the whole circuit starts from uncharged capacitors with a 10 us supply ramp.
     - startup row; the sine and density benches print v1 and its common mode at the start of the
       window
   * - DR8
     - medium
     - Leakage of the bootstrapped gate at fast_hot opens the switch early.
     - A 150 fF floating capacitor and a minimum-length pull-down, which leaks less than a long one
       in this kit (see the design notes).
     - ron bench, which prints ``gate_droop_v``
   * - DR9
     - medium
     - Density window. A model started from zero against transistors in a settled state differs by a
       large part of the 0.02 limit.
     - 32 warm-up cycles; the density bench prints the v1 and v2 at the start of its window, for the
       model to start from.
     - density bench; the model half is not built yet
   * - DR10
     - medium
     - Flicker noise was budgeted for the input pair only, but the kit's PMOS flicker is larger.
     - Every OTA device group is budgeted.
     - noise bench, which prints each group's share
   * - R1
     - high
     - At fast_hot with a low-impedance driver and +0.8 of full scale, the input switch's gate rises
       to about 1.85 V while the input plate of Cs1 still sits at VREFN, so gate-drain stress reaches
       about 1.5 V. A bench with a 10 kOhm source hides it.
     - A 10 kOhm rppd is placed on chip between each input pin and its switch, so the switch input
       follows the plate at turn-on.
     - stress bench, driven from 50 Ohm at +0.8 and -0.8 of full scale with both values of D inside
       the window
   * - R2
     - high
     - A signed 19-bit sinc3 decimator wraps to negative full scale for an all-ones bitstream
       (64^3 = 262,144).
     - 20-bit signed registers and output with +1/-1 input coding.
     - decimator bench, which runs all-ones and all-zeros streams of 1,024 bits beside the model's
       bitstream
   * - R3
     - high
     - Routing can couple a DAC gate line unequally into the two summing nodes. 10 fC a cycle on
       Cs1 = 1 pF uses the whole 0.02 density limit, and a schematic run cannot show it.
     - The first integrator is drawn with every gate line kept off the summing-node tracks
       (0.01 fF of coupling each) and the p and n tracks mirrored, and density_error runs at every
       corner with its extraction in the modulator.
     - density_error; charge_offset in the integrator1 configuration
   * - DR11
     - high
     - CI budget. psrr (24 samples), density (6 runs) and sine (3 runs) alone used up the CI
       budget before the other benches, the model, the flow and the fault reruns were counted.
     - A cost table of every long run at each corner, with its CPU, time points and Newton
       iterations, kept current from the runs (below), against 240 CPU-minutes for CI.
     - the table below; every long bench prints ``rusage`` at the end of its log
   * - DR12
     - high
     - Per-run budget. 288 cycles in 10 CPU-minutes allows 2 s and about 400 time points a cycle at
       about 300 MOS, where the first landing took 7.1 s and 1,056 points a cycle at 364 MOS.
     - Five shared gate drivers in place of eleven (304 MOS), delayed phases that rise with their
       phases, slow logic edges, trtol 20. See the table below for what was reached.
     - the sine bench's ``rusage`` at typical, recorded below with points and iterations
   * - DR13
     - medium
     - Shared gate lines. A line that runs past the 40-unit array to the second integrator and
       both CMFBs (about 300 um) pushes the driver's bottom plate below vss when it takes its
       charge, which overstresses the start device at fast_hot.
     - Each shared line carries a 45 fF wire estimate, and each driver a 510 fF floating capacitor
       and a 250 fF bottom-plate capacitor to vss.
     - device_stress at fast_hot with the shared lines and their estimates
   * - DR14
     - high
     - A blanket load hides loop faults. 20 fF on every node also loads the OTA outputs and raised
       the worst phase margin by 3 to 10 deg.
     - No blanket option in any bench. The drawn cells are simulated from their extractions, the
       others carry per-node estimates, and the open integrators of the loop bench carry the
       wiring that the first integrator's extraction gives.
     - ota and cmfb benches at every corner, with no blanket option
   * - DR15
     - high
     - Bootstrap turn-on overlap. Each complement was one inverter after its phase, so the on path
       and the off path of every phase-1d bootswitch conducted together at turn-on: at fast_hot
       with +0.9 of full scale from 50 Ohm the first integrator's input switch kept 0.45 V of
       overdrive out of 1.1 V, and the overdrive moved with the input.
     - Built and withdrawn: a generator of cross-coupled NOR line pairs gave at least 1.74 ns of
       break-before-make and 0.79 VDD of overdrive (clock bench on commit 05c579e, extracted first
       integrator and bootswitch), but whole-modulator transients stopped with it in the CI run of
       commit 950c26e; every stop of its reruns came at the rise of phase 1d. A pass device at twice
       the length stopped none of eight fast_hot psrr runs, but a density run of the whole modulator
       at fast_hot stopped with it (design notes). The product keeps the earlier generator (-3.8 to -8.0 ns, 0.32 to 0.69 VDD),
       and the goals stand in ``signoff/pending``.
     - clock bench at every corner, goals on ``break_before_make`` (1 ns) and
       ``switch_overdrive`` (0.75 VDD) in ``signoff/dumsd2.toml``
   * - DR16
     - medium
     - Input common mode. Cs1 samples the input against VCM and returns to a reference, so the
       summing nodes settle at about 1.10 V - VIN_cm, and OTA1's pair leaves saturation near the
       top of that range at slow_cold. An input at a common mode of 0.30 V puts the summing nodes
       at 0.775 V there, and no document stated the range.
     - Measured and not mended at slow_cold. The first integrator's commonmode bench (extracted)
       meets the gain and offset rows at 0.55, 0.78 and 0.80 V at every corner, the offset row at
       every level and corner, and the gain row at 0.30 and 0.32 V at typical and fast_hot. At
       slow_cold OTA1 gives 19.8 dB at 0.30 V and 32.8 dB at 0.32 V. Three OTA1 designs were run
       at slow_cold: the first cut that is built (19.8 and 32.8 dB), a noise-sized cell drawn in
       commit 2dfee76 and withdrawn (no gain and -2.5 dB), and a headroom variant with the pair
       at W/L 0.25 and the loads at W/L 2.8 (28.4 and 37.1 dB, drawn and extracted), which gives
       37.6 uV of input noise at fast_hot and is not built. Moving the top-plate level of Cs1 down
       frees the top of the range but lowers the summing nodes at 0.80 V, where the summing
       switch xs4p already sees 1.21 V of gate-source voltage at fast_hot (transient of the
       commonmode deck), so it was not taken. The common-mode-insensitive input of the
       architecture (a separate DAC capacitor) doubles the sampled kT/C and would put input_noise
       above 31 uV at fast_hot even with the noise-sized OTA1 (estimate). The gain rows stand in
       ``signoff/pending`` and the datasheet states the measured range.
     - ``commonmode`` bench of ``signoff/integrator1.toml`` at 0.30, 0.32, 0.55, 0.78 and 0.80 V
       at every corner (gain and charge offset rows); ``sweeps/commonmode.toml`` runs the model
       with the worst common-mode gain
   * - DR17
     - high
     - Power-up. The whole modulator at fast_hot and 0.9 V with +0.4 of full scale stopped 6.4 us
       into the 10 us supply ramp, because the complement of phase 1 drove a delay resistor into
       a clear device gated by its own inverse and the pair latched near 0.57 V.
     - Found in the withdrawn generator's work: a delay resistor driven into a clear device gated
       by its own inverse latched near 0.57 V. The cure (no device fighting a resistor) went with
       that generator, so the landed generator still has this path; not mended. ``make powerup``
       at commit 1314e8a stopped 9 of its 28 runs during the ramp (listed in the design notes and
       ``signoff/pending``); the cause was not traced.
     - ``make powerup``: 10 us and 1 ms ramps with the clock running from the start, at the three
       corners and four crossings, DC inputs of -0.8, 0 and +0.8 of full scale (``doc/powerup.rst``)
   * - DR18
     - medium
     - Bottom-plate margin. The shared gate lines fell several ns after their phase and phase 1d
       8 ns after it, so the summing plate opened only 2 to 3 ns before the input switch at
       slow_cold, and psrr was met by 0.6 dB.
     - VBREF is decoupled by 5 pF, which removed a sampled error of the CMFB (design notes). A
       generator with 33 to 62 ns of margin (commit 05c579e) was withdrawn with the one above, so
       the margin stays at 2.5 to 4.8 ns (clock bench, schematic with the extracted first
       integrator) and the goal stands in ``signoff/pending``.
     - clock bench goal ``bottom_plate`` (15 ns); psrr goal of 56 dB on every CI sample;
       ``make seeds`` with 16 further seeds at slow_cold and fast_hot (``doc/seeds.rst``): at
       commit 1314e8a 50.8 to 90.5 dB over 32 samples, the 50 dB row met and the 56 dB goal missed
   * - DR20
     - high
     - CI ledger. At the architecture's per-run budgets psrr, density, sine and the short benches add to
       more than the 240 CPU-minutes of CI before any mode, and every added row at every corner
       multiplies that.
     - The measured cost of every transient of the CI run is kept below, with the ledger of the
       plan, from ``python/costtable.py`` over the CI run's output folder. The sweeps outside CI
       (power-up, seeds, crossings, DC sweep) are make targets.
     - the ledger below, renewed from each CI run
   * - DR22
     - medium
     - The 30-cycle start-up bench ends at 469 us, when a 1 ms ramp has brought VDD only to
       0.42 V, so neither the 0.6 V rule for the clock generator nor the common-mode settling
       after a slow ramp is seen.
     - ``make powerup`` runs a 1 ms ramp followed by 80 cycles at zero input at every corner and
       crossing, and prints the VDD at which each node of the generator is first defined.
     - ``make powerup`` (``doc/powerup.rst``)
   * - DR29
     - medium
     - CLK edge. Driven straight from a kit buffer, CLK couples through the clock generator's input
       gates and overstresses them at fast_hot.
     - The datasheet requires edges of 5 ns or more.
     - stress bench (50 Ohm, 5 ns edges)

Cost of the whole-modulator run
-------------------------------

Each long bench prints ngspice's ``rusage`` at the end of its log, and ``python/costtable.py``
turns the logs of a signoff output folder into a table of CPU seconds, accepted and rejected time
points and Newton iterations for every transient. The runs below were made while other runs
shared the machine, so their CPU seconds read up to about 30 % high. All use the extracted first
integrator and bootswitch unless they say schematic.

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - cycles
     - CPU
     - time points a cycle
   * - first landing, schematic, 20 fF on every node, 364 MOS
     - typical
     - 288
     - 2,056 s
     - 1,056
   * - schematic, no blanket load, logic at L = 1 um, trtol 7 (attempt 1)
     - typical
     - 24
     - 124 s (5.2 s a cycle)
     - 723
   * - schematic, delayed phases rising with their phases, trtol 20 (attempt 2)
     - typical
     - 288
     - 1,102 s
     - 460
   * - the same with TMAX 0.5 us (attempt 3, not adopted: no gain)
     - typical
     - 24
     - 92 s
     - 420
   * - ``signoff sim ... sine --corner slow_cold``
     - slow_cold
     - 288
     - 1,251 s
     - 438
   * - ``signoff sim ... sine --corner fast_hot``
     - fast_hot
     - 288
     - 1,231 s
     - 444
   * - ``make dcsweep``, dc_input -0.8
     - typical
     - 288
     - 1,279 s
     - 447
   * - ``signoff sim ... psrr --samples 2``, one sample (two runs)
     - typical
     - 2 x 72
     - 340 s
     - 450

The 288-cycle budget of 10 CPU-minutes is missed after the three recorded attempts above: the
best figure is 1,102 s (18.4 CPU-minutes) at typical, about 4 s and 450 time points a cycle. About
150 points fall in the 50 ns after each clock edge, where the phases, gate lines, doublers,
DAC gates and the comparator switch in sequence, and each point costs about 4 Newton iterations
of 304 PSP devices. A looser reltol (3e-4 and 1e-3) stalled within 11 cycles. The psrr sample
misses its 3 CPU-minute budget the same way (5.7 minutes). The CI sum is given in the closing
section of each landing's record and below.

The CI run of commit 5b13b2b made 68 transients of 295 CPU-minutes in all (``python/costtable.py``
over its ``build/signoff/dumsd2``), against the 240 of the budget, still missed. The CI run of
commit 4029e36 (``.ci/run`` in a fresh clone, ``python/costtable.py`` over its
``build/signoff/dumsd2``) made 68 transients of 313 CPU-minutes in all, against the 240 of the
budget, which is missed: psrr 148 CPU-minutes for 24 samples (6.2 a sample against 3), density
111 for 6 runs (the model half's block runs are not in that figure), sine 36 for its two finished
runs and the stalled one, start-up 6, stress 6, ota and cmfb 3 each. The ota and cmfb clocked
transients (17 cycles) take about 1 CPU-minute each, and the ac steps seconds.

The CI run of commit 63d4d62 (``.ci/run`` in a fresh clone, ``python/costtable.py`` over its
``build/signoff/dumsd2``) made 74 transients of 395 CPU-minutes in all, against the 240 of the
budget, which is missed: psrr 179 CPU-minutes for 48 transients (24 samples, 7.5 a sample against
3), density 125 for 6 runs, sine 62 for three finished 288-cycle runs, the clock bench of phase
timing 8 for 6 runs, start-up 7, stress 7, ota and cmfb 4 each. The whole CI run took 451
CPU-minutes and 63 minutes of wall time on 8 cores, against 305 CPU-minutes and 42 minutes in the
CI run of commit 1314e8a. The runs added since are the clock bench, the model bench's noise
estimate and six amplitude runs, and the common-mode bench of the first integrator (about 4.5
CPU-minutes a corner). The rest of the growth, in psrr, density and sine, was not traced: both
runs shared 8 cores among all their benches, and the circuit of those benches is the same.
