"""Command benches of the whole modulator: density, stress and noise."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchdeck  # noqa: E402
import bitstream  # noqa: E402
import model  # noqa: E402
import modelbench  # noqa: E402
import stress  # noqa: E402
from benchdeck import (CLOCK_PERIOD, LEVELS, MODULATOR_PORTS, ROOT, WARMUP_CYCLES, WINDOW_CYCLES,  # noqa: E402
                       bit_times, deck, setting, simulate, sources, vectors, window_start)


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


def run_noise(folder):
    print(f"noise: first OTA and Cs1 at {setting('CORNER')}", flush=True)
    estimate = benchdeck.noise_estimate_run(folder)
    print(f"noise: ota outputs {estimate['outputs'][0]:.4f} and {estimate['outputs'][1]:.4f} V", flush=True)
    print(f"cs1_pf = {estimate['cs1'] * 1e12:.6g}")
    print(f"ota_unity_mhz = {estimate['unity'] / 1e6:.6g}")
    print(f"ktc_uv = {np.sqrt(estimate['ktc']) * 1e6:.6g}")
    print(f"ota_baseband_uv = {np.sqrt(estimate['baseband']) * 1e6:.6g}")
    print(f"ota_white_folded_uv = {np.sqrt(estimate['folded']) * 1e6:.6g}")
    for group, share in estimate["shares"].items():
        print(f"share_{group}_pct = {share:.4g}")
    print(f"inband_uv = {estimate['total'] * 1e6:.6g}")
    print("noise: an estimate from .noise and sampled kT/C, not a transient measurement")


def main():
    benches = {"density": run_density, "overload": run_overload, "stress": run_stress, "noise": run_noise}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SystemExit(f"usage: benchrun.py {'|'.join(benches)}")
    benches[sys.argv[1]](pathlib.Path(setting("DIR")))


if __name__ == "__main__":
    main()
