dumsd2 datasheet
================

dumsd2 converts a differential input of +-0.5 V (each side 0.3 to 0.8 V) into a single-bit
stream at 64 kHz, whose density over a 500 Hz band follows the input. You decimate the stream by
64 with the sinc3 filter of ``rtl/`` and get a 20-bit word at 1 kHz. The modulator runs from the
SoC core supply of 0.9 to 1.1 V, and every switch that sits near mid-rail is bootstrapped, so no
transmission gate is needed at that supply.

Each figure below names the run that made it and says whether it comes from the model, the
schematic or the extracted layout. The first integrator and the bootstrapped switch are drawn, and
every whole-modulator run simulates their extracted netlists beside the schematics of the other
blocks.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VINP, VINN
     - input
     - differential input, 0.3 to 0.8 V per side, 10 kOhm rppd on chip in series with each
   * - VREFP, VREFN
     - input
     - references of 0.8 V and 0.3 V, decoupled on chip by 10 pF each
   * - CLK
     - input
     - 64 kHz clock, 0 V to VDD, with rise and fall times of 5 ns or more, as every bench drives it
       (50 Ohm, 5 ns edges). Driven straight from a kit buffer, the clock generator's input devices
       fail the 1.3 V stress limit at fast_hot. Hold CLK low until VDD has settled.
   * - DOUT
     - output
     - bitstream, 1 when the input is positive, valid while CLK is low
   * - VDD, VSS
     - supply
     - 0.9 to 1.1 V, decoupled on chip by 10 pF

The decimator (``rtl/dumsd2_sinc3.sv``) takes DOUT on ``bit_in`` at the rising edge of its
``clk``, the same 64 kHz clock. It has a synchronous active-low reset ``rst_n``, and ``valid`` is
high for one clock after every 64th bit, when ``data`` (20 bits, signed, +-262,144 at full
scale) holds the new word.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - resistors, capacitors
   * - typical
     - tt
     - 1.0 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 0.9 V
     - 0 C
     - wcs
   * - fast_hot
     - ff
     - 1.1 V
     - 70 C
     - bcs

The clock must start after the supply has settled. Every bench holds CLK low through 50 Ohm for
one clock period from the start of a 10 us supply ramp, with its inputs present from the start.
``make powerup`` (clock from the start of 10 us and 1 ms ramps, schematic
cells, run at commit 1314e8a, whose circuit this is) stopped 9 of its 28 runs during the ramp
('Timestep too small' in ngspice), at slow_cold, at slow_mos_fast_passives, at fast_hot_0v9 and
on the 1 ms ramp at typical; ``doc/powerup.rst`` lists the misses. The record of one stopped run
shows ph1_b held low through the clock generator's power-up latch path (design notes, DR17 of the
design review); what moves at the stop was not traced, and the path is not mended.
An SoC simulation that powers this netlist up with its clock already running may stop the same
way. Holding CLK low is not enough. With CLK held low by a kit buffer on the ramping supply and
the inputs present from the start of a 10 us ramp, runs at fast_hot also stopped during the ramp
('Timestep too small', node vdd). Rerun with the inputs ramped with the supply, 8 of the 9
stopped runs finished (whole-modulator runs of commit ba28300, with every cell a schematic and
with the extracted first integrator and bootswitch).

Clock timing
------------

The clock generator makes two non-overlapping phases, a delayed copy of each for bottom-plate
sampling, and one bootstrap doubler a phase. Each complement comes from one inverter after its
phase. The clock bench measures every edge at VDD/2 in the whole modulator, with both inputs at
0.8 V and then both at 0.3 V from 50 Ohm, over the last 8 of 17 cycles. The figures come from
``signoff sim signoff/dumsd2.toml clock --corner CORNER`` on commit 6c9831d (extracted first
integrator and bootswitch, every other cell a schematic); the goals are the project's own margins.

