# dumsd2

dumsd2 is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator
on IHP SG13G2 for the ECG and EEG channel of a wearable SoC. It runs from the SoC core supply of
0.9 to 1.1 V at 0 to 70 C, samples at 64 kHz with an oversampling ratio of 64 (500 Hz band), and
is built from 364 sg13_lv MOS, cap_cmim and rppd only. Because a transmission gate cannot pass a
mid-rail signal at one volt, every mid-rail switch is a bootstrapped switch (Abo and Gray), fed
by one clock doubler per phase.

```
            VREFP VREFN (pins)           bias: constant-gm + start-up, rppd
                 |  |                     VCM 0.55 V, VCMO 0.50 V (rppd string)
 VINP -+   +-----v--v-----+      +-----------------+      +------------+
       +-->| integrator 1 |----->|  integrator 2   |----->| comparator |--+--> DOUT
 VINN -+   | a1=b1=1/4    | v1   | a2=1/2  b2=1/4  | v2   | + SR latch |  |
  10 kOhm  +------^-------+      +--------^--------+      +------------+  |
  on chip         |  D, D_B (1-bit DAC)   |                               |
                  +-----------------------+-------------------------------+
 CLK 64 kHz --> clock generator: phi1 phi1d phi2 phi2d, boost1 boost2, DAC gates
```

The loop is v1 += (x - y)/4 and v2 += v1/2 - y/4 with y = sign(v2), decided at the rise of phi1.
Full scale is a bitstream density of +-1, which is +-0.5 V differential between the references.

## Results

Every figure below comes from a schematic run of this revision (no layout is drawn yet, and the
model is not written yet), made with `signoff sim signoff/dumsd2.toml BENCH` at each corner of
its row; `signoff run` in CI repeats them. Rows marked open are listed in `signoff/pending`.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_typical: sine amplitude error | <= 0.02 FS | 0.0023 FS (fitted 0.5023 of 0.5) | typical | met |
| function_corners: sine amplitude error | <= 0.02 FS | none at slow_cold (0.0023 typical, 0.0021 fast_hot) | slow_cold | open: the slow_cold transient stops after 94 of 288 cycles |
| density_error at +-0.4 FS | <= 0.02 FS | none | all corners | open: its runs would take about 4 CPU-hours; also needs the extracted integrator1 |
| psrr of the first OTA, 8 mismatch samples | >= 50 dB | none | all corners | open: its runs stop after 0.5 to 18 of 96 cycles, and would take about 8 CPU-hours with the wire-load option |
| ota_gain | >= 40 dB | 47.8 dB (49.1 typical, 49.5 fast_hot) | slow_cold (OTA1) | met |
| ota_phase_margin, worst of four loops | >= 60 deg | 74.2 deg (75.2 typical, 77.8 slow_cold) | fast_hot (OTA2, phi1) | met |
| cmfb_phase_margin | >= 45 deg | 86.4 deg (86.5 typical, 86.6 slow_cold) | fast_hot (OTA2, phi1) | met |
| switch_ron, 0.3 to 0.8 V | <= 20 kOhm | 4.47 kOhm (2.93 to 4.47, 52 % variation) | slow_cold | met |
| device_stress, +-0.8 FS from 50 Ohm | <= 1.3 V | 1.203 V (drain-source of a CMFB pass device) | fast_hot | met |
| power, supply and references | <= 30 uW | 6.78 uW | typical | met |
| startup | <= 200 us | 25.2 us (9.5 typical and slow_cold) | fast_hot | met |
| comparator_offset, 3 sigma of 8 samples (stretch) | <= 20 mV | 13.4 mV | typical | met |
| input_noise, an estimate from .noise and kT/C (stretch) | <= 30 uV | 34.9 uV (30.7 at slow_cold, 32.1 at typical) | fast_hot | missed |
| sndr, sndr_stretch, model_agreement | model rows | none | | open: the model is not built yet |
| decimator_* | logic rows | none | | open: the decimator is not built yet |

The bootstrapped gate droops 1.7 mV over its on phase at slow_cold, and the planted fault (the
floating capacitor returned to vss) is caught by switch_ron. A 288-cycle run of the whole
modulator takes about 34 CPU-minutes (2,056 s and 304,184 time points at typical).

## Using it

You need the tools of this machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off command. signoff
runs every bench at every corner and holds each figure to the specification. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

Simulate the modulator at typical and print its bitstream density and sine fit:

    make sim

Run the tests (pytest, then `signoff run` whole on each configuration in `signoff/`):

    make test

Every package that the project uses is served by the registries of this machine, so none was
replaced.

## Files

| folder | contents |
|---|---|
| spice/ | one cell a file (bootswitch, gatedrive, clockgen, ota, cmfb, bias, comparator, srlatch) and the levels integrator1, integrator2 and modulator |
| benches/ | ngspice testbenches |
| python/ | measurement code and the glue of the command benches |
| tests/ | pytest tests, tests/cases (inputs written here), tests/faults (planted faults) |
| signoff/ | the configuration, the locked limits and the list of open items |
| doc/ | design review, design notes, datasheet and plots |
