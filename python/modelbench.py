"""Model bench: block parameters of the corner, then the SNDR of the model"""

import math
import pathlib
import re
import os
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchdeck  # noqa: E402
import commonmode  # noqa: E402
import model  # noqa: E402
import noise_estimate  # noqa: E402
import sndr  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
CYCLES = 65536
TONE_HZ = 200.0
AMPLITUDE = 0.5
SEED = 1
PEAK_AMPLITUDES = (0.25, 0.5, 0.6, 0.7, 0.8, 0.9)
OTA_GAINS = {"ota1_gain_db": "gain_ota1_phi2_db", "ota2_gain_db": "gain_ota2_phi2_db"}
NO_CROSSING = re.compile(r"does not fall through 1 between")
CORNER_PARAMETERS = ("vdd", "vrefp", "vrefn")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def figure(log, name, source):
    """One `name = number` line of an ngspice log; a missing or non-finite one ends the bench."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if not found:
        raise SystemExit(f"modelbench: {source} printed no '{name} = ...' line")
    try:
        value = float(found[-1])
    except ValueError:
        raise SystemExit(f"modelbench: {source} printed '{name} = {found[-1]}', not a number") from None
    if not math.isfinite(value):
        raise SystemExit(f"modelbench: {source} printed '{name} = {value}'")
    return value


def spice_value(text):
    """A SPICE number with an optional scale letter (10f, 0.4p)."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise SystemExit(f"modelbench: cannot read the SPICE value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def bench_deck(path, title):
    """A deck of benches/ around the corner's header and cells, its own levels kept.

    The deck's title, model libraries and vdd, vrefp and vrefn parameters are dropped, since the
    header sets the corner's values and a later .param would override them. Its includes of
    cells that the netlist holds are dropped too; every other include is a level above the cells
    (spice/integrator1.sp, spice/integrator2.sp) and is kept by its path in this tree.
    """
    deck = ROOT / path
    header, netlist = benchdeck.setting("HEADER"), benchdeck.setting("NETLIST")
    cells = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", pathlib.Path(netlist).read_text())}
    kept = []
    in_param = False
    for line in deck.read_text().splitlines()[1:]:
        if re.match(r"(?i)\s*\.lib\b", line):
            continue
        include = re.match(r"(?i)\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", line)
        if include:
            level = (deck.parent / include[1]).resolve()
            if level.stem.lower() not in cells:
                if not level.is_file():
                    raise SystemExit(f"modelbench: {path} includes {include[1]}, which is not in the tree")
                kept.append(f'.include "{level}"')
            continue
        starts = re.match(r"(?i)\s*\.param\b", line)
        if starts or (in_param and line.startswith("+")):
            in_param = True
            assignments = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line)
            others = [f"{name}={value}" for name, value in assignments if name.lower() not in CORNER_PARAMETERS]
            if others:
                kept.append(".param " + " ".join(others))
            continue
        in_param = False
        kept.append(line)
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"', *kept, ""])


def ota_run_gains(log, returncode):
    """Both phi2 gains from the output of the ota bench.

    The ota bench prints its gains before its phase margins. A loop whose gain never reaches
    0 dB has no margin, which the model does not need, so that failure alone is let through
    once every gain was printed; any other failure ends the bench.
    """
    if returncode != 0:
        gains_done = re.search(r"(?m)^dc_gain_db = ", log)
        if not (gains_done and NO_CROSSING.search(log)):
            tail = "\n".join(log.strip().splitlines()[-5:])
            raise SystemExit(f"modelbench: the ota bench failed (exit {returncode}):\n{tail}")
        print("modelbench: an OTA loop of the ota bench never reaches 0 dB, so it gave no phase margin",
              flush=True)
    return {name: figure(log, printed, "the ota bench") for name, printed in OTA_GAINS.items()}


