Loop model
==========

The loop model is a real-number SystemVerilog description of the dumsd2 loop that advances one
clock cycle a sample. You use it in SoC simulations, for records too long for the transistors
(the sndr row runs it for 65,536 cycles), as the reference bitstream of the decimator bench and
as the model half of the density bench. The module ``dumsd2_model`` is in
``model/dumsd2_model.sv`` and runs in Icarus Verilog (``iverilog -g2012``, ``vvp``).

Loop equations
--------------

Every voltage is differential. Full scale is +-0.5 V, so an input x of +0.5 V gives a bitstream
density of +1, and the feedback level y is +-0.5 V. Each equation carries its name as a comment
in the model.

.. list-table::
   :header-rows: 1

   * - name
     - equation
   * - M1 comparator
     - d[n] = 1 when v2[n] - Voff >= 0, else 0
   * - M2 feedback level
     - y[n] = +0.5 V when d[n] = 1, else -0.5 V
   * - M3 sampled input
     - xs[n] = x[n] + sigma_ktc e1[n] + sigma_ota e2[n]
   * - M4 first integrator
     - v1[n+1] = p1 v1[n] + g1 a1 (xs[n] - y[n]), with a1 = b1 = 1/4
   * - M5 second integrator
     - v2[n+1] = p2 v2[n] + g2 (a2 v1[n] - b2 y[n]), with a2 = 1/2 and b2 = 1/4
   * - M6 leakage
     - p = (1 + (1 + c)/A) / (1 + (1 + s + c)/A)
   * - M7 gain error
     - g = 1 / (1 + (1 + s + c)/A)

The comparator decides and the input is sampled at the rising clock edge, which stands for the
start of phi1. Both integrators update at the falling edge (phi2), and the second integrator
takes the v1 that was held before the first one updates. e1 and e2 are independent standard
normal draws from ``$dist_normal`` with the model's seed, resolved to a millionth, so a run is
repeated exactly by its seed. Voff is the comparator's trip point: a positive Voff needs v2 above
it before d goes to 1.

With ideal parameters the model reproduces the ideal loop bit for bit and gives an SQNR of
70.3 dB for a 200.2 Hz tone at -6 dBFS over 65,536 cycles, with peak swings of 0.339 V on v1 and
0.257 V on v2 (``python3 -m pytest -s tests/test_model.py`` and the run top, model figures).

Finite OTA gain
---------------

An OTA of DC gain A holds its summing node at vx = -vo/A. In phi1 the summing node carries only
the integrating capacitor Ci and its parasitic Cp, while the switched capacitors sample. Its
charge at the end of phi1 of cycle n is

.. math::

   Q = C_i (v_x - v_o) + C_p v_x = -v_o[n] \left( C_i (1 + 1/A) + C_p / A \right)

In phi2 the switched capacitors Cs join the node and bring the charge -Cs u[n] of what they
sampled (xs - y for the first integrator). Charge is conserved, so

.. math::

   v_o[n+1] \left( C_i (1 + 1/A) + (C_p + C_s)/A \right)
   = v_o[n] \left( C_i (1 + 1/A) + C_p / A \right) + C_s u[n]

and with s = Cs/Ci and c = Cp/Ci this is v[n+1] = p v[n] + g s u[n], with p and g as in M6 and
M7. For a large A, 1 - p is about s/A and 1 - g about (1 + s + c)/A. The first integrator
switches Cs1 (s = 1/4). The second switches both Cs2 and Cd2 onto its summing node in phi2, so
s = (Cs2 + Cd2)/Ci2 = 3/4. The output load does not appear, because the model keeps only the DC
gain and lets every phase settle.

Parameters from block runs
--------------------------

The model bench (``python/modelbench.py``, bench ``model``) takes every parameter from block runs
at the corner it is run at, through the corner's header and the cells' netlist.

