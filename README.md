# dumsd2

dumsd2 is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator
on IHP SG13G2 for the ECG and EEG channel of a wearable SoC. It runs from the SoC core supply of
0.9 to 1.1 V at 0 to 70 C, samples at 64 kHz with an oversampling ratio of 64 (500 Hz band), and
is built from 304 sg13_lv MOS, cap_cmim and rppd only. Because a transmission gate cannot pass a
mid-rail signal at one volt, every mid-rail switch is a bootstrapped switch (Abo and Gray), fed
by one clock doubler per phase, and every switch at a fixed level is driven by one of five shared
bootstrapped gate lines. A real-number SystemVerilog model of the loop and a 64x sinc3 decimator
come with it.

```
            VREFP VREFN (pins)           bias: constant-gm + start-up, rppd
                 |  |                     VCM 0.55 V, VCMO 0.50 V (rppd string)
 VINP -+   +-----v--v-----+      +-----------------+      +------------+
       +-->| integrator 1 |----->|  integrator 2   |----->| comparator |--+--> DOUT --> sinc3 /64
 VINN -+   | a1=b1=1/4    | v1   | a2=1/2  b2=1/4  | v2   | + SR latch |  |     (rtl/)
  10 kOhm  | (drawn)      |      |                 |      |            |  |
  on chip  +------^-------+      +--------^--------+      +------------+  |
                  |  D, D_B (1-bit DAC)   |                               |
                  +-----------------------+-------------------------------+
 CLK 64 kHz --> clock generator: phi1 phi1d phi2 phi2d, boost1 boost2, DAC gates
                gate lines: VCM in phi1 and phi2, VCMO in phi2d, VBREF in phi1 and phi2
```

The loop is v1 += (x - y)/4 and v2 += v1/2 - y/4 with y = sign(v2), decided at the rise of phi1.
Full scale is a bitstream density of +-1, which is +-0.5 V differential between the references.

## Results

Figures come from the CI run of commit 63d4d62 (`.ci/run` in a fresh clone with an empty HOME,
`signoff run` of each configuration in `signoff/`). Every specification row of the modulator was
met there. bootswitch gave SIGNOFF PASS, integrator1 SIGNOFF OPEN (the two slow_cold common-mode
gain rows below, in `signoff/pending`) and dumsd2 SIGNOFF FAIL, on its fault check alone: the
model run of the planted OTA-tail fault stopped at typical and gave no figure. The loop bench now
reruns such a stopped run once with a 1 TOhm shunt on every node (design notes). "Extracted"
means the drawn first integrator and bootstrapped switch are simulated from their extracted
netlists beside the schematics of the other blocks.

| row | limit | worst figure | where | netlist | status |
|---|---|---|---|---|---|
| sndr (model with OTA1 noise, 200 Hz at -6 dBFS) | >= 56 dB | 68.4 dB (68.4 to 68.9) | fast_hot | model with block parameters | met |
| sndr_stretch | >= 62 dB | 68.4 dB | fast_hot | model | met (stretch) |
| density_error at +-0.4 FS | <= 0.02 FS | 0.0063 FS (0.0016 to 0.0063) | typical, +0.4 | extracted | met |
| model_agreement at +-0.4 FS | <= 0.02 FS | 0.0078 FS | slow_cold, +0.4 | model against extracted | met |
| function_typical: sine amplitude error | <= 0.02 FS | 0.0018 FS | typical | extracted | met |
| function_corners: sine amplitude error | <= 0.02 FS | 0.0025 FS | fast_hot | extracted | met |
| psrr, 8 samples a corner | >= 50 dB | 53.1 dB (24 samples, 53.1 to 72.7) | slow_cold, sample 5 | extracted | met |
| ota_gain | >= 40 dB | 47.8 dB | slow_cold | schematic, wiring from the extraction | met |
| ota_phase_margin, worst of four loops | >= 60 deg | 71.8 deg | fast_hot | same | met |
| cmfb_phase_margin | >= 45 deg | 84.9 deg | fast_hot | same | met |
| switch_ron, 0.3 to 0.8 V | <= 20 kOhm | 7.43 kOhm (92 % variation) | slow_cold | extracted bootswitch | met |
| device_stress, inputs at +-0.8 FS from 50 Ohm, CLK from 50 Ohm with 5 ns edges, gate-bulk counted while gate-source is below 0.1 V (NMOS) or above -0.1 V (PMOS) | <= 1.3 V | 1.260 V | fast_hot | extracted | met |
| power | <= 30 uW | 6.73 uW | typical | extracted | met |
| startup | <= 200 us | 56.4 us | typical | extracted | met |
| comparator_offset, 3 sigma of 8 samples (stretch) | <= 20 mV | 14.6 mV | typical | schematic | met (stretch) |
| input_noise, an estimate from .noise and kT/C (stretch) | <= 30 uV | 34.9 uV (30.7 to 34.9) | fast_hot | schematic | missed (stretch) |
| decimator_bench, decimator_reset | 0 failures, 0 unknown | 0, 0 | Icarus | logic | met |
| decimator_route, setup, hold (5 % derate) | 0, >= 0 ns, >= 0 ns | 0, 73.1 ns, 0.167 ns | slow and fast libraries | logic | met |
| integrator1: charge_offset | <= 0.02 FS | 0.0005 FS | slow_cold | extracted | met, DRC and LVS clean |
| integrator1: ota1_gain_cm300, cm320, cm550, cm780, cm800 | >= 40 dB | 19.8 dB at 0.30 V, 32.8 dB at 0.32 V; 48.4 dB or more at 0.55 to 0.80 V | slow_cold | extracted | missed at 0.30 and 0.32 V (signoff/pending), met at typical and fast_hot |
| integrator1: charge_offset_cm300 to cm800 | <= 0.02 FS | 0.017 FS at 0.30 V | slow_cold | extracted | met |
| bootswitch: switch_ron | <= 20 kOhm | 7.43 kOhm | slow_cold | extracted | met, DRC and LVS clean |