def ota_gains(folder):
    """DC gain of both OTAs in their integrating (phi2) loops, from the ota bench in its own folder."""
    print(f"modelbench: ota bench at {benchdeck.setting('CORNER')}", flush=True)
    run = pathlib.Path(folder) / "ota"
    run.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([sys.executable, str(ROOT / "python/loopbench.py"), "ota"], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(run)}, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run / "ota.log").write_text(log)
    return ota_run_gains(log, done.returncode)


def offset(folder):
    """Comparator offset (trip point) from the comparator deck."""
    print(f"modelbench: comparator deck at {benchdeck.setting('CORNER')}", flush=True)
    log = benchdeck.simulate(folder, "comparator",
                            bench_deck("benches/comparator.sp", "dumsd2 model bench, comparator offset"))
    return figure(log, "offset_mv", "the comparator deck")


def unit_lines(path, pattern, node):
    """The cap_cmim units of a level that match pattern, copied onto a test node."""
    found = re.findall(rf"(?m)^({pattern}) \S+ \S+ (cap_cmim .*?)(?:\s\$.*)?$", (ROOT / path).read_text())
    if not found:
        raise SystemExit(f"modelbench: no units matching {pattern} in {path}")
    return [f"{name}_{node} {node} 0 {rest}" for name, rest in found]


def wire_estimate(text, source):
    """The summing-node wire load (xwxp) in a level or a set of load lines."""
    found = re.search(r"(?m)^xwxp xp vss cparasitic c=(\S+)", text)
    if not found:
        raise SystemExit(f"modelbench: no summing-node wire load (xwxp) in {source}")
    return spice_value(found[1])


def input_device(netlist, cell):
    """An OTA cell's input device xinp from the netlist, as (model and sizes)."""
    body = re.search(rf"(?ims)^\.subckt {cell}\s(.*?)^\.ends", netlist)
    if not body:
        raise SystemExit(f"modelbench: no .subckt {cell} in the netlist")
    found = re.search(r"(?m)^xinp\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_nmos\b[^$\n]*)", body[1])
    if not found:
        raise SystemExit(f"modelbench: no input device xinp (sg13_lv_nmos) in the {cell} cell")
    return found[1].strip()


def capacitances(folder):
    """Cs1, Ci1, Ci2 (one side) and the gate capacitance of each OTA's input device, by a short .ac."""
    print(f"modelbench: capacitor .ac at {benchdeck.setting('CORNER')}", flush=True)
    netlist = pathlib.Path(benchdeck.setting("NETLIST")).read_text()
    first, second = input_device(netlist, "ota1"), input_device(netlist, "ota")

    # Hold the input device near its operating point: gate at VCM, source at the tail, drain at the mirror.
    body = "\n".join([
        "vcs cst 0 dc 0 ac 1", *benchdeck.sampling_capacitor_lines(),
        "vci1 ci1 0 dc 0 ac 1", *unit_lines("spice/integrator1.sp", r"xcip\d+", "ci1"),
        "vci2 ci2 0 dc 0 ac 1", *unit_lines("spice/integrator2.sp", r"xcip\d+", "ci2"),
        "vgate1 gin1 0 dc 0.55 ac 1", "vgate2 gin2 0 dc 0.55 ac 1", "vtail gtail 0 dc 0.25",
        "vmirror gmirror 0 dc {vdd-0.45}",
        f"xgate1 gmirror gin1 gtail 0 {first}", f"xgate2 gmirror gin2 gtail 0 {second}",
    ])
    names = ("cs", "ci1", "ci2", "gate1", "gate2")
    control = ["ac lin 1 1k 1k",
               *(f"let {name} = -imag(i(v{name}))/(2*pi*1k)" for name in names),
               *(f"print {name}" for name in names)]
    text = "\n".join([
        "* dumsd2 model bench, capacitors", f'.include "{benchdeck.setting("HEADER")}"',
        f'.include "{benchdeck.setting("NETLIST")}"', body,
        ".control", "set num_threads=1", *control, ".endc", ".end", ""])
    log = benchdeck.simulate(folder, "capacitors", text)
    values = {name: figure(log, name, "the capacitor .ac") for name in names}
    for name, value in values.items():
        if value <= 0:
            raise SystemExit(f"modelbench: the capacitor .ac gave {name} = {value} F")
    return values


