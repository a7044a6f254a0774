Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix. All of
them were seen in schematic simulations.

Bootstrapped switch and gate driver
-----------------------------------

Switch stuck on after turn-off (slow_cold, 0.8 V input)
   A device that let the pass transistor's gate follow the bottom plate pulled that gate to 0 V
   when the bottom plate was reset, so the pass device and the pull-down fought and the gate hung
   at 0.58 V. The device was removed and a PMOS (``xlift``, gate on clk) now lifts the pass gate to
   vdd as clk falls.

Gate droop of 0.16 V at fast_hot
   The long-channel pull-down (L = 1 um) leaked 3 nA at ff and 70 C. In this kit a minimum-length
   NMOS leaks less there (0.26 nA), and the leakage fell at every step of L from 1 um to 0.13 um.
   The pull-down is now W/L = 0.15/0.13 and the droop is 18 mV. The PMOS that holds the pass
   device off keeps L = 1 um, because for the PMOS the long device leaks less.

Gate driver overstress of 1.36 V
   When the gate line takes its charge at turn-on, the floating bottom plate was pushed to
   -0.26 V. A 150 fF capacitor from the bottom plate to vss holds it, and the worst stress of the
   driver is now 1.18 V.

Pass-device gate floating at high inputs
   For inputs above vdd - Vt the start device turns off and the pass device's gate floated on a
   few fF. ``xfollow`` (gate on the switch gate) now holds it on the bottom plate over the whole
   input range, as in the switch of Abo and Gray.

Gate line without a load
   The gate driver's output line had no wire load, and it ran to hundreds of volts in Newton
   iterates at turn-on. A 10 fF wire estimate is now on the line.

Clock generator
---------------

Doubler cross capacitors without a bottom-plate load
   The 74 fF cross capacitors of the doublers had no bottom-plate parasitic. 7 fF (10 %) are now
   on each.

Transient stalls in the clock generator and switch benches
   Stalls at clock edges were cured in the block benches by 1 to 2 fF wire loads on the internal
   nodes, a doubler NMOS of L = 0.5 um, the well of ``xlift`` on vdd and the delay resistors drawn
   1 um wide.

Operating point of the bootstrap nodes
   The boost and floating-plate nodes are set only by leakage, so ``.op`` fails, and its transient
   fallback fails too at slow_cold. Every bench that holds a bootswitch ramps its supply from 0 V
   over 10 us and starts its transient from uncharged capacitors (``uic``).

OTA, CMFB and bias
------------------

OTA gain stuck near 38 dB
   The sg13_lv NMOS loses most of its output resistance to DIBL in weak inversion, even at long L.
   The output sinks are self-cascoded with a wide top device, which brought the gain to about
   49 dB.

Input pair in triode at slow_cold
   A wide input pair has a Vgs near 0.1 V at slow_cold. W/L = 1 at L = 10 um gives 0.25 V.

Bias currents 10 % high
   The constant-gm resistor was raised from 450 kOhm to 500 kOhm.

AC operating point with vdd at 0 V
   The DC value of the supply ramp is 0 V, so the ``.ac`` step of the ota and cmfb benches ran with
   no supply. A series source now sets the supply to the value sampled in the transient before each
   ``.ac``.

Comparator and SR latch
-----------------------

Hysteresis of 6 mV with no mismatch
   The NAND gates of the SR latch loaded the latch nodes differently depending on the stored bit.
   Two inverters on each comparator output fixed it.

Offset 3 sigma of 18 mV
   With a 4/0.5 um input pair and latch devices of L = 0.25 um the offset was 17.97 mV (3 sigma of
   8 samples). An 8/0.5 um pair and latch devices of L = 0.5 um bring it to 13.35 mV.

Decisions near 2 mV not monotonic
   With a 0.1 us maximum step, decisions at +-2 mV did not follow the input. The comparator bench
   caps its step at 5 ns.

Measurements
------------