The planted faults (bootswitch capacitor to vss, OTA tail gate on vdd, comb delay shortened, a
common-centroid unit on the wrong plate) are each caught by the row named in their entries, except
that in the run above the OTA-tail fault gave no sndr figure at typical, so its check failed.
That CI run took 63 minutes of wall time and 451 CPU-minutes on 8 cores.

## Using it

You need the tools of this machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout,
Magic and netgen, Icarus Verilog, the stock ihp-sg13g2 OpenROAD flow under `$FLOW_HOME`, Python 3
with numpy, scipy, pytest, matplotlib and spicelib, and `signoff`, the project's sign-off command.
signoff runs every bench at every corner, checks the drawn blocks (DRC, LVS, extraction) and holds
each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Simulate the modulator at typical and print its bitstream density and sine fit:

    make sim

Run the tests (pytest, then `signoff run` whole on each configuration in `signoff/`):

    make test

Longer runs that CI does not make have their own targets. Each is a configuration under `sweeps/`
that `signoff run` judges, and `python/sweeptable.py` turns its `spec/table.md` into a page of
`doc/` that names the commit of the run, misses included:

| target | what runs | page |
|---|---|---|
| `make powerup` | the whole modulator through 10 us and 1 ms supply ramps with the clock running from the start, at the three corners and four crossings | `doc/powerup.rst` |
| `make seeds` | psrr on 16 further mismatch seeds at slow_cold and fast_hot | `doc/seeds.rst` |
| `make crossings` | each block's shortest bench and the whole-modulator sine bench at the four crossings of the specification's ranges | `doc/crossings.rst` |
| `make commonmode` | the loop model with OTA1's lowest gain over input common modes of 0.30 to 0.80 V (first-integrator common-mode deck) at the three corners | `doc/commonmode.rst` |
| `make dcsweep` | the whole modulator at DC inputs from -0.8 to +0.8 of full scale and after an overload | `doc/dcsweep.rst`, `doc/dcsweep.csv` |

`make flow` and `make rtl-check` run the decimator alone, and `make plots` and `make layout-plots`
draw the pictures of `doc/`.

Raw files are read with spicelib's RawRead, which reads ngspice's binary and ascii files correctly;
`python/rawfile.py` adds the checks that RawRead leaves out (a header with no data, a variable count
that disagrees with the variable list, unknown flags), so that a malformed file fails.

Every package that the project uses is served by the registries of this machine, so none was
replaced.

## Files

| folder | contents |
|---|---|
| spice/ | one cell a file (bootswitch, gatedrive, clockgen, ota1 (first OTA), ota (second OTA), cmfb, bias, comparator, srlatch, integrator1) and the levels gatelines, integrator2 and modulator |
| layout/ | the klayout.db scripts that draw bootswitch and integrator1 |
| model/ | the real-number SystemVerilog model of the loop |
| rtl/, tb/, flow/ | the sinc3 decimator, its Icarus benches and its run through the stock flow |
| benches/ | ngspice testbenches |
| python/ | measurement code and the command benches |
| tests/ | pytest tests, tests/cases (inputs written here), tests/faults (planted faults) |
| signoff/ | the configurations, the locked limits and the list of open items |
| sweeps/ | the configurations of the sweeps outside CI and their shared parts |
| doc/ | datasheet, model, design review, design notes, crossings, plots |