.. list-table::
   :header-rows: 1

   * - parameter
     - block run
     - typical value
   * - A of each OTA (``gain1_db``, ``gain2_db``)
     - the ota bench (``python/loopbench.py ota``) run whole in its own folder,
       ``gain_ota1_phi2_db`` and ``gain_ota2_phi2_db``: the DC gain in the integrating phase
     - 49.98 dB, 50.20 dB
   * - sigma_ktc (``ktc_uv``)
     - Cs1 from a 1 kHz .ac of the Cs1 units of ``spice/integrator1.sp``, then sqrt(4kT/Cs1) at
       the corner's temperature (kT/C of both sides in both phases)
     - 128.8 uV for 0.999 pF
   * - Voff (``offset_mv``)
     - ``benches/comparator.sp`` run whole, ``offset_mv`` (no mismatch sample)
     - 1 mV
   * - c of each integrator (``parasitic1``, ``parasitic2``)
     - the gate capacitance of the OTA's input device (``xinp`` of ota1 for c1, of ota for c2)
       from the same .ac,
       held at VCM with its source at 0.25 V and drain at VDD - 0.45 V, plus the summing-node
       wire load, over Ci1 and Ci2 from the same .ac. The wire load is the ota bench's extracted
       load of the drawn first integrator (220 fF) and the estimate of ``spice/integrator2.sp``
       (77 fF)
     - 0.206, 0.850 (0.604 pF, Ci1 3.996 pF, Ci2 0.801 pF)
   * - sigma_ota (``ota_uv``)
     - the noise bench's .noise deck of OTA1 (``noise_estimate_run`` in ``python/benchdeck.py``,
       which ``python/benchrun.py noise`` runs too). OTA1's in-band noise is its baseband part
       (flicker and thermal, 0.1 to 500 Hz) plus its white part folded from the closed-loop
       bandwidth. The model draws it as white noise of sqrt(64 P) a sample for an in-band power P,
       so that P reaches the band at an OSR of 64. The kT/C part of the estimate is left out,
       because sigma_ktc already carries it. An OTA1 whose gain is below 1 from 10 Hz on (the
       planted fault below) takes 10 Hz as the bound of its unity-gain frequency for the folded
       part, and the bench prints a line that says so. This is an estimate from .noise, not a
       transient measurement
     - 134.7 uV (16.8 uV in band)

The comparator deck is run with its title, model libraries, cell includes and its vdd, vrefp
and vrefn parameters dropped, so that the corner's values hold. An OTA loop whose gain never
reaches 0 dB has no phase margin, and the ota bench then fails after it has printed every gain.
The model bench lets that failure alone through, because it needs only the gains. Any other
ngspice or bench failure, and any gain or offset line that is missing or not a number, ends the
bench with a non-zero exit.

Model bench figures
-------------------

The bench runs the model for 65,536 cycles with a -6 dBFS tone at 200.1953 Hz (205 periods in
the record, the nearest odd count to 200 Hz) and seed 1, and prints ``sndr_db``. The SNDR is
taken from the Hann-windowed spectrum (``python/sndr.py``) over the 500 Hz band. The signal is
the three bins that the Hann main lobe covers around the tone, and bins 0 and 1 are left out as
DC. A tone off a bin centre is refused, because Hann sidelobes of an off-centre tone would
swamp the band.

The bench then runs the same tone, seed and cycle count at amplitudes of 0.25, 0.5, 0.6, 0.7,
0.8 and 0.9 of full scale and prints the highest SNDR as ``peak_sndr_db`` with its amplitude as
``peak_amplitude_dbfs``. The six runs add about 10 s of CPU time. It prints the OTA1 noise that
it used as ``ota_noise_sample_uv`` (a sample) and ``ota_noise_inband_uv`` (in band), and both
``sndr_db`` and the peak include it.

Each figure below comes from ``signoff sim signoff/dumsd2.toml model --corner CORNER`` on commit
6c9831d, with the bootswitch and the first integrator extracted from their layouts, every other
cell as a schematic, and the model run on their block parameters. The noise figures are estimates from .noise.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - OTA1, OTA2 DC gain (dB)
     - 49.23, 50.20
     - 47.96, 48.89
     - 49.62, 50.63
   * - Cs1 (pF), sigma_ktc (uV)
     - 0.999, 128.8
     - 1.098, 117.2
     - 0.900, 145.1
   * - comparator offset (mV)
     - 1
     - 1
     - 1
   * - parasitic c1, c2
     - 0.206, 0.850
     - 0.160, 0.635
     - 0.253, 1.065
   * - sigma_ota (uV), OTA1 noise in band (uV), estimates from .noise
     - 222.5, 27.8
     - 215.6, 26.9
     - 238.7, 29.8
   * - leakage p1, p2
     - 0.99914, 0.99770
     - 0.99901, 0.99733
     - 0.99918, 0.99781
   * - gain error g1, g2
     - 0.99499, 0.99203
     - 0.99439, 0.99150
     - 0.99506, 0.99179
   * - sndr_db (limit 56, stretch 62)
     - 68.86
     - 68.48
     - 68.36
   * - peak_sndr_db at peak_amplitude_dbfs
     - 71.33 at -1.94
     - 70.04 at -3.10
     - 70.97 at -3.10
   * - CPU time of the bench (s)
     - 108
     - 117
     - 113

The ota bench's clocked settling run takes most of the CPU time.

Input common mode
-----------------

