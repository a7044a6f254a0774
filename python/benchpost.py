"""Figures of the sine, psrr, startup and common-mode decks, from the raw files that they write."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchdeck  # noqa: E402
import bitstream  # noqa: E402
import clocking  # noqa: E402
import commonmode  # noqa: E402
import psrr  # noqa: E402
import settling  # noqa: E402
import sinefit  # noqa: E402

CLOCK_PERIOD = benchdeck.CLOCK_PERIOD
WARMUP_CYCLES = benchdeck.WARMUP_CYCLES
SINE_FREQUENCY = 500.0
SINE_AMPLITUDE = 0.125
PSRR_WARMUP_CYCLES = 8
PSRR_WINDOW_CYCLES = 64
RIPPLE = 10e-3



def post_sine(folder):
    vdd, vrefp, vrefn = (float(benchdeck.setting(name)) for name in ("VDD", "VREFP", "VREFN"))
    waves = benchdeck.vectors(folder / "sine.raw")
    cycles = WARMUP_CYCLES + benchdeck.WINDOW_CYCLES
    bits = bitstream.sample_bits(waves["time"], waves["d"], benchdeck.bit_times(cycles), vdd / 2)[WARMUP_CYCLES:]
    amplitude, _, offset = sinefit.hann_fit(bits, SINE_FREQUENCY, 1 / CLOCK_PERIOD, start=WARMUP_CYCLES * CLOCK_PERIOD)
    v1, v1_cm, v2 = benchdeck.window_start(waves)
    print(f"v1_start = {v1:.6g}")
    print(f"v1_cm_start = {v1_cm:.6g}")
    print(f"v2_start = {v2:.6g}")
    print(f"bit_density = {bitstream.density(bits):.6g}")
    print(f"fit_amplitude = {amplitude:.6g}")
    print(f"fit_offset = {offset:.6g}")
    print(f"amplitude_error = {sinefit.amplitude_error(amplitude, SINE_AMPLITUDE, vrefp, vrefn):.6g}")


def post_psrr(folder):
    instants = clocking.phase2_ends(PSRR_WINDOW_CYCLES, CLOCK_PERIOD, first=PSRR_WARMUP_CYCLES)
    records = []
    for name in ("psrr_clean", "psrr_ripple"):
        waves = benchdeck.vectors(folder / f"{name}.raw", prefix="")
        records.append(bitstream.sample(waves["time"], waves["v1p"] - waves["v1n"], instants))
    clean, ripple = records
    print(f"v1_drift = {clean[-1] - clean[0]:.6g}")
    print(f"ripple_out_uv = {psrr.ripple_amplitude(ripple, clean, 1e3, 1 / CLOCK_PERIOD) * 1e6:.6g}")
    print(f"psrr_db = {psrr.psrr_db(ripple, clean, RIPPLE, 1e3, 1 / CLOCK_PERIOD):.6g}")


def post_startup(folder):
    waves = benchdeck.vectors(folder / "startup.raw")
    cycles = int(round(waves["time"][-1] / CLOCK_PERIOD))
    instants = clocking.phase1_middles(cycles, CLOCK_PERIOD)
    current_name = next((name for name in waves if "[ids]" in name), None)
    if current_name is None:
        raise SystemExit("benchpost: startup.raw holds no bias current")
    current = np.abs(bitstream.sample(waves["time"], waves[current_name], instants))
    settled = {"bias": settling.settled_from(instants, current, 0.05 * current[-1])}
    for name, first, second in (("cm1", "v1p", "v1n"), ("cm2", "v2p", "v2n")):
        common = bitstream.sample(waves["time"], (waves[first] + waves[second]) / 2, instants)
        settled[name] = settling.settled_from(instants, common, 0.02)
    _, latest = settling.slowest(settled)
    ramp_end = 10e-6
    print(f"bias_final_ua = {current[-1] * 1e6:.6g}")
    print(f"bias_settled_us = {(settled['bias'] - ramp_end) * 1e6:.6g}")
    print(f"cm1_settled_us = {(settled['cm1'] - ramp_end) * 1e6:.6g}")
    print(f"cm2_settled_us = {(settled['cm2'] - ramp_end) * 1e6:.6g}")
    print(f"time_us = {(latest - ramp_end) * 1e6:.6g}")


def post_commonmode(folder):
    # A level whose integrator no longer takes the reference step prints no gain or offset, so
    # its rows stand as not measured while the other levels are still judged.
    found, unreadable = commonmode.record_figures(folder)
    for level, values in found.items():
        tag = commonmode.figure_tag(level)
        for name in ("summing_v", "summing_rise_v", "gain_db", "offset_fs"):
            if name in values:
                print(f"{tag}_{name} = {values[name]:.6g}")
    if unreadable:
        raise SystemExit(f"benchpost: no readable record at input common modes {', '.join(unreadable)} V")


def main():
    posts = {"sine": post_sine, "psrr": post_psrr, "startup": post_startup, "commonmode": post_commonmode}
    if len(sys.argv) != 2 or sys.argv[1] not in posts:
        raise SystemExit(f"usage: benchpost.py {'|'.join(posts)}")
    posts[sys.argv[1]](pathlib.Path(benchdeck.setting("DIR")))


if __name__ == "__main__":
    main()
