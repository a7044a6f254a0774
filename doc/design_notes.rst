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

Bootstrapped switches drained at turn-on
   Each complement was one inverter after its phase, and phase 1d rose over about 7 ns from its
   cleared delay node, so at turn-on the on path (``xstart``, ``xpass``) and the off path
   (``xreset``, ``xguard`` with ``xoff``) of every phase-1d bootswitch conducted together. At
   fast_hot the floating capacitor of the first integrator's input switch fell from 1.10 V to
   0.53 V within 5 ns, and the clock bench read 0.28 VDD of overdrive at the end of the phase
   (0.40 at typical). Phase 1 and phase 2 had the opposite fault at turn-off, where the complement
   rose 2 to 8 ns before its phase fell. Every phase and its complement are now a pair of
   cross-coupled NOR line drivers (X = NOR(request_b, X_b), X_b = NOR(request, X)), so each line
   waits for the other line itself and not for a delay estimate. The complement's driver is the
   weaker one, which widens both gaps. The clock bench now reads at least 1.74 ns of
   break-before-make at fast_hot (3.57 ns at slow_cold) and an overdrive of at least 0.79 VDD at
   every corner (``signoff sim ... clock`` on commit 05c579e, extracted first integrator and
   bootswitch).

Bottom-plate margin of 2 to 3 ns
   Phase 1d fell 8 ns after phase 1, but the shared gate lines gcm1 and gb1 fall several ns after
   theirs, so the summing plate opened only 2 to 3 ns before the input switch at slow_cold. Phase
   1d is now held by two delays after the request of phase 1 ends: a 600 fF capacitor charged
   through 33 kOhm into a lightly loaded inverter, then 100 fF through 40 kOhm into the line
   drivers. Each delay node is cleared by its own NMOS as the phase is requested, so phase 1d
   still rises in the same burst of time steps as phase 1. The clock bench reads a margin of 33 ns
   at fast_hot, 42 ns at typical and 62 ns at slow_cold (commit 05c579e). A single 36 ns ramp
   into the line drivers let the time step grow to 7 ns and stopped the whole modulator at that
   edge, and one 18 ns non-overlap ramp stopped it at 445 us, so each long delay ends in one
   lightly loaded inverter.

Bootswitch start with a floating bottom plate
   With break-before-make complements the reset device of the bootstrapped switch was already off
   when the start device turned on, so the pass device's gate fell only by charge sharing with the
   floating bottom plate. At slow_cold the switch then turned on slowly and regeneratively, and the
   whole-modulator sine run stopped 90 ns after the 84th rising clock edge with the pass gates of the
   first integrator's switches half way down (``signoff sim ... sine --corner slow_cold`` on commit
   96d60cc); a power-up run at slow_cold stopped the same way. The reset device now takes a local
   inverse of the phase (two MOS in the cell, drawn), so it holds the plate for one inverter delay
   while the start device pulls the pass gate down. The gate's pull-down path keeps the
   break-before-make complement, so the floating capacitor is not drained. The bootswitch and
   integrator1 layouts were redrawn, and both are DRC and LVS clean.

Break-before-make generator withdrawn
   The break-before-make generator and the bootswitch reset above met every clock goal, but in the
   CI run of commit 950c26e (fresh clone) the whole-modulator sine run at fast_hot stopped 40 ns
   after the 174th rising clock edge and 6 of the 24 psrr runs stopped with "Timestep too small".
   The generator and bootswitch of commit 087d813 are back in the product, with the 5 pF on VBREF
   kept, and the clock goals stand in signoff/pending. The new generator is in the history at
   commit 950c26e; its stalls are traced in the next note.

