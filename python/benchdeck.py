"""Deck helpers shared by the benches: clock, windows, sources and ngspice runs"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import clocking  # noqa: E402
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