.. list-table::
   :header-rows: 1

   * - figure
     - goal
     - typical
     - slow_cold
     - fast_hot
   * - break-before-make, least of the four pairs (phase 1d's complement at turn-on)
     - >= 1 ns
     - -5.20 ns
     - -8.01 ns
     - -3.80 ns
   * - bottom-plate margin, gcm1 and gb1 against phase 1d
     - >= 15 ns
     - 4.68 ns
     - 2.51 ns
     - 4.83 ns
   * - non-overlap, gate lines and bootstrapped gates included
     - >= 10 ns
     - 15.6 ns
     - 17.1 ns
     - 12.5 ns
   * - gate overdrive at the end of the on-phase, least of every switch and gate line (input switch)
     - >= 0.75 VDD
     - 0.40 VDD
     - 0.69 VDD
     - 0.32 VDD
   * - floating charge lost at turn-on, worst switch
     - none set
     - 48 %
     - 29 %
     - 58 %

Only the non-overlap goal is met. A phase-1d bootswitch's complement still conducts as its phase
rises, so the switch drains its own floating capacitor at turn-on, and the gate lines fall only
2.5 to 4.8 ns before phase 1d. Every row of the specification is met with these edges (Results
below). A break-before-make generator of commit 950c26e met every clock goal (at least 1.7 ns,
33 ns, 15.4 ns and 0.79 VDD at every corner) but stopped whole-modulator transients, so it was
withdrawn (design notes); the goals stand in ``signoff/pending``.

Results
-------

Figures come from the CI run of commit 63d4d62 (``.ci/run`` in a fresh clone with an empty HOME,
``signoff run`` of each configuration in ``signoff/``). Every specification row of the modulator
was met there. bootswitch gave SIGNOFF PASS, integrator1 SIGNOFF OPEN (the two slow_cold
common-mode gain rows, in ``signoff/pending``) and dumsd2 SIGNOFF FAIL, on its fault check alone:
the model run of the planted OTA-tail fault stopped at typical and gave no figure (design notes).
"Extracted" means the drawn first integrator and bootstrapped switch are simulated from their
extracted netlists beside the schematics of the other blocks.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - where
     - netlist
     - status
   * - sndr (model with OTA1 noise, 200 Hz at -6 dBFS)
     - >= 56 dB
     - 68.4 dB (68.4 to 68.9)
     - fast_hot
     - model with block parameters
     - met
   * - sndr_stretch
     - >= 62 dB
     - 68.4 dB
     - fast_hot
     - model
     - met (stretch)
   * - density_error at +-0.4 FS
     - <= 0.02 FS
     - 0.0063 FS (0.0016 to 0.0063)
     - typical, +0.4
     - extracted
     - met
   * - model_agreement at +-0.4 FS
     - <= 0.02 FS
     - 0.0078 FS
     - slow_cold, +0.4
     - model against extracted
     - met
   * - function_typical: sine amplitude error
     - <= 0.02 FS
     - 0.0018 FS
     - typical
     - extracted
     - met
   * - function_corners: sine amplitude error
     - <= 0.02 FS
     - 0.0025 FS
     - fast_hot
     - extracted
     - met
   * - psrr, 8 samples a corner
     - >= 50 dB
     - 53.1 dB (24 samples, 53.1 to 72.7)
     - slow_cold, sample 5
     - extracted
     - met
   * - ota_gain
     - >= 40 dB
     - 47.8 dB
     - slow_cold
     - schematic, wiring from the extraction
     - met
   * - ota_phase_margin, worst of four loops
     - >= 60 deg
     - 71.8 deg
     - fast_hot
     - same
     - met
   * - cmfb_phase_margin
     - >= 45 deg
     - 84.9 deg
     - fast_hot
     - same
     - met
   * - switch_ron, 0.3 to 0.8 V
     - <= 20 kOhm
     - 7.43 kOhm (92 % variation)
     - slow_cold
     - extracted bootswitch
     - met
   * - device_stress, inputs at +-0.8 FS from 50 Ohm, CLK from 50 Ohm with 5 ns edges, gate-bulk
       counted while gate-source is below 0.1 V (NMOS) or above -0.1 V (PMOS)
     - <= 1.3 V
     - 1.260 V
     - fast_hot
     - extracted
     - met
   * - power
     - <= 30 uW
     - 6.73 uW
     - typical
     - extracted
     - met
   * - startup
     - <= 200 us
     - 56.4 us
     - typical
     - extracted
     - met
   * - comparator_offset, 3 sigma of 8 samples (stretch)
     - <= 20 mV
     - 14.6 mV
     - typical
     - schematic
     - met (stretch)
   * - input_noise, an estimate from .noise and kT/C (stretch)
     - <= 30 uV
     - 34.9 uV (30.7 to 34.9)
     - fast_hot
     - schematic
     - missed (stretch)
   * - decimator_bench, decimator_reset
     - 0 failures, 0 unknown
     - 0, 0
     - Icarus
     - logic
     - met
   * - decimator_route, setup, hold (5 % derate)
     - 0, >= 0 ns, >= 0 ns
     - 0, 73.1 ns, 0.167 ns
     - slow and fast libraries
     - logic
     - met
   * - integrator1: charge_offset
     - <= 0.02 FS
     - 0.0005 FS
     - slow_cold
     - extracted
     - met, DRC and LVS clean
   * - integrator1: ota1_gain_cm300, cm320, cm550, cm780, cm800
     - >= 40 dB
     - 19.8 dB at 0.30 V, 32.8 dB at 0.32 V; 48.4 dB or more at 0.55 to 0.80 V
     - slow_cold
     - extracted
     - missed at 0.30 and 0.32 V (``signoff/pending``), met at typical and fast_hot
   * - integrator1: charge_offset_cm300 to cm800
     - <= 0.02 FS
     - 0.017 FS at 0.30 V
     - slow_cold
     - extracted
     - met
   * - bootswitch: switch_ron
     - <= 20 kOhm
     - 7.43 kOhm
     - slow_cold
     - extracted
     - met, DRC and LVS clean

In that run the planted OTA-tail fault gave no sndr figure at typical, so its fault check
failed; the other planted faults were caught. The run took 63 minutes of wall time and 451
CPU-minutes on 8 cores.

.. image:: density_vs_input.png
   :alt: bitstream density against DC input at three corners

Bitstream density against DC input over 256 cycles after 32 of warm-up, from ``make dcsweep``
(whole modulator, schematic with the extracted first integrator and bootswitch, ``doc/dcsweep.csv``
at commit 65474c8, before the bootswitch's start device was widened, the comparator latch was made
1 % asymmetric and the CMFB's output switches moved to phase 1d; the sweep was not run again on
the present circuit, since one sweep takes about 5 CPU-hours). Every run finished, the
largest error is 0.0063 of full scale, and after 64 cycles at 0.9 of full scale the loop returns
to a density of 0.000 at zero input.

.. image:: spectrum.png
   :alt: output spectrum of the model

Output spectrum of the loop model with ideal blocks, 65,536 cycles of a 200.2 Hz tone at -6 dBFS,
Hann window (model).

.. image:: ron_vs_input.png
   :alt: on-resistance of the bootstrapped switch against input

On-resistance of the extracted bootstrapped switch at slow_cold against its input, from the ron
bench.

.. image:: loop_gain.png
   :alt: loop gain of each OTA in its worse phase network

Loop gain of each OTA in its worse phase network at typical, from the ota bench (schematic open
integrators with the wiring of the first integrator's extraction).

.. image:: layout_integrator1.png
   :alt: layout of the first integrator

Layout of the first integrator (386 x 142 um): the 40-unit common-centroid array of Cs1 and Ci1
with its dummy ring above, the switches and the OTA in one row below, and the channel of tracks
between them.

Blocks
------

.. list-table::
   :header-rows: 1

   * - cell
     - MOS
     - design values
   * - bootswitch (drawn)
     - 11
     - 0.8/0.13 um NMOS switch, 150 fF floating capacitor, minimum-length pull-down; 668 um2
   * - gatedrive
     - 10
     - the bootstrap of bootswitch for a fixed level, 510 fF floating and 250 fF bottom-plate capacitors
   * - gatelines
     - 50
     - five gatedrives, one a level and phase, each line with a 45 fF wire estimate
   * - clockgen
     - 68
     - logic at L = 1 um, line drivers at L = 0.5 um, bottom-plate delay about 8 ns, non-overlap about 15 ns, one doubler a phase
   * - ota1, ota
     - 12
     - first and second OTA: current-mirror OTA, 10/10 um NMOS pair, 8/4 um PMOS loads and sources, self-cascoded sinks on the cmfb gate; 3 uA (ota1), 2 uA (ota)
   * - cmfb
     - 28
     - Cc = Cs_cm = 300 fF, bootswitches on the outputs that open on phase 1d, after the summing plate is sampled; shared fixed-level gate lines elsewhere
   * - integrator1 (drawn)
     - 70
     - Cs1 = 1 pF, Ci1 = 4 pF a side in a 40-unit common-centroid array with a dummy ring; 386 x 142 um
   * - integrator2
     - 74
     - Cs2 = 0.4 pF, Cd2 = 0.2 pF, Ci2 = 0.8 pF a side
   * - bias
     - 11
     - constant-gm core with 500 kOhm rppd and a start-up branch, 500 kOhm string for VCM and VCMO, 5 pF on each of VCM, VCMO and VBREF
   * - comparator
     - 19
     - StrongARM with an 8/0.5 um pair and a 1/2 um latch, output inverters
   * - srlatch
     - 9
     - NAND latch with a gate capacitor that sets its power-up state
   * - modulator
     - 304
     - the blocks above, 10 kOhm input resistors, 10 pF on each reference and on VDD

Noise
-----

The ``input_noise`` figure is an estimate from ``.noise`` of the first OTA and the sampled kT/C
noise of Cs1. ngspice has no periodic noise analysis and its devices are silent in a transient, so
the noise of the clocked circuit itself is not simulated. The figures below come from the noise
bench (``signoff sim signoff/dumsd2.toml noise``, OTA1 and bias schematics, the present OTA1), in
band from 0.1 to 500 Hz and referred to the input.

.. list-table::
   :header-rows: 1

   * - part
     - typical
     - slow_cold
     - fast_hot
   * - kT/C of Cs1, 4kT/(Cs1 OSR)
     - 16.1 uV
     - 14.7 uV
     - 18.1 uV
   * - OTA1 in band (flicker and thermal)
     - 23.2 uV
     - 22.7 uV
     - 24.7 uV
   * - OTA1 white noise folded from the closed-loop bandwidth
     - 15.4 uV
     - 14.5 uV
     - 16.8 uV
   * - total
     - 32.1 uV
     - 30.7 uV
     - 34.9 uV

The stretch row of 30 uV is missed. The PMOS loads and sources carry 81 % of OTA1's in-band
noise at fast_hot, the sinks 12 % and the input pair 7 %. An OTA1 sized for the row gave 25.7 uV
at fast_hot but cost psrr at slow_cold, and was withdrawn (design notes).

Input common-mode range
-----------------------

Cs1 samples the input against VCM, so OTA1's summing nodes settle near 1.10 V less the input
common mode. The commonmode bench of the first integrator (``signoff/integrator1.toml``,
extracted integrator1, clocked by the clock generator and the gate lines, loaded by the second
integrator's input network, 10 mV differential input) measures OTA1's gain and the charge offset
at five input common modes. The figures below come from the commonmode bench of the CI run of
commit 63d4d62 at each corner.

.. list-table::
   :header-rows: 1

   * - input common mode
     - summing nodes
     - OTA1 gain, typical / slow_cold / fast_hot
     - charge offset, worst corner
   * - 0.30 V
     - 0.78 V
     - 47.4 dB / 19.8 dB / 49.4 dB
     - 0.017 FS (slow_cold)
   * - 0.32 V
     - 0.77 V
     - 48.2 dB / 32.8 dB / 49.4 dB
     - 0.0060 FS (slow_cold)
   * - 0.55 V
     - 0.55 V
     - 49.4 / 48.4 / 49.6 dB
     - 0.0008 FS (slow_cold)
   * - 0.78 V
     - 0.33 V
     - 49.8 / 49.0 / 49.9 dB
     - 0.0007 FS (fast_hot)
   * - 0.80 V
     - 0.31 V
     - 49.9 / 49.2 / 49.9 dB
     - 0.0007 FS (fast_hot)

The input common-mode range that meets the 40 dB gain and the 0.02 FS offset at every corner is
therefore 0.55 to 0.80 V, and 0.30 to 0.80 V at typical and fast_hot. At slow_cold (0.9 V, 0 C)
OTA1's input pair leaves saturation as the summing nodes pass about 0.76 V, so its gain falls to
32.8 dB at an input common mode of 0.32 V and 19.8 dB at 0.30 V. Keep the input common mode at
0.55 V or above when the supply can fall to 0.9 V. Levels between 0.32 and 0.55 V are not
measured. The design review (DR16) lists what was tried.

Model and decimator
-------------------

The loop model (see the model page) takes the OTA gains, the kT/C noise of Cs1 and the comparator
offset from block runs at the same corner, and gives the SNDR rows over 65,536 cycles. The
decimator passes its self-checking Icarus bench against a direct sinc3 convolution of the model's
bitstream and runs through the stock ihp-sg13g2 OpenROAD flow, timed at the kit's 1.08 V and
1.32 V libraries with a 5 % derate (no 0.9 V library ships, so a 100 ns clock period is used as
the margin for the slower supply).

Peak SNDR and figure of merit
-----------------------------

The model bench also runs the 200 Hz tone at 0.25 to 0.9 of full scale and prints the highest
SNDR with its amplitude; OTA1's noise (an estimate from .noise, drawn as white noise a sample) and
the kT/C noise of Cs1 are in every run. The figure of merit is SNDR + 10 log10(500 Hz / power),
with the power row's 6.73 uW at typical. The figures come from the model bench and the power
bench of the CI run of commit 63d4d62 (extracted bootswitch and first integrator, every other
cell a schematic, model run on their block parameters); ``signoff sim`` of the model bench on
commit 6c9831d, the same circuit, gave the same SNDR figures.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - SNDR at -6 dBFS (dB)
     - 68.86
     - 68.48
     - 68.36
   * - peak SNDR (dB), at amplitude (dBFS)
     - 71.33 at -1.94
     - 70.04 at -3.10
     - 70.97 at -3.10
   * - figure of merit with the peak SNDR and 6.73 uW (dB)
     - 150.0
     - 148.8
     - 149.7

The power is measured at typical and 1.0 V only, so the slow_cold and fast_hot figures of merit
use the typical power. With OTA1 at its lowest gain of the common-mode deck (19.8 dB at an input
common mode of 0.30 V, slow_cold), the model gives 68.15 dB at -6 dBFS (``make commonmode`` at
commit 411ec39, ``doc/commonmode.rst``).

Open items
----------

``signoff/pending`` lists every row that is not met, with its best figure.