def ktc_sample(capacitance, temp_c):
    """rms kT/C noise of one differential sample, referred to the input, in volts.

    Each side's Cs1 takes kT/C when it samples the input in phi1 and again when it samples the
    reference in phi2, and the two sides add in the differential charge, so 4kT/Cs1 in all.
    """
    if not (capacitance > 0 and math.isfinite(capacitance)) or not -273.15 < temp_c < 1000:
        raise ValueError(f"kT/C needs a positive capacitance and a temperature, got {capacitance} F at {temp_c} C")
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / capacitance)


def block_parameters(folder):
    """Every model parameter that block runs of this corner give, with the figures behind them."""
    folder = pathlib.Path(folder)
    temp = float(benchdeck.setting("TEMP"))
    capacitors = capacitances(folder)
    gains = ota_gains(folder)
    trip = offset(folder)

    ktc = ktc_sample(capacitors["cs"], temp)

    # The drawn first integrator carries no wire estimate; the ota bench's extracted loads stand in.
    wire1 = wire_estimate(benchdeck.FIRST_INTEGRATOR_LOADS, "the ota bench's first-integrator loads")
    wire2 = wire_estimate((ROOT / "spice/integrator2.sp").read_text(), "spice/integrator2.sp")
    parasitic1 = (capacitors["gate1"] + wire1) / capacitors["ci1"]
    parasitic2 = (capacitors["gate2"] + wire2) / capacitors["ci2"]
    parameters = {"gain1_db": gains["ota1_gain_db"], "gain2_db": gains["ota2_gain_db"], "ktc_uv": ktc * 1e6,
                  "offset_mv": trip, "parasitic1": parasitic1, "parasitic2": parasitic2}
    figures = {**gains, "cs1_pf": capacitors["cs"] * 1e12, "ci1_pf": capacitors["ci1"] * 1e12,
               "ci2_pf": capacitors["ci2"] * 1e12, "gate1_pf": capacitors["gate1"] * 1e12,
               "gate2_pf": capacitors["gate2"] * 1e12,
               "ktc_sample_uv": ktc * 1e6, "offset_mv": trip, "parasitic1": parasitic1, "parasitic2": parasitic2}
    return parameters, figures


def ota_noise(folder):
    """OTA1's in-band noise from the noise estimate of this corner, as rms per sample in V.

    The estimate's kT/C part is left out, since the model draws kT/C on its own.
    """
    print(f"modelbench: noise estimate (.noise) at {benchdeck.setting('CORNER')}", flush=True)
    run = pathlib.Path(folder) / "noise"
    run.mkdir(parents=True, exist_ok=True)

    # An OTA without gain still gets a noise term and an SNDR, so that the sndr row fails on its
    # gain. Its unity-gain frequency is then bounded by the first frequency of the sweep.
    estimate = benchdeck.noise_estimate_run(run, bounded_unity=True)
    if estimate["unity_bounded"]:
        print(f"modelbench: OTA1's gain is below 1 from {estimate['unity']:g} Hz on, so its folded noise is "
              f"taken with that frequency as the bound of its unity-gain frequency", flush=True)
    inband = noise_estimate.rms_total(estimate["baseband"], estimate["folded"]) ** 2
    return noise_estimate.white_sample(inband, benchdeck.OVERSAMPLING), inband


def commonmode_gain(folder):
    """OTA1's lowest DC gain over the input common modes of the first integrator's common-mode deck."""
    print(f"modelbench: input common-mode deck at {benchdeck.setting('CORNER')}", flush=True)
    run = pathlib.Path(folder) / "commonmode"
    run.mkdir(parents=True, exist_ok=True)
    benchdeck.simulate(run, "commonmode",
                       bench_deck("benches/integrator1_cm.sp", "dumsd2 model bench, input common mode"))
    found, unreadable = commonmode.record_figures(run)
    missing = [*unreadable, *(level for level, values in found.items() if "gain_db" not in values)]
    if missing:
        raise SystemExit(f"modelbench: the common-mode deck gave no gain at {', '.join(sorted(missing))} V")
    for level, values in found.items():
        print(f"{commonmode.figure_tag(level)}_gain_db = {values['gain_db']:.6g}")
    return commonmode.worst_gain({level: values["gain_db"] for level, values in found.items()})


