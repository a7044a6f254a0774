Design review
=============

The architecture of dumsd2 was reviewed before any circuit was drawn, by working concrete cases
through it at the worst corner. The table keeps each case that held, its severity, the fix and the test or
run that covers it. A second set of cases (R1 to R3) came from a later reading of the architecture
and the requirements, and a third (DR11 to DR14) from the review of the first whole-modulator runs. Every figure named here comes from a schematic run unless it says otherwise.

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
     - At most 350 MOS (333 are used), one doubler per phase shared by every bootswitch and gate
       driver of that phase, TMAX of 0.2 us, only measured nodes saved, ``minutes = 45`` on long
       benches. The measured cost is in the section below.
     - the sine bench prints ``rusage`` at the end of its log
   * - DR2
     - high
     - The AC benches have no valid operating point: the switched-capacitor CMFB node, the
       bootstrapped gates and the summing nodes are set only by leakage at DC.
     - The ota and cmfb benches find the operating point from a clocked transient first, then hold
       those nodes through 1 GH inductors for ``.ac``, with the switches frozen in the phase under
       test. Their clocked transient runs the whole loop, so both benches carry the 20 fF
       wire-load option of the whole-modulator benches, without which it stops at fast_hot.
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
       the 1 kHz Hann-weighted fit is taken of the difference of v1.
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
     - The decimator is not built yet. Its registers and output are to be 20-bit signed, with the
       +1/-1 input coding stated, and its bench is to include all-ones and all-zeros bitstreams longer
       than 190 bits.
     - listed in ``signoff/pending`` under ``decimator``
   * - R3
     - high
     - Routing can couple a DAC gate line unequally into the two summing nodes. 10 fC a cycle on
       Cs1 = 1 pF uses the whole 0.02 density limit, and a schematic run cannot show it.
     - The first integrator is not drawn yet. Once it is, density_error is run at every corner with
       the extracted integrator1 in the modulator, and the CPU budget of that run is measured.
     - listed in ``signoff/pending`` under ``integrator1-layout`` and ``density_error-extracted``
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

Cost of the whole-modulator run
-------------------------------

DR1 asks for the CPU time and time points of one 288-cycle whole-modulator run at typical before
any block is polished. The first runs did not finish: every transient of the whole modulator
stopped with "Timestep too small" (see the design notes). These are the runs that were measured,
all on the schematic with TMAX = 0.2 us, from the ``rusage`` of each ngspice run.

.. list-table::
   :header-rows: 1

   * - integration
     - corner
     - reached
     - CPU
     - time points
   * - gear-2, reltol 1e-4, clock from t = 0
     - typical
     - 5.5 cycles
     - 47.6 s
     - 4,565 and 41,912 Newton iterations (8.7 s and 830 points a cycle)
   * - backward Euler, reltol 1e-4, clock after the supply ramp
     - fast_hot
     - 22.5 cycles
     - 924 s
     - 113,234, of which 54,022 rejected (41 s a cycle)
   * - gear-2, reltol 1e-4, cshunt 20 fF (the sine bench)
     - typical
     - 288 cycles
     - 2,056 s (34 min)
     - 304,184 and 1,025,405 Newton iterations (7.1 s and 1,056 points a cycle)
   * - the same
     - slow_cold
     - 94 cycles
     -
     -
   * - gear-2, reltol 1e-3, cshunt 20 fF, 20-cycle sine deck
     - typical
     - 11 cycles
     - 47.9 s
     - 3,863 and 52,690 Newton iterations (4.4 s and 351 points a cycle)

The budget is 12 CPU-minutes, 2.5 s a cycle, so the finished run takes 2.9 times the budget.
A looser tolerance is no way out: at reltol 1e-3 a cycle costs 4.4 s in place of 5.9 s (the same
20-cycle deck at reltol 1e-4 took 117 s for 15,236 points), and the run stops after 11 cycles.
About 700 of the points of each cycle fall within 0.25 us of the two clock edges. The
long benches therefore keep ``minutes = 45``, and the density and psrr benches, which would need
6 and 24 such runs, are left without the wire-load option until the run is cheaper. The modulator
holds 364 MOS, 14 over the 350 planned: the ``xfollow`` device of each bootswitch and gate driver
and the NAND and NOR gates of the doublers were added after the budget was set. Sharing the gate drivers of the two
CMFBs and the two integrators would remove 50.