Common-mode margins read 360 degrees too high
   The continuous phase (``cph``) of two common-mode loop gains started at 360 degrees, so the
   cmfb bench printed margins of 445 degrees for loops whose margin is about 85. The ota and cmfb
   benches now write each loop gain to a file, and the tested ``loopgain.phase_margin`` takes the
   margin from it.

Common-mode loop gain refused below 100 kHz
   The 1 GH inductors that hold the settled nodes resonate with the node capacitances below a few
   kHz, so the common-mode loop gain starts the sweep at phases near 150 degrees, which the margin
   measurement refuses as a negated loop. Margins are read from 100 kHz up, a decade below the
   crossovers near 1 MHz.

Noise group shares added in V rms
   ngspice prints each device's integrated noise in V rms, not V^2, and the first noise bench added
   the printed values. The groups now add squares, which the root-sum-square of the device totals
   checks against ngspice's own total.

Start-up bench read no bias current
   ngspice names a saved device current ``i(@n...[ids])`` in the raw file, and the start-up post
   looked for a name ending in ``[ids]``, so it found none. It now looks for ``[ids]`` anywhere in
   the name.

Noise band cut at 446.7 Hz
   A 20-points-a-decade sweep from 0.1 Hz ends at 446.7 Hz, so the top of the band was left out.
   The sweep now starts at 500/10^3.7 Hz (0.0998 Hz) so that it ends at 500 Hz.

Whole modulator
---------------

Transient stalls of the whole modulator
   The whole modulator stopped with "Timestep too small" within the first 1 to 10 clock cycles at
   every corner. The kit's PSP has no limiting, so a Newton iterate on a node whose time constant
   is far shorter than the time step runs away, and the model returns NaN there. ngspice's OSDI
   interface then starts every retry from that failed iterate (it reads the last solution, not a
   prediction), so no smaller step recovers. Two kinds of node set it off: logic stages with
   edges of a few tens of ps against steps of 1 to 2 ns just after a clock edge, and regenerative
   loops (comparator latch, SR latch) whose loop conductance passes through C/h while the supply
   ramps or a decision regenerates. A first cure, 20 fF added to every node by ``cshunt``, hid the
   output load of the OTAs and still stopped at slow_cold. It was removed. The clock generator's
   logic, the SR latch and the comparator's output buffers are now drawn at L = 1 um and the line
   drivers at L = 0.5 um into 60 fF line estimates, so every logic edge takes about 1 ns, and the
   comparator latch is drawn at L = 2 um, so a decision regenerates over a few ns. The SR latch has
   a gate capacitor to vdd that sets its power-up state, and the benches start the clock one period
   after the supply ramp, so the comparator sits in reset while the supply rises. 24-cycle runs
   then finish at every corner with no added load.

Tolerances that still stall
   With the cells above, reltol 1e-3 and 3e-4 still stopped within 1 to 11 cycles at typical and
   fast_hot, while reltol 1e-4 with trtol 20 finished at every corner and cut the time points a
   cycle from 720 to 450 against trtol 7. The configuration keeps reltol 1e-4 and trtol 20.

Sequential transitions at each clock edge
   A 24-cycle run with every node saved put about 150 time points in the first 50 ns after each
   clock edge, spread over four bursts 20 ns apart: the phase, its delayed phase, the non-overlap
   and the next phase. Phase 1d and phase 2d now rise with their phases (a pull-down clears the
   delay node) and only their falling edges wait, the second clock inverter was removed, and the
   delays were cut to about 8 ns (bottom plate) and 15 ns (non-overlap), so each edge has three
   bursts.

Gate lines shared by both integrators
   Each integrator and CMFB had its own gate drivers, eleven in all. One driver a level and phase
   now serves the whole modulator, five in all, each line with a 45 fF floorplan estimate. The
   floating capacitor of the driver grew to 510 fF and its bottom-plate capacitor to 250 fF, so
   the bottom plate still stays within 0.1 V of vss when the line takes its charge.

