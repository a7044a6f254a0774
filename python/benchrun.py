"""Command benches of the whole modulator: density, stress and noise."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import bitstream  # noqa: E402
import clocking  # noqa: E402
import noise_estimate  # noqa: E402
import rawfile  # noqa: E402
import stress  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS = ["spice/gatelines.sp", "spice/integrator2.sp", "spice/modulator.sp"]
CLOCK_PERIOD = 1 / 64e3
WARMUP_CYCLES = 32
WINDOW_CYCLES = 256
MODULATOR_PORTS = "vinp vinn vrefp vrefn clk dout vdd 0"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                    r"no such vector|Unable to open|doAnalyses: .*(abort|fail)", re.M)


def setting(name, default=None):
    """One of the values that signoff passes in the environment."""
    value = os.environ.get(f"SIGNOFF_{name}", default)
    if value is None or value == "":
        raise SystemExit(f"benchrun: SIGNOFF_{name} is not set; run this through signoff")
    return value


def sources(vdd, vrefp, vrefn, input_lines):
    """Supply, references, clock and the given input sources, each through its source impedance."""
    return "\n".join([
        f"vsup vdds 0 pwl(0 0 10u {vdd})", "rsup vdds vdd 1",
        f"vrp vrps 0 {vrefp}", "rrp vrps vrefp 1k",
        f"vrn vrns 0 {vrefn}", "rrn vrns vrefn 1k",
        f"vclk clks 0 pulse(0 {vdd} {CLOCK_PERIOD:.6g} 5n 5n {CLOCK_PERIOD / 2 - 5e-9:.6g} {CLOCK_PERIOD:.6g})", "rclk clks clk 50",
        *input_lines,
        f"xmod {MODULATOR_PORTS} modulator", "cout dout 0 10f",
    ])


def deck(title, body, control, options=()):
    """A whole deck around the corner's header, the cells and the levels above them."""
    header, netlist = setting("HEADER"), setting("NETLIST")
    levels = [f'.include "{ROOT / level}"' for level in LEVELS]
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"', *levels, *options, body,
                      ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def simulate(folder, name, text):
    """Run one deck in the run folder; any ngspice error ends the bench with a non-zero exit."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        line = next((line for line in log.split("\n") if ERRORS.search(line)), f"exit code {done.returncode}")
        raise SystemExit(f"benchrun: ngspice failed in {name}: {line.strip()}; see {folder / name}.log")
    return log


def bit_times(cycles):
    """Instants in the middle of each phi2, where D holds the decision of that cycle."""
    return clocking.bit_instants(cycles, CLOCK_PERIOD)


def window_start(waves):
    """v1 and v2 (differential) and v1's common mode at the first instant of the window."""
    start = WARMUP_CYCLES * CLOCK_PERIOD
    at = {name: float(np.interp(start, waves["time"], waves[name])) for name in ("v1p", "v1n", "v2p", "v2n")}
    return at["v1p"] - at["v1n"], (at["v1p"] + at["v1n"]) / 2, at["v2p"] - at["v2n"]


def vectors(path, prefix="xmod."):
    """The vectors of a raw file by their short names: v(xmod.d) becomes d."""
    waves, _ = rawfile.read_raw(path)
    short = {}
    for name, value in waves.items():
        inner = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        short[inner.removeprefix(prefix)] = np.real(value)
    return short