def sweep(folder, frequency, parameters):
    """SNDR of the model at each amplitude of PEAK_AMPLITUDES, same seed and cycles."""
    ratios = []
    for amplitude in PEAK_AMPLITUDES:
        bits = model.run(folder / f"amplitude_{amplitude:g}", CYCLES, amplitude=amplitude, frequency=frequency,
                         seed=SEED, **parameters)
        ratios.append(sndr.sndr_db(bits, frequency))
        print(f"modelbench: {20 * math.log10(amplitude):.2f} dBFS gives {ratios[-1]:.2f} dB", flush=True)
    return sndr.peak(PEAK_AMPLITUDES, ratios)


def coefficients(folder):
    """The integrator leakage and gain error that the model reported for its run."""
    log = (pathlib.Path(folder) / "model.log").read_text()
    return {name: figure(log, name, "the model run")
            for name in ("leakage1", "leakage2", "gain_error1", "gain_error2", "v1_peak", "v2_peak")}


def main():
    modes = ("", "commonmode")
    mode = sys.argv[1] if len(sys.argv) == 2 else ""
    if len(sys.argv) > 2 or mode not in modes:
        raise SystemExit("usage: modelbench.py [commonmode]")
    folder = pathlib.Path(benchdeck.setting("DIR"))
    corner = benchdeck.setting("CORNER")
    parameters, figures = block_parameters(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # take OTA1's lowest gain over the input common modes in place of the ota bench's
    if mode == "commonmode":
        level, gain = commonmode_gain(folder)
        parameters["gain1_db"] = gain
        print(f"modelbench: OTA1 gain {gain:.2f} dB at an input common mode of {level} V goes into the model",
              flush=True)
        print(f"gain1_commonmode_db = {gain:.6g}")
        print(f"gain1_commonmode_level_v = {level}")

    # add OTA1's noise from the noise estimate
    try:
        ota_uv, inband = ota_noise(folder)
    except ValueError as error:
        raise SystemExit(f"modelbench: noise estimate: {error}") from None
    parameters["ota_uv"] = ota_uv * 1e6
    print("modelbench: OTA1 noise is an estimate from .noise (in-band flicker and thermal, folded white), "
          "drawn as white noise a sample", flush=True)
    print(f"ota_noise_inband_uv = {math.sqrt(inband) * 1e6:.6g}")
    print(f"ota_noise_sample_uv = {ota_uv * 1e6:.6g}")

    # run the model with this corner's parameters
    frequency = sndr.coherent_frequency(TONE_HZ, CYCLES)
    print(f"modelbench: model, {CYCLES} cycles of {frequency:.4f} Hz at -6 dBFS, seed {SEED}, at {corner}",
          flush=True)
    try:
        bits = model.run(folder / "model", CYCLES, amplitude=AMPLITUDE, frequency=frequency, seed=SEED, **parameters)
        ratio = sndr.sndr_db(bits, frequency)
    except (model.ModelError, ValueError) as error:
        raise SystemExit(f"modelbench: {error}") from None
    for name, value in coefficients(folder / "model").items():
        print(f"{name} = {value:.9g}")
    print(f"frequency_hz = {frequency:.6g}")
    print(f"sndr_db = {ratio:.4f}")

    # sweep the amplitude for the peak
    try:
        best, peak_ratio = sweep(folder, frequency, parameters)
    except (model.ModelError, ValueError) as error:
        raise SystemExit(f"modelbench: {error}") from None
    print(f"peak_sndr_db = {peak_ratio:.4f}")
    print(f"peak_amplitude_dbfs = {20 * math.log10(best):.2f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