Wire estimates in the drawn cells
   The layout check refuses a schematic that holds wire-load elements, so the drawn cells
   (bootswitch and integrator1, with the OTA and CMFB inside it) lost their estimates, and the
   benches simulate their extracted netlists. The second integrator keeps its own estimates at its
   level, but the few fF that the OTA and CMFB cells carried on their internal nodes (mirror, tail,
   sensing-plate and Cs_cm bottom-plate nodes) are no longer in its simulation. The mirror and tail
   nodes carry hundreds of fF of gate capacitance, so the loss there is small.

Gate-bulk stress of the doubler NMOS
   At fast_hot the cross-coupled NMOS of both doublers saw 1.55 to 1.60 V from gate to bulk while
   they counted as off. At each phase edge the boost line and the cross node moved at the same time,
   one up and one down, and passed each other near 1.6 V, where the gate-source voltage is near
   zero. The falling node now moves first: the pump plate is driven from ph AND phd and the cross
   plate from ph NOR phd, so the boost line rises only after the cross node has fallen and falls
   before it rises. The worst device voltage of the modulator is now 1.203 V.

Loop benches stalled at fast_hot after the doubler change
   With the doubler edges ordered, the clocked transients of the ota and cmfb benches stopped with
   "Timestep too small" at 114.25 us at fast_hot (trouble at node vdd), so neither bench gave a
   loop figure there. The mechanism is the one of the whole-modulator stalls
   above: these benches run the whole loop, clock generator and comparator included. Both benches
   set the same 20 fF wire-load option for a while, which raised the worst OTA phase margin from
   71.8, 67.7 and 70.7 deg to 75.2, 77.8 and 74.2 deg at typical, slow_cold and fast_hot, so the
   margins were judged on more output load than the estimate. The option is gone (see above), and
   the loop benches are now one command bench that derives the open integrators from their
   schematics and holds each settled node through one hold subcircuit.

Latches resolving while the supply ramps
   The first runs without the blanket load also stopped during the 10 us supply ramp, with time
   steps of 0.2 us, when the comparator latch and then the SR latch resolved from a balanced
   state as their loop gain grew with the supply. The benches now start the clock one period after
   the start of the ramp, so the comparator is held in reset while the supply rises, and the SR
   latch has a gate capacitor to vdd that sets its power-up state.

Gate-driver core with schematic wire estimates of 1 fF
   A psrr sample stopped at the rise of phase 1 with the gate drivers' pg and mid nodes at 1 fF.
   The drawn bootswitch, whose core is the same, extracts at about 10 fF on pg and 7 fF on the
   plate side, so the gate driver now carries those values.

PSRR lost 20 dB in the drawn first integrator
   With the extracted first integrator, psrr fell from 67 to 41 to 48 dB at typical. The vdd
   track ran beside xn only (25.7 fF against 0.3 fF on xp), and xp had 24 fF more to vss than xn,
   so the supply-dependent charge of the bootstrapped switches became a differential signal.
   Symmetrising every coupling of the p and n nets in a copy of the extraction gave 56 to 68 dB,
   which located it. The channel tracks of the summing group now mirror about vcm with the supply
   at the far edge, the totals of xp and xn agree within 1 fF, and psrr is 57 to 62 dB on two
   samples at typical.

CMFB output switches kicked the outputs before the summing plate was sampled
   After the tracks were mirrored, psrr still missed on 6 of 24 samples, worst 40.9 dB at
   slow_cold on sample 6. Reruns of that sample's deck with the kit's mismatch kept on chosen
   devices only (every draw still taken, the others scaled to nothing) gave 66.6 dB with no MOS
   mismatch, 64.6 dB with the OTA's alone, 52.8 dB with the first integrator's switches alone and
   46.1 dB with the two bootstrapped output switches of the CMFB alone, of which the gate-drive
   devices carried most (47.5 dB). Those switches opened on phase 1, 4 ns before the gate line of
   the summing-plate switch fell, so their turn-off charge, which follows the boosted gate and so
   the supply and differs between the p and n switches by mismatch, moved the outputs while the
   summing plate was being sampled. The ripple term of the output was a quarter period behind the
   ripple, the mark of an error integrated every cycle. The output switches of both CMFBs now open
   on phase 1d: in those reruns (schematic with the extracted first integrator) sample 6 went
   from 40.9 to 51.1 dB and sample 3 from 48.0 to 62.8 dB. In the CI run of commit 5b13b2b, whose
   relaid integrator draws its mismatch in another order, psrr is 50.6 to 70.2 dB over the 24
   samples, worst at fast_hot sample 3.