def run_density(folder):
    vdd, vrefp, vrefn = (float(setting(name)) for name in ("VDD", "VREFP", "VREFN"))
    level = float(setting("DC_INPUT"))
    print(f"density: dc input {level:+.3f} of full scale at {setting('CORNER')}", flush=True)
    half = level * (vrefp - vrefn) / 2
    inputs = [f"vip vips 0 {0.55 + half:.6g}", "rip vips vinp 10k", f"vin vins 0 {0.55 - half:.6g}", "rin vins vinn 10k"]
    saved = "xmod.d xmod.v1p xmod.v1n xmod.v2p xmod.v2n"
    stop = (WARMUP_CYCLES + WINDOW_CYCLES) * CLOCK_PERIOD
    text = deck("dumsd2 density testbench", sources(vdd, vrefp, vrefn, inputs),
                [f"save {saved}", f"tran 0.2u {stop:.6g} 0 0.2u uic", "set filetype=binary", f"write density.raw {saved}", "rusage all"])
    simulate(folder, "density", text)
    waves = vectors(folder / "density.raw")
    bits = bitstream.sample_bits(waves["time"], waves["d"], bit_times(WARMUP_CYCLES + WINDOW_CYCLES), vdd / 2)
    density = bitstream.density(bits[WARMUP_CYCLES:])
    v1, v1_cm, v2 = window_start(waves)
    print(f"v1_start = {v1:.6g}")
    print(f"v1_cm_start = {v1_cm:.6g}")
    print(f"v2_start = {v2:.6g}")
    print(f"bit_density = {density:.6g}")
    print(f"error = {bitstream.density_error(density, level):.6g}", flush=True)

    # run the model over the same window from the same start, with this corner's block parameters
    import model  # noqa: E402
    import modelbench  # noqa: E402
    parameters, figures = modelbench.block_parameters(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    try:
        model_density, difference = model.density_difference(folder / "model", density, level, v1, v2, **parameters)
    except model.ModelError as error:
        raise SystemExit(f"benchrun: {error}") from None
    print(f"model_density = {model_density:.6g}")
    print(f"model_difference = {difference:.6g}")


OVERLOAD_LEVEL = 0.9
OVERLOAD_CYCLES = 64


def run_overload(folder):
    """0.9 of full scale for 64 cycles, then zero input for the warm-up and the window."""
    vdd, vrefp, vrefn = (float(setting(name)) for name in ("VDD", "VREFP", "VREFN"))
    print(f"overload: {OVERLOAD_LEVEL} of full scale for {OVERLOAD_CYCLES} cycles, then 0, at {setting('CORNER')}", flush=True)
    half = OVERLOAD_LEVEL * (vrefp - vrefn) / 2
    release = OVERLOAD_CYCLES * CLOCK_PERIOD
    inputs = [f"vip vips 0 pwl(0 {0.55 + half:.6g} {release:.6g} {0.55 + half:.6g} {release + 1e-6:.6g} 0.55)", "rip vips vinp 10k",
              f"vin vins 0 pwl(0 {0.55 - half:.6g} {release:.6g} {0.55 - half:.6g} {release + 1e-6:.6g} 0.55)", "rin vins vinn 10k"]
    saved = "xmod.d xmod.v1p xmod.v1n xmod.v2p xmod.v2n"
    cycles = OVERLOAD_CYCLES + WARMUP_CYCLES + WINDOW_CYCLES
    text = deck("dumsd2 overload testbench", sources(vdd, vrefp, vrefn, inputs),
                [f"save {saved}", f"tran 0.2u {cycles * CLOCK_PERIOD:.6g} 0 0.2u uic", "set filetype=binary",
                 f"write overload.raw {saved}", "rusage all"])
    simulate(folder, "overload", text)
    waves = vectors(folder / "overload.raw")
    bits = bitstream.sample_bits(waves["time"], waves["d"], bit_times(cycles), vdd / 2)
    overloaded = bitstream.density(bits[:OVERLOAD_CYCLES])
    density = bitstream.density(bits[OVERLOAD_CYCLES + WARMUP_CYCLES:])
    print(f"overload_density = {overloaded:.6g}")
    print(f"bit_density = {density:.6g}")
    print(f"error = {bitstream.density_error(density, 0.0):.6g}")


def run_stress(folder):
    vdd, vrefp, vrefn = (float(setting(name)) for name in ("VDD", "VREFP", "VREFN"))
    netlist = "\n".join([pathlib.Path(setting("NETLIST")).read_text(), *((ROOT / level).read_text() for level in LEVELS)])
    top = f"xmod {MODULATOR_PORTS} modulator"
    devices = stress.flatten(netlist, top)
    nodes = stress.save_nodes(devices)
    worst = None
    for level in (0.8, -0.8):
        print(f"stress: input {level:+.1f} of full scale from 50 Ohm at {setting('CORNER')}", flush=True)
        half = level * (vrefp - vrefn) / 2
        inputs = [f"vip vips 0 {0.55 + half:.6g}", "rip vips vinp 50", f"vin vins 0 {0.55 - half:.6g}", "rin vins vinn 50"]
        stop = (WARMUP_CYCLES + 16) * CLOCK_PERIOD
        name = f"stress_{'plus' if level > 0 else 'minus'}"
        saves = [f"save {' '.join(nodes[first:first + 40])}" for first in range(0, len(nodes), 40)]
        text = deck("dumsd2 device stress testbench", sources(vdd, vrefp, vrefn, inputs),
                    [*saves, f"tran 0.2u {stop:.6g} 0 0.2u uic", "set filetype=binary", f"write {name}.raw", "rusage all"])
        simulate(folder, name, text)
        waves = vectors(folder / f"{name}.raw", prefix="")
        bits = bitstream.sample_bits(waves["time"], waves["xmod.d"], bit_times(WARMUP_CYCLES + 16), vdd / 2)[WARMUP_CYCLES:]
        print(f"stress: {np.sum(bits > 0)} ones and {np.sum(bits < 0)} zeros in the window", flush=True)
        found = stress.worst_stress(devices, waves)
        print(f"stress: worst {found.voltage:.4f} V ({found.kind}) on {found.path}", flush=True)
        if worst is None or found.voltage > worst.voltage:
            worst = found
    print(f"worst_v = {worst.voltage:.6g}")
    print(f"stress: the worst is {worst.kind} of {worst.path}")


BAND_HIGH = 500.0
BAND_LOW = BAND_HIGH / 10 ** 3.7
OVERSAMPLING = 64
OTA_LOAD = "1.5p"
FEEDBACK_FACTOR = 0.8


def sampling_capacitor_lines():
    """Cs1 of one side, copied from the first integrator onto a test node."""
    text = (ROOT / "spice/integrator1.sp").read_text()
    lines = re.findall(r"(?m)^(xcsp\d+) sp ap (cap_cmim .*?)(?:\s\$.*)?$", text)
    if not lines:
        raise SystemExit("benchrun: no Cs1 units (xcsp*) found in spice/integrator1.sp")
    return [f"{name} cst 0 {rest}" for name, rest in lines]


def run_noise(folder):
    vdd, vrefp, vrefn, temp = (float(setting(name)) for name in ("VDD", "VREFP", "VREFN", "TEMP"))
    print(f"noise: first OTA and Cs1 at {setting('CORNER')}", flush=True)
    body = "\n".join([
        f"vsup vdd 0 {vdd}", f"vrp vrefp 0 {vrefp}", f"vrn vrefn 0 {vrefn}",
        "xbias vdd 0 ibias1 ibias2 vbref vrefp vrefn vcm vcmo bias",
        "vid vid 0 0 ac 1", "eip ipa 0 vid 0 0.5", "ein ina 0 vid 0 -0.5",
        "cip ipa ip 1", "cin ina in 1",
        "lfp on lp 1G", "vsp ip lp 0.05", "lfn op ln 1G", "vsn in ln 0.05",
        "xota ip in op on cm ibias1 vdd 0 ota",
        "ecm cm 0 value={v(vbref) + 10*((v(op)+v(on))/2 - v(vcmo))}",
        f"cl1 op 0 {OTA_LOAD}", f"cl2 on 0 {OTA_LOAD}",
        ".nodeset v(op)=0.5 v(on)=0.5 v(ip)=0.55 v(in)=0.55 v(cm)=0.4",
        "vcs cst 0 dc 0 ac 1", *sampling_capacitor_lines(),
    ])
    control = [
        "op", "print v(op) v(on) v(ip) v(in)",
        "ac lin 1 1k 1k", "let cs1 = -imag(i(vcs))/(2*pi*1k)", "print cs1",
        "ac dec 20 10 100meg", "let gain = mag(v(op)-v(on))", "wrdata ota_gain.txt gain",
        "noise v(op,on) vid dec 20 10k 1meg", "setplot previous", "wrdata white.txt inoise_spectrum",
        f"noise v(op,on) vid dec 20 {BAND_LOW:.6g} {BAND_HIGH * 1.001:.6g} 1", "setplot previous", "wrdata band.txt inoise_spectrum", "setplot next",
        "print all",
    ]
    log = simulate(folder, "noise", deck("dumsd2 noise estimate", body, control))
    operating = dict(re.findall(r"(?m)^v\((\w+)\) = (\S+)$", log))
    print(f"noise: ota outputs {float(operating['op']):.4f} and {float(operating['on']):.4f} V", flush=True)
    cs1 = float(re.search(r"(?m)^cs1 = (\S+)$", log)[1])

    # estimate the parts
    gain = np.loadtxt(folder / "ota_gain.txt")
    unity = noise_estimate.unity_frequency(gain[:, 0], gain[:, 1])
    band = np.loadtxt(folder / "band.txt")
    inband = noise_estimate.band_power(band[:, 0], band[:, 1], BAND_LOW, BAND_HIGH)
    white = np.loadtxt(folder / "white.txt")
    folded = noise_estimate.folded_white(noise_estimate.white_level(white[:, 1]), FEEDBACK_FACTOR, unity, OVERSAMPLING)
    ktc = noise_estimate.ktc_power(cs1, temp + 273.15, OVERSAMPLING)
    total = noise_estimate.rms_total(ktc, inband, folded)

    # share the baseband part among device groups
    shares = noise_estimate.shares(noise_estimate.group_totals(noise_estimate.device_totals(log, "inoise")))

    print(f"cs1_pf = {cs1 * 1e12:.6g}")
    print(f"ota_unity_mhz = {unity / 1e6:.6g}")
    print(f"ktc_uv = {np.sqrt(ktc) * 1e6:.6g}")
    print(f"ota_baseband_uv = {np.sqrt(inband) * 1e6:.6g}")
    print(f"ota_white_folded_uv = {np.sqrt(folded) * 1e6:.6g}")
    for group, share in shares.items():
        print(f"share_{group}_pct = {share:.4g}")
    print(f"inband_uv = {total * 1e6:.6g}")
    print("noise: an estimate from .noise and sampled kT/C, not a transient measurement")


def main():
    benches = {"density": run_density, "overload": run_overload, "stress": run_stress, "noise": run_noise}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SystemExit(f"usage: benchrun.py {'|'.join(benches)}")
    benches[sys.argv[1]](pathlib.Path(setting("DIR")))


if __name__ == "__main__":
    main()
