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

RESULTS_TABLE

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

Longer runs that CI does not make have their own targets: `make dcsweep` (the whole modulator for
DC inputs from -0.8 to +0.8 of full scale and an overload, results in `doc/dcsweep.csv`),
`make crossings` (each block's shortest bench where the specification's ranges cross, results in
`doc/crossings.rst`), `make flow` and `make rtl-check` (the decimator alone), `make plots` and
`make layout-plots` (the pictures of `doc/`).

Raw files are read with spicelib's RawRead, which reads ngspice's binary and ascii files correctly;
`python/rawfile.py` adds the checks that RawRead leaves out (a header with no data, a variable count
that disagrees with the variable list, unknown flags), so that a malformed file fails.

Every package that the project uses is served by the registries of this machine, so none was
replaced.

## Files

| folder | contents |
|---|---|
| spice/ | one cell a file (bootswitch, gatedrive, clockgen, ota, cmfb, bias, comparator, srlatch, integrator1) and the levels gatelines, integrator2 and modulator |
| layout/ | the klayout.db scripts that draw bootswitch and integrator1 |
| model/ | the real-number SystemVerilog model of the loop |
| rtl/, tb/, flow/ | the sinc3 decimator, its Icarus benches and its run through the stock flow |
| benches/ | ngspice testbenches |
| python/ | measurement code and the command benches |
| tests/ | pytest tests, tests/cases (inputs written here), tests/faults (planted faults) |
| signoff/ | the configurations, the locked limits and the list of open items |
| sweeps/ | configurations read only by `make dcsweep` and `make crossings` |
| doc/ | datasheet, model, design review, design notes, crossings, plots |