Bottom-plate delay shorter than the gate drivers' delay
   The delayed phases fall 8 ns after their phases, but the shared gate lines fall about 6 ns
   after theirs, so the summing-plate switches open only 2 to 3 ns before the input and reference
   switches at slow_cold. A delay of about 25 ns (600 fF in place of 200 fF) took sample 6 to
   54.1 dB and sample 3 to 64.9 dB, and moving the CMFB's phase-1 gate line to phase 1d as well
   gave 53.1 and 67.7 dB. Neither is kept: see the next note.

Supply ramps that stopped with a longer delay
   With the longer delay, runs stopped at a time step of 2.5e-19 s during the supply ramp (3.8 to
   8.7 us), while the clock generator's logic comes up. 40 us decks of the psrr bench with 25
   seeds a corner, and of the density and stress benches at nine DC inputs a corner, stopped on
   none of 28 modulator decks with 20 kOhm, 2 with 30 kOhm and 4 with 60 kOhm (each with 200 fF),
   and 600 fF with 20 kOhm stopped 1 to 3 psrr decks in 30. The CI run of commit d886bd9, with
   60 kOhm, lost density at fast_hot +0.4, device_stress at fast_hot and the model run of the OTA
   tail fault at fast_hot this way. The delay stays at 20 kOhm and 200 fF; a longer bottom-plate
   margin needs a clock generator that comes up cleanly with it, which is not built.

Open-integrator start that differed between the two psrr runs
   One typical sample gave 21.4 dB: its first integration with the ripple on the supply ramp
   differed from that of the clean run, so v1 stood 65 mV apart in the two runs and drifted
   apart at different rates, which the fit read as a tone. The ripple now starts after the first
   four clock cycles, so both runs share the start.

Bootswitch that stayed off at slow_cold
   At slow_cold the CMFB's output switches (input near 0.49 V, clocked by phase 1) never turned
   on: their gates sat at 0.08 V at the end of phase 1, so the CMFB ran open, the output common
   mode was 53 mV off VCMO, and the phase-1 loop network of the ota and cmfb benches had no valid
   operating point. The 0.3 um start device lost to xhold before the pass device turned on. The
   start device is now 0.6 um wide in the schematic and the drawing, and at slow_cold the gain is
   47.8 dB, the worst margin 74.7 deg and the common-mode error 13.8 mV.

Output common mode at DC in the phase-1 loop network
   With the cmfb node held through the 1 GH inductor, the output common mode is open loop at DC,
   so a hold within a millivolt of the settled value could still drive it to a rail. The hold of
   each cmfb node now also servos its integrator's output common mode to the settled value at DC,
   through the same inductor, so the loops above 100 kHz are not touched.

Planted fault that moves the model
   A dropped digit in any length of the OTA cell (the four 10 um devices are the only lengths of
   two digits) left the gain at 45 to 50.6 dB in a block run of the cell, and the model needs
   both gains under about 12 dB before sndr falls below 56 dB. The planted fault is therefore a
   wrong net name, the tail gate tied to vdd in place of ibias, which fails sndr at every corner
   (34 to 44 dB).

Exactly balanced first decision
   In the CI run of commit 4029e36 the sine and power benches stopped at typical 3.9 us into
   the first phase 1: v2 was exactly zero at the first decision (nothing has been integrated yet
   and the circuit has no mismatch in a nominal run), so the latch regenerated from numerical
   noise over microseconds, and the time step grew through C/h of the latch. One latch PMOS is now
   1 % wider than its partner, which resolves a balanced start in a few ns and adds under 0.1 mV
   of offset. The typical sine run then gives 0.0019 of full scale and the power run 6.71 uW
   (``signoff sim``, extracted first integrator and bootswitch).