Cs1 samples the input against VCM, so OTA1's summing nodes settle near 1.10 V less the input
common mode. The model bench takes OTA1's gain at an input common mode of 0.55 V from the ota
bench. The common-mode bench (``benches/integrator1_cm.sp``, bench ``commonmode`` of
``signoff/integrator1.toml``) measures it across the input range on the extracted integrator1.
The integrator is clocked by the clock generator and the shared gate lines and loaded by the
second integrator's input network, and the references toggle each cycle. Each input side is
driven through 10 kOhm with a 10 mV differential input, the references through 1 kOhm and CLK
with 5 ns edges through 50 Ohm. At each of the input common modes 0.30, 0.32, 0.55, 0.78 and
0.80 V the deck runs 12 cycles to settle and 8 cycles to measure, all on one mismatch draw.

``python/commonmode.py`` samples v1 and the summing nodes 0.2 us before the end of each phase 2
of the window and prints these figures for each common mode (``cm300`` for 0.30 V):

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``cm300_summing_v``
     - summing-node level at the last sample (V)
   * - ``cm300_summing_rise_v``
     - its change over the window (V), which shows how far the level is from settled
   * - ``cm300_gain_db``
     - OTA1's DC gain from the settled virtual-ground error, A = -dv1/dvx, by a straight-line fit
       of the differential summing node against v1 over the 9 samples. The toggled references
       swing v1 by 0.125 V each cycle and OTA1's offset drops out of the fit. A settling error at
       the end of phase 2 reads as a lower gain
   * - ``cm300_offset_fs``
     - drift of v1 per cycle over the 8 cycles over a1 = 1/4 and 0.5 V, less the 0.02 of full
       scale that the input gives, as in the charge_offset row

Both are held at every corner, the gain to the ota_gain row's 40 dB and the offset to the
charge_offset row's 0.02 of full scale. An integrator that no longer takes the reference step
prints no gain or offset, so those rows stand as not measured. The figures below come from
``signoff sim signoff/integrator1.toml commonmode --corner CORNER`` (extracted integrator1).

.. list-table::
   :header-rows: 1

   * - input common mode (V)
     - typical: level (V), gain (dB), offset (FS)
     - slow_cold
     - fast_hot
   * - 0.30
     - 0.785, 47.40, 0.0016
     - 0.784, 19.84, 0.0170
     - 0.783, 49.36, 0.0004
   * - 0.32
     - 0.766, 48.23, 0.0014
     - 0.766, 32.80, 0.0060
     - 0.764, 49.38, 0.0004
   * - 0.55
     - 0.550, 49.41, 0.0008
     - 0.549, 48.43, 0.0008
     - 0.549, 49.61, 0.0001
   * - 0.78
     - 0.333, 49.78, 0.0002
     - 0.331, 48.98, 0.0003
     - 0.334, 49.88, 0.0007
   * - 0.80
     - 0.314, 49.87, 0.0002
     - 0.312, 49.19, 0.0003
     - 0.315, 49.93, 0.0007
   * - elapsed time of the bench's ngspice run (s)
     - 270
     - 269
     - 264

At slow_cold the gain falls as the summing nodes pass about 0.76 V, so the gain rows of 0.30 and
0.32 V are missed there. At those levels the summing level still rises by 13 to 18 mV over the
window, so the gain printed there is slightly higher than at the settled level.

``make commonmode`` (``sweeps/commonmode.toml``) runs the model bench with OTA1 at its lowest
gain of the common-mode deck of the same corner in place of the ota bench's gain, and holds its
``sndr_db`` to the specification's 56 dB. ``make commonmode`` on commit 411ec39 (OTA1 at its
first-cut sizes, extracted integrator1 and bootswitch) wrote ``doc/commonmode.rst``; its model
figures are:

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - lowest OTA1 gain (dB), at input common mode (V)
     - 47.40 at 0.30
     - 19.84 at 0.30
     - 49.36 at 0.30
   * - sndr_db
     - 68.96
     - 68.15
     - 69.14
   * - peak_sndr_db at peak_amplitude_dbfs
     - 70.12 at -1.94
     - 71.78 at -1.94
     - 70.33 at -1.94
   * - CPU time of the bench (s)
     - 432
     - 423
     - 432

The model's SNDR holds the specification's 56 dB with OTA1's gain of 19.8 dB at slow_cold, since
an integrator leakage of that size stays far below the loop's in-band shaping at an OSR of 500.
The sweep's own gain row (40 dB) is missed at slow_cold, as the ``ota1_gain_cm300`` row of the
integrator1 configuration is; both stand in ``signoff/pending``.

Planted fault
-------------