Stalls of the break-before-make generator at the rise of phase 1d
   The generator of commit 950c26e was rerun with ``signoff sim`` (extracted first integrator and
   bootswitch): psrr at the three corners, whose clean runs all ended and of whose ripple runs
   some were stopped unfinished, and sine at fast_hot. Every stop seen came 40 to 55 ns after a
   rising clock edge, as phase 1d passed about 0.5 V and the bootswitches that it clocks started
   together: psrr fast_hot sample 6 (703 and 328 us), typical sample 6 (1,109 us) and typical
   sample 7 (203 us), and sine at fast_hot (2,719 us). In the saved records of the fast_hot
   sample 6 and sine runs, the reset and pass-gate nodes of those switches had just begun to fall
   at the last accepted point; ngspice names node vdd, and what runs away is not known. The same
   sample 6 run passed that edge with trtol 19 in place of 20, so a stop moves with small changes
   of the time points, and each change below was judged by how many of the eight clean fast_hot
   psrr runs (72 cycles) stopped, edited into the extracted netlists; runs not counted were
   stopped unfinished once the count was clear:

   - the generator as built: 1 of 8 (typical 1 of 8)
   - the reset inverter's NMOS at L = 0.5 um: 3 stopped (typical 0 of 8)
   - that NMOS at W = 0.3 um: 5 stopped (typical 0 of 8)
   - the reset on the complement, as at commit 96d60cc: 1 stopped (typical 0 of 8)
   - the boost2 doubler clocked by phase 1 alone: 1 stopped
   - the phase-1d line driver at half width: 2 of 8
   - a 1 TOhm shunt on every node: 3 stopped
   - the gate pull-down on the local inverse: 3 stopped, two of them 42 to 44 ns after a falling
     clock edge
   - itl4 = 100: 1 of 8
   - the pass device at L = 0.26 um in place of 0.13 um: 0 of 8

   With break-before-make complements nothing opposes the pass device as it lifts the switch's
   gate; at twice the length it gives about half the current (estimate). That generator and
   switch were redrawn (``signoff run`` of the bootswitch and integrator1 configurations: DRC and
   LVS clean) and run through ``signoff run signoff/dumsd2.toml``, whose density run at fast_hot
   and -0.4 of full scale stopped 40 ns after the 82nd rising clock edge (1,281 us), again at the
   rise of phase 1d; the run was ended there. The generator of commit 087d813 stays in the
   product.

Power-up stall at fast_hot and 0.9 V
   The whole modulator at fast_hot with VDD at 0.9 V and +0.4 of full scale stopped 6.36 us into
   the 10 us supply ramp. With every node saved, phase 1 and phase 2 both sat at 0.55 V and both
   complements at 0.19 V with VDD at 0.572 V. The complement of phase 1 drove the 20 kOhm delay
   resistor into the NMOS that cleared the delay node, whose gate was phase 1, the inverse of that
   complement, so below about 0.57 V the complement's PMOS could not hold its line against that
   load and the two lines formed a latch. It flipped regeneratively and the time step fell to
   2.5e-19 s. The same path explains why longer delays stopped supply ramps before. In the new
   generator no device fights a resistor at any supply: each delay node is cleared by its own
   NMOS and charged through its resistor from a logic node, and each delay capacitor returns to
   the rail at which its node idles while CLK is low, so the node follows the supply ramp.

Boost lines are undefined until their phase has been pumped once
   A doubler's boost line is recharged to VDD and pumped only by clock edges. Before the first
   edge of its phase the line and the cross node charge through each other's NMOS to about half
   of VDD. On a 10 us supply ramp no falling CLK edge comes before VDD reaches 0.6 V, so the boost
   lines take their levels only at the first edges after the ramp. The logic nodes of the
   generator are at their levels by 0.25 to 0.53 V (``make powerup``).

Cost of the break-before-make generator
   The new generator has 102 MOS against 68, and each clock edge starts one more burst of time
   steps than before (the inverter at the end of the long delay or of the first non-overlap ramp).
   A 30-cycle start-up run at typical took 524 accepted and 188 rejected time points a cycle
   against 449 and 153, and 108 CPU-s against 78 (both run side by side on one machine).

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

VBREF pulled down while the CMFB sampled it
   VBREF comes from a replica of the OTA's sink with no decoupling, and the bottom-plate reset of
   the gb2 gate driver pulled it down by 34 mV at slow_cold and 89 mV at fast_hot as the line
   fell, while the CMFB's phase-2 switch still held Cs_cm on it. The sampled error moved OTA1's
   output common mode by about 4 mV at slow_cold and 28 mV at fast_hot. VBREF now carries 5 pF,
   like VCM and VCMO, and the dip is 1.1 to 7.6 mV. The fast_hot psrr samples 1 to 3 went from
   60.4, 57.3 and 50.6 dB to 62.2, 57.0 and 60.1 dB with the old clock generator (schematic runs
   with the extracted first integrator).

Output common mode of OTA1 above VCMO
   A switched-capacitor CMFB of this kind settles where the cmfb node differs from VBREF by the
   same amount as the output common mode differs from VCMO. One replica, sized for the mean of
   the two OTAs' sink currents (0.75 uA and 0.5 uA), makes VBREF for both, so OTA1's sinks need a
   gate 5, 19 and 36 mV above VBREF at slow_cold, typical and fast_hot, and OTA2's 20, 12 and 3 mV
   below it. The drift between corners comes from process and temperature. With the decoupling
   above, the cmfb bench reads OTA1 4 to 34 mV above VCMO and OTA2 20 to 26 mV below it, and the
   whole modulator 22 to 57 mV above for OTA1 (about 12 mV of that appears only with the extracted
   first integrator and is not traced). The outputs stay inside their swing at every corner, and
   the error is a common mode, so no row moves. A VBREF for each OTA would remove the tracking
   part and needs a port of the bias cell. It is not built.

