dumsd2 datasheet
================

dumsd2 converts a differential input of +-0.5 V (each side 0.3 to 0.8 V) into a single-bit
stream at 64 kHz, whose density over a 500 Hz band follows the input. You decimate the stream
by 64 with a sinc3 filter to get the signal. The figures below come from schematic simulations
with the kit's models, junction areas from the kit's MOS wrapper and estimated wire loads. No
layout has been drawn yet, so no figure is from an extracted netlist.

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
     - 64 kHz clock, 0 V to VDD
   * - DOUT
     - output
     - bitstream, 1 when the input is positive, valid while CLK is low
   * - VDD, VSS
     - supply
     - 0.9 to 1.1 V, decoupled on chip by 10 pF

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

Blocks
------

.. list-table::
   :header-rows: 1

   * - cell
     - MOS
     - design values
   * - bootswitch
     - 11
     - 0.8/0.13 um NMOS switch, 150 fF floating capacitor, minimum-length pull-down
   * - gatedrive
     - 10
     - the bootstrap of bootswitch for a fixed level, 384 fF floating capacitor, drives up to 8 gates
   * - clockgen
     - 68
     - non-overlap and bottom-plate delays from 75 kOhm rppd and 384 fF, one doubler a phase
   * - ota
     - 12
     - current-mirror OTA, 10/10 um NMOS pair, self-cascoded sinks on the cmfb gate; 3 uA (OTA1), 2 uA (OTA2)
   * - cmfb
     - 58
     - Cc = Cs_cm = 300 fF, bootswitches on the outputs, fixed-level switches elsewhere
   * - bias
     - 11
     - constant-gm core with 500 kOhm rppd and a start-up branch, 500 kOhm string for VCM and VCMO
   * - comparator
     - 19
     - StrongARM with 8/0.5 um pair, output inverters
   * - srlatch
     - 8
     - NAND latch
   * - modulator
     - 364
     - Cs1 = 1 pF, Ci1 = 4 pF, Cs2 = 0.4 pF, Cd2 = 0.2 pF, Ci2 = 0.8 pF a side

Whole-modulator figures
-----------------------

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
     - bench
   * - sine amplitude error, 500 Hz at -6 dBFS, 256 cycles (full scale)
     - 0.0023
     - no value
     - 0.0021
     - sine
   * - power from supply and references (uW)
     - 6.78
     - not run
     - not run
     - power
   * - start-up after a 10 us supply ramp (us)
     - 9.5
     - 9.5
     - 25.2
     - startup
   * - largest device voltage, +-0.8 of full scale from 50 Ohm (V)
     - not run
     - not run
     - 1.203
     - stress

These come from ``signoff sim signoff/dumsd2.toml BENCH`` on the schematic of this revision.

Block figures
-------------

All figures are from schematic runs of this revision: ``signoff run signoff/dumsd2.toml``, and
``signoff sim signoff/dumsd2.toml ota cmfb`` at each corner for the two margins.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
     - bench
   * - OTA DC differential gain, worse OTA (dB)
     - 49.1
     - 47.8
     - 49.5
     - ota
   * - OTA loop phase margin, worst of four loops (deg)
     - 75.2
     - 77.8
     - 74.2
     - ota
   * - CMFB loop phase margin, worse OTA (deg)
     - 86.5
     - 86.6
     - 86.4
     - cmfb
   * - output common mode against VCMO, worse OTA (mV)
     - 21.9
     - 24.9
     - 47.4
     - cmfb
   * - bootswitch Ron, 0.3 to 0.8 V (kOhm)
     - not run
     - 2.93 to 4.47
     - not run
     - ron
   * - bootstrapped gate droop over the on phase (mV)
     - not run
     - 1.7
     - not run
     - ron
   * - comparator offset, 3 sigma of 8 samples (mV)
     - 13.4
     - not run
     - not run
     - comparator
   * - comparator decision time for 1 mV (ns)
     - 1.5 to 2.5
     - not run
     - not run
     - comparator
   * - in-band input noise, estimate (uV rms)
     - 32.1
     - 30.7
     - 34.9
     - noise
   * - of which sampled kT/C of Cs1 (uV rms)
     - 16.1
     - 14.7
     - 18.1
     - noise
   * - share of the PMOS loads and sources in the OTA noise (%)
     - 80
     - 80
     - 81
     - noise

.. image:: bootswitch_gate.png
   :alt: bootstrapped gate at three inputs, from the ron bench at slow_cold (schematic)

The plot, made by ``make plots`` from the ron bench at slow_cold, shows the bootstrapped gate
riding at about 0.8 V above each input through the on phase.

The common-mode error comes from one VBREF serving two OTAs of different currents. The PMOS
devices carry 80 % of the OTA's in-band noise, so the stretch noise row is missed until they grow.

The ``input_noise`` figure is an estimate from ``.noise`` of the first OTA and the sampled kT/C
noise of Cs1. ngspice has no periodic noise analysis, so the noise of the clocked circuit itself is
not simulated.

Open items
----------

The whole-modulator transient runs only with a 20 fF wire-load estimate on every node (see the
design notes), and at slow_cold it still stops after 94 of its 288 cycles. The density and PSRR
benches do not carry that estimate, since their runs would take hours of CPU, so they have no
value yet.
The real-number model, the decimator and the layouts are not built yet. ``signoff/pending`` lists
every open item.