``tests/faults/ota_tail_gate.patch`` ties the gate of the first OTA's tail device (``xtail`` of
``spice/ota1.sp``) to vdd in place of the bias mirror node, so the tail no longer copies the bias
current. The model turns OTA1's lost gain into a missed sndr at every corner. With the patch
applied to a copy, ``signoff sim signoff/dumsd2.toml model --corner CORNER`` gave the figures
below with the noise-sized OTA1 of commit 2dfee76, which was withdrawn (the CI run of that commit
caught the fault on sndr as well) (bootswitch and first integrator extracted, other cells as schematics, model run). OTA1's
gain is then below 1 from 10 Hz on, so its noise estimate takes 10 Hz as the bound of its
unity-gain frequency.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - OTA1, OTA2 DC gain (dB)
     - -13.24, 50.43
     - -14.12, 49.09
     - -10.38, 50.89
   * - sigma_ota (uV), estimate from .noise
     - 174.2
     - 1000.6
     - 805.8
   * - leakage p1, p2
     - 0.851, 0.998
     - 0.844, 0.997
     - 0.862, 0.998
   * - gain error g1, g2
     - 0.130, 0.992
     - 0.122, 0.992
     - 0.168, 0.992
   * - sndr_db
     - 43.99
     - 45.47
     - 46.91
   * - CPU time of the bench (s)
     - 105
     - 101
     - 107

With the present OTA1 (first-cut sizes), the CI run of commit 63d4d62 got no figure of the
faulted copy at typical: the loop bench's settle run stopped ('Timestep too small', node vdd).
The loop bench now reruns a stopped settle run once with rshunt 1e12 (design notes). With that
change, ``signoff sim signoff/dumsd2.toml model --corner typical`` on the patched copy ran the
settle deck twice and gave OTA1 -8.15 dB, OTA2 50.52 dB, leakage p1 0.865, gain error g1 0.212
and sndr_db 48.31 (limit 56), in 124 s of CPU time; slow_cold and fast_hot were not rerun with
the present OTA1 outside CI.

Running the model
-----------------

.. list-table:: Ports of ``dumsd2_model``
   :header-rows: 1

   * - port
     - direction
     - description
   * - clk
     - input
     - 64 kHz clock, rising edge phi1, falling edge phi2
   * - rst_n
     - input
     - asynchronous reset, low loads v1 and v2 with the start state
   * - vin
     - input, real
     - differential input in volts, sampled at the rising edge
   * - dout
     - output
     - bitstream, 1 when the loop decides +0.5 V, set at the rising edge
   * - v1, v2
     - output, real
     - integrator outputs in volts, updated at the falling edge

The module parameters ``GAIN1_DB``, ``GAIN2_DB``, ``PARASITIC1``, ``PARASITIC2``, ``KTC_UV``,
``OTA_UV``, ``OFFSET_MV`` and ``SEED`` set the block parameters at elaboration, and the task
``configure`` sets them and the start state at run time. A gain of 1000 dB stands for an ideal
OTA, and is the default.

The run top ``dumsd2_model_run`` (``model/dumsd2_model_run.sv``) writes the bitstream to a file,
one 0 or 1 a line, and prints the integrator coefficients, the density and the peak swings. It
reads these plusargs:

.. list-table::
   :header-rows: 1

   * - plusarg
     - default
     - meaning
   * - ``+bits=PATH``
     - required
     - bit file to write
   * - ``+cycles=N``
     - 65536
     - clock cycles, one bit each
   * - ``+seed=N``
     - 1
     - seed of the noise draws
   * - ``+amplitude=FS``, ``+frequency=HZ``, ``+dc=FS``
     - 0
     - input x = 0.5 V (dc + amplitude sin(2 pi f n / 64 kHz))
   * - ``+gain1_db=``, ``+gain2_db=``
     - 1000
     - OTA DC gains
   * - ``+parasitic1=``, ``+parasitic2=``
     - 0
     - summing-node parasitic over Ci
   * - ``+ktc_uv=``, ``+ota_uv=``
     - 0
     - rms noise per sample, referred to the input
   * - ``+offset_mv=``
     - 0
     - comparator trip point
   * - ``+v1_start=V``, ``+v2_start=V``
     - 0
     - start state

From Python, ``python/model.py`` compiles the model into a folder and runs it::

    run(folder, cycles, *, amplitude=0.0, frequency=0.0, dc=0.0, seed=1, gain1_db=None,
        gain2_db=None, ktc_uv=0.0, offset_mv=0.0, v1_start=0.0, v2_start=0.0,
        parasitic1=0.0, parasitic2=0.0, ota_uv=0.0)

returns the bitstream as +1/-1 integers and leaves it in ``folder/bits.txt``. A gain of None
stands for an ideal OTA. A missing iverilog, a compile error, a failed run and a short or garbled
bit file each raise ``ModelError`` with the reason. For the density bench,
``density_difference(folder, transistor_density, dc, v1_start, v2_start, ...)`` runs 256 cycles
from the transistors' state at the start of their window and returns the model's density and
its distance from the transistors'.

The model keeps neither the OTAs' output swing, slew rate and settling, nor capacitor mismatch,
charge injection or the second integrator's kT/C. OTA1's flicker noise enters as white noise of
the same in-band power, so its spectral shape is not kept.