Input noise of 34.9 uV at fast_hot
   The first cut shared one OTA cell between both integrators, and the noise bench put 81 % of
   OTA1's in-band noise in the PMOS loads and sources (32 um2 at W/L 2, so gm_p/gm_n near 0.8).
   Larger or longer PMOS devices lower that noise, but their gate capacitance pulls the mirror
   pole down onto the 1.7 MHz unity gain, and a tail of 3 uA raised both together. OTA1 was made
   a cell of its own (``ota1``) with the same current. The pair went to 196 um2, the loads and
   sources to 63 um2 at W/L 0.78, the sink bottom devices to 45 um2 at the replica's W/L, and
   1 pF a side of cap_cmim on the outputs brought the unity gain to 1.0 MHz, where the loop still
   settles to well under 0.1 % in a phase. The power was unchanged. The steps are below, each from the noise
   bench at fast_hot and the ota bench at fast_hot and slow_cold (``signoff sim
   signoff/dumsd2.toml noise|ota``, OTA schematic in the extracted first integrator's wiring).
   The noise is an estimate from .noise and kT/C, of which kT/C is 18.1 uV at fast_hot.

   .. list-table::
      :header-rows: 1

      * - OTA1 change from the first cut
        - noise, fast_hot
        - worst OTA1 margin, fast_hot
        - OTA1 gain, slow_cold
      * - none (first cut)
        - 34.9 uV
        - 73.8 deg
        - 47.8 dB
      * - loads and sources 8/8 um
        - 28.6 uV
        - 55.9 deg
        - 49.5 dB
      * - loads and sources 6/8 um
        - 28.9 uV
        - 59.4 deg
        - 49.4 dB
      * - 6/8 um, pair 196 um2, sink bottom 4/20 um
        - 27.4 uV
        - 62.4 deg
        - 46.2 dB
      * - tail 3 uA, loads 8/8 um, pair 196 um2, sinks doubled
        - 28.0 uV
        - 57.8 deg
        - 45.8 dB
      * - 6/8 um, pair 196 um2, 0.5 pF load a side
        - 27.8 uV
        - 66.6 deg
        - 49.3 dB
      * - same, sink bottom 3/15 um
        - 27.0 uV
        - 66.6 deg
        - 47.5 dB
      * - loads 7/9 um, pair 196 um2, sink bottom 3/15 um, 1 pF load a side (drawn, then withdrawn)
        - 25.6 uV
        - 65.5 deg
        - 47.8 dB

   A sink bottom device at 4/20 um left the replica's W/L but not its length, and moved OTA1's
   output common mode by 22 mV at slow_cold, which cost 3 dB of gain. At 3/15 um the shift is
   13 mV and the gain 47.8 dB.

   The last cell was drawn (527 x 142 um, DRC and LVS clean) and run whole in the CI run of
   commit 2dfee76. Its noise was 25.7 / 23.3 / 21.9 uV at fast_hot / typical / slow_cold, but
   psrr fell to 48.2 dB at slow_cold sample 8 against the 50 dB row (the worst of the 24 samples
   was 53.1 dB in the CI run of commit 1314e8a), and two transients stopped during the supply ramp with 'Timestep too
   small' at node vdd (density at fast_hot, +0.4 of full scale, at 5.37 us, and the clock bench at
   typical at 16.8 us). A rerun of the same density deck to 12 us ran through, so the stop moves
   with the time steps, like the power-up stops of the clock generator. The cause of the psrr
   loss was not traced. OTA1 went back to the first cut's sizes, and input_noise stands in
   ``signoff/pending`` with 25.7 uV as its best figure.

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

Turn-on charge sharing read as a charge loss
   The clock bench prints how much of the floating capacitor's voltage is gone 20 ns after
   turn-on, and reads 19 to 21 % with break-before-make complements. The same figure with gaps of
   1, 3 and 10 ns in a single-switch deck showed that under 0.3 % of it leaves through the off
   path: the rest is the charge shared with the gate node (about 33 fF against 150 fF in a
   bootswitch, about 105 fF of line against 510 fF in a gate driver). That charge drives the gate
   and is not lost, so the bench holds the overdrive at the end of the phase to its goal and only
   prints ``charge_loss_pct``.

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
   margin needs a clock generator that comes up cleanly with it. That generator is described
   under Clock generator above.

