"""Deck helpers shared by the benches: clock, windows, sources, ngspice runs and the noise estimate"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import clocking  # noqa: E402
import noise_estimate  # noqa: E402
import rawfile  # noqa: E402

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
        raise SystemExit(f"benchdeck: SIGNOFF_{name} is not set; run this through signoff")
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
        raise SystemExit(f"benchdeck: ngspice failed in {name}: {line.strip()}; see {folder / name}.log")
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


# The first integrator's drawn cell carries no wire estimates, so its open copy gets the wiring
# that the extraction of its layout gives each net (rounded).
FIRST_INTEGRATOR_LOADS = """xwap ap vss cparasitic c=125f
xwan an vss cparasitic c=125f
xwsp sp vss cparasitic c=77f
xwsn sn vss cparasitic c=77f
xwxp xp vss cparasitic c=220f
xwxn xn vss cparasitic c=220f
xwop outp vss cparasitic c=330f
xwon outn vss cparasitic c=330f"""

def sampling_capacitor_lines():
    """Cs1 of one side, copied from the first integrator onto a test node."""
    text = (ROOT / "spice/integrator1.sp").read_text()
    lines = re.findall(r"(?m)^(xcsp\d+) sp ap (cap_cmim .*?)(?:\s\$.*)?$", text)
    if not lines:
        raise SystemExit("benchdeck: no Cs1 units (xcsp*) found in spice/integrator1.sp")
    return [f"{name} cst 0 {rest}" for name, rest in lines]


BAND_HIGH = 500.0
BAND_LOW = BAND_HIGH / 10 ** 3.7
OVERSAMPLING = 64
OTA_LOAD = "1.5p"
FEEDBACK_FACTOR = 0.8


def noise_estimate_run(folder, bounded_unity=False):
    """The .noise deck of the first OTA and Cs1 at this corner, and its in-band parts.

    Returns a dict of powers in V^2 in the band (ktc, baseband, folded), the rms total in V, Cs1
    in F, the unity-gain frequency in Hz, the OTA outputs in V and each device group's share.
    With bounded_unity, an OTA whose gain is below 1 from the first frequency of the sweep takes
    that frequency as the upper bound of its unity-gain frequency, and unity_bounded is True.
    """
    vdd, vrefp, vrefn, temp = (float(setting(name)) for name in ("VDD", "VREFP", "VREFN", "TEMP"))
    body = "\n".join([
        f"vsup vdd 0 {vdd}", f"vrp vrefp 0 {vrefp}", f"vrn vrefn 0 {vrefn}",
        "xbias vdd 0 ibias1 ibias2 vbref vrefp vrefn vcm vcmo bias",
        "vid vid 0 0 ac 1", "eip ipa 0 vid 0 0.5", "ein ina 0 vid 0 -0.5",
        "cip ipa ip 1", "cin ina in 1",
        "lfp on lp 1G", "vsp ip lp 0.05", "lfn op ln 1G", "vsn in ln 0.05",
        "xota ip in op on cm ibias1 vdd 0 ota1",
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
        f"noise v(op,on) vid dec 20 {BAND_LOW:.6g} {BAND_HIGH * 1.001:.6g} 1", "setplot previous",
        "wrdata band.txt inoise_spectrum", "setplot next",
        "print all",
    ]
    log = simulate(folder, "noise", deck("dumsd2 noise estimate", body, control))
    operating = dict(re.findall(r"(?m)^v\((\w+)\) = (\S+)$", log))
    cs1 = re.search(r"(?m)^cs1 = (\S+)$", log)
    if cs1 is None or "op" not in operating or "on" not in operating:
        raise SystemExit(f"benchdeck: the noise deck printed no operating point or Cs1; see {folder / 'noise'}.log")

    # estimate the parts
    gain = np.loadtxt(folder / "ota_gain.txt")
    unity = noise_estimate.unity_frequency(gain[:, 0], gain[:, 1], bounded=bounded_unity)
    band = np.loadtxt(folder / "band.txt")
    baseband = noise_estimate.band_power(band[:, 0], band[:, 1], BAND_LOW, BAND_HIGH)
    white = np.loadtxt(folder / "white.txt")
    folded = noise_estimate.folded_white(noise_estimate.white_level(white[:, 1]), FEEDBACK_FACTOR, unity, OVERSAMPLING)
    ktc = noise_estimate.ktc_power(float(cs1[1]), temp + 273.15, OVERSAMPLING)

    # share the baseband part among device groups
    shares = noise_estimate.shares(noise_estimate.group_totals(noise_estimate.device_totals(log, "inoise")))
    return {"outputs": (float(operating["op"]), float(operating["on"])), "cs1": float(cs1[1]), "unity": unity,
            "unity_bounded": bool(unity == gain[0, 0] and gain[0, 1] < 1),
            "ktc": ktc, "baseband": baseband, "folded": folded, "shares": shares,
            "total": noise_estimate.rms_total(ktc, baseband, folded)}