Power-up runs that stopped during the supply ramp
   ``make powerup`` at commit 1314e8a (schematic cells) stopped 9 of its 28 runs with 'Timestep
   too small' at node vdd, each during the ramp: of the 10 us ramps, slow_cold at 0 and +0.8 of
   full scale (8.56 us), slow_mos_fast_passives at -0.8, 0 and +0.8 (9.04 us) and fast_hot_0v9 at
   +0.8 (6.48 us); of the 1 ms ramps, typical (0.70 ms), fast_hot_0v9 (0.65 ms) and
   slow_mos_fast_passives (0.91 ms), labelled by reading each run's log. A corner stops at the same
   instant whatever its DC input, so the event lies in the clock generator or the bias as they come
   up, not in the signal path. In the record of the slow_cold run at zero input, read up to the
   stop, the clock is low and ph1 follows VDD (0.75 V at VDD = 0.77 V), but ph1_b stands at 0.32 V
   with its driver's input n1 at 0 V: the driver's PMOS (1/0.5 um) feeds the 20 kOhm delay
   resistor xr1d into the clear device xf1d, which ph1 holds on, so ph1_b cannot rise while ph1
   stays high. This is the path of the power-up latch of the design review (DR17). ph1_b is still rising
   from that state (0.23 V at 7.85 us) when the run stops; what moves in the last step was not
   traced, since the record holds only the generator's nodes. Reruns of the slow_cold and slow_mos_fast_passives decks at zero
   input with abstol 0.1 pA stopped at the same instants. The break-before-make generator, with which a
   power-up at fast_hot_0v9 that had stopped ran to its end, is withdrawn (see Clock generator), and
   the cause in the landed generator was not traced. A row of signoff is given no value when one of its runs stops,
   so doc/powerup.rst holds no figure of the 19 runs that finished; both ramp groups stand in
   signoff/pending.

Loop bench settle run with the OTA tails cut off
   In the CI run of commit 1314e8a, the planted OTA-tail fault gave no sndr figure at typical: the
   loop bench's settle run stopped 0.75 us after the first clock edge ('Timestep too small', node
   vdd), with both integrators' outputs near ground. With abstol 0.1 pA in place of 1 pA the
   settle run of the faulted copy runs to its end, and sndr reads 37.1, 39.5 and 38.6 dB at
   typical, slow_cold and fast_hot (``signoff sim`` of the model bench on the patched copy,
   schematic). On the landed circuit the typical settle run takes 7,406 accepted points against
   7,412, and the ota bench gives 47.8 to 49.5 dB and 71.8 to 74.7 degrees over the three corners
   (``signoff sim``, schematic).

Loop bench settle run with OTA1's tail gate on vdd
   Once the planted tail fault moved to OTA1 alone (OTA1 is its own cell), its typical settle run
   stopped again in the CI run of commit 63d4d62, 2.1 us after the first clock edge ('Timestep too
   small', node vdd), so the fault check got no sndr figure at typical and CI failed; the three
   specification checks of the unpatched circuit passed. The same deck, rerun alone, stopped at
   the same instant with abstol 0.1 pA and with method gear, and ran to its end with abstol
   0.01 pA and with rshunt 1e12 (a 1 TOhm shunt from every node, 1 pA at 1 V against OTA1's
   1.5 uA tail). The loop bench now runs the settle deck once more with rshunt 1e12 when, and only
   when, ngspice stops it with 'Timestep too small', and says so in its log; a run that does not
   stop keeps the plain deck's figures, and a second stop fails the bench.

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

Full-scale input drives the second integrator into its rails
   The first clock bench drove the inputs at 0.8 V and 0.3 V, which is +1 of full scale. The
   second-order loop does not hold that input: the bitstream stayed at 1 and v2 ramped by about
   30 mV a cycle to 0.85 V and 0.14 V at fast_hot, where the run stopped at the 13th rising clock
   edge. The clock bench now drives both inputs to 0.8 V and then both to 0.3 V, so every input
   switch sees both ends of the range while the loop stays in its stable range.

Clock bench stopped at one clock edge
   With both inputs at 0.3 V from 50 Ohm and the clock started two periods after the ramp, the
   clock bench stopped at 218.75 us on a rising clock edge at typical, with nothing moving fast
   in the points before it. The same deck finished with the clock started one period after the
   ramp (as in every other bench), with 10 kOhm sources, or with a print step of 0.1 us, so it is
   a Newton iterate of the kit's PSP that runs away from one particular state, not a circuit fault.
   The clock bench starts its clock one period after the ramp. The cause inside the circuit was
   not found.

Faster gate-line fall not adopted
   The shared gate lines fall only after their complement rises, and then ``xoff`` (0.15/0.13 um)
   slews the line and its gates at about 0.29 V/ns, 3 to 5 ns in all. A wider ``xoff`` (1 um) and
   ``xreset`` (0.6 um) halved that, with 31 mV of droop over a phase at fast_hot and 1.186 V of
   stress, but 40 us ramp decks of the whole modulator stopped on 1 of 16 cases with it against
   none without, and the new clock generator already leaves 33 ns of bottom-plate margin. The
   driver is unchanged.
