"""Datasheet plots"""

import argparse
import csv
import io
import pathlib
import re
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchdeck  # noqa: E402
import loopbench  # noqa: E402
import loopgain  # noqa: E402
import model  # noqa: E402
import sndr  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DCSWEEP_COLUMNS = ["corner", "input_fs", "density", "error_fs", "v1_start_v", "cpu_s"]
DENSITY_ERROR_LIMIT = 0.02
RON_LIMIT_KOHM = 20.0
RON_LINE = re.compile(r"^input (\S+) V: on-resistance (\S+) Ohm, gate (\S+) V$")
LOOP_FILE = re.compile(r"^loop_(ota\d)_(phi\d)$")
SOURCE = re.compile(r"\(([^()]*\b(?:model|schematic|extracted)\b[^()]*)\)")
MODEL_CYCLES = 65536
MODEL_AMPLITUDE = 0.5
MODEL_TONE_HZ = 200.0
MODEL_SEED = 1
MAX_BYTES = 100_000
SIZE = (6.4, 3.4)
DPI = 90


class PlotError(ValueError):
    """A run or table that a plot cannot be drawn from."""


def _number(text, what):
    """A finite float, or a PlotError naming what was read."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{what} reads {text!r}, not a number") from None
    if not np.isfinite(value):
        raise PlotError(f"{what} is {value}")
    return value


def read_dcsweep(path):
    """Curve points of the DC sweep table by corner, and its comment lines; overload rows are left out."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist; run make dcsweep first")
    lines = path.read_text().splitlines()
    note = " ".join(line.lstrip("# ").strip() for line in lines if line.startswith("#"))
    rows = [line for line in lines if line.strip() and not line.startswith("#")]
    if not rows:
        raise PlotError(f"{path} holds no table")
    reader = csv.DictReader(io.StringIO("\n".join(rows)))
    if reader.fieldnames != DCSWEEP_COLUMNS:
        raise PlotError(f"{path} has the columns {reader.fieldnames}, not {DCSWEEP_COLUMNS}")

    # collect the points of each corner
    curves = {}
    for number, row in enumerate(reader, 2):
        where = f"{path.name} row {number}"
        if None in row or None in row.values():
            raise PlotError(f"{where} has {len(rows[number - 1].split(','))} fields, not {len(DCSWEEP_COLUMNS)}")
        if not row["corner"]:
            raise PlotError(f"{where} names no corner")
        if row["input_fs"] == "overload":
            continue
        level = _number(row["input_fs"], f"{where} input_fs")
        density = _number(row["density"], f"{where} density")
        error = _number(row["error_fs"], f"{where} error_fs")
        if abs(level) > 1 or abs(density) > 1:
            raise PlotError(f"{where}: input {level} and density {density} must lie within full scale")
        curves.setdefault(row["corner"], []).append((level, density, error))
    if not curves:
        raise PlotError(f"{path} holds only overload rows, no curve")
    ordered = {}
    for corner, points in curves.items():
        points = np.array(sorted(points))
        ordered[corner] = {"input": points[:, 0], "density": points[:, 1], "error": points[:, 2]}
    return ordered, note


def source_of(note):
    """The parenthesized words of a table's comment that say model, schematic or extracted."""
    match = SOURCE.search(note)
    if match is None:
        raise PlotError(f"the table's comment does not say whether its runs are model, schematic or extracted: {note!r}")
    return " ".join(match[1].split())


def read_ron(text, source="run.log"):
    """Input, on-resistance (Ohm) and gate voltage of each switch that the ron bench printed, by input."""
    points = []
    for line in text.splitlines():
        if not line.startswith("input "):
            continue
        match = RON_LINE.match(line.strip())
        if match is None:
            raise PlotError(f"{source}: garbled on-resistance line {line.strip()!r}")
        points.append(tuple(_number(value, f"{source}: {line.strip()!r}") for value in match.groups()))
    if len(points) < 2:
        raise PlotError(f"{source} holds {len(points)} on-resistance lines; the ron bench prints one a switch")
    return np.array(sorted(points)).T


def read_loop(path):
    """Frequency and complex loop gain of a loop_*.txt file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if table.shape[1] != 3 or table.shape[0] < 2:
        raise PlotError(f"{path} is not a table of frequency, real and imaginary")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def loop_margin(frequency, gain):
    """Phase margin read above the hold resonances, as the loop benches read it."""
    kept = frequency >= loopbench.LOOP_SWEEP_START
    return loopgain.phase_margin(frequency[kept], gain[kept])


def worse_phases(margins):
    """For each OTA, the phase network with the smaller margin: {ota: (phase, margin)}."""
    phases = {}
    for name, margin in margins.items():
        match = LOOP_FILE.match(f"loop_{name}")
        if match is None:
            raise PlotError(f"loop '{name}' is not named OTA_PHASE (ota1_phi1)")
        phases.setdefault(match[1], {})[match[2]] = margin
    if not phases:
        raise PlotError("no OTA loop gains to choose from")
    chosen = {}
    for amplifier, by_phase in sorted(phases.items()):
        if set(by_phase) != {"phi1", "phi2"}:
            raise PlotError(f"{amplifier} has loop gains in {sorted(by_phase)}, not in phi1 and phi2")
        chosen[amplifier] = loopgain.worst(by_phase)
    return chosen


def spectrum_dbfs(bits):
    """Hann-windowed spectrum of a +1/-1 bitstream in dB of a full-scale sine, one-sided."""
    power = sndr.spectrum(bits)
    return 10 * np.log10(np.maximum(power, 1e-30) / (len(bits) / 4) ** 2)


def _footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="grey", wrap=True)


def _save(figure, path):
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, above {MAX_BYTES}")
    print(f"plots: wrote {path} ({size // 1000} kB)", flush=True)


def plot_switch(folder, run, path):
    """Bootstrapped gate against the switch input at 0.3, 0.55 and 0.8 V, last two cycles."""
    waves = benchdeck.vectors(folder / "ron.raw", prefix="")
    time = waves["time"]
    shown = time > time[-1] - 2 * benchdeck.CLOCK_PERIOD
    figure, axis = plt.subplots(figsize=SIZE)
    for index, colour in zip((1, 2, 3), ("tab:blue", "tab:orange", "tab:green")):
        axis.plot(time[shown] * 1e6, waves[f"xs{index}.gate"][shown], color=colour, lw=1,
                  label=f"gate, input {waves[f'in{index}'][shown][-1]:.2f} V")
        axis.plot(time[shown] * 1e6, waves[f"in{index}"][shown], color=colour, lw=0.8, ls="--")
    axis.plot(time[shown] * 1e6, waves["ph1d"][shown], color="grey", lw=0.8, label="ph1d")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Bootstrapped switch gate, ss, 0.9 V, 0 C (extracted switch)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="center right")
    _footnote(figure, f"python/plots.py from ron.raw of {run}")
    _save(figure, path)


def plot_ron(folder, run, path):
    """On-resistance and bootstrapped gate-source voltage against the switch input."""
    inputs, ron, gate = read_ron((folder / "run.log").read_text(), str(folder / "run.log"))
    variation = (ron.max() - ron.min()) / ron.min() * 100
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(inputs, ron / 1e3, "o-", color="tab:blue")
    left.axhline(RON_LIMIT_KOHM, color="tab:red", ls="--", lw=0.8, label="limit 20 kOhm")
    left.set_ylim(0, RON_LIMIT_KOHM * 1.1)
    left.set_xlabel("switch input (V)")
    left.set_ylabel("on-resistance (kOhm)")
    left.legend(fontsize=7, loc="lower right")
    right.plot(inputs, gate - inputs, "o-", color="tab:green")
    right.set_xlabel("switch input (V)")
    right.set_ylabel("gate - input at end of phase (V)")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.suptitle(f"Bootstrapped switch on-resistance, ss, 0.9 V, 0 C (extracted switch)\n"
                    f"{ron.max() / 1e3:.2f} kOhm worst, {variation:.0f} % variation over "
                    f"{inputs.min():.2f} to {inputs.max():.2f} V", fontsize=9)
    _footnote(figure, f"python/plots.py from run.log of {run}")
    _save(figure, path)


def plot_loops(folder, run, path):
    """Loop gain of each OTA in its worse phase network."""
    loops = {}
    for file in sorted(folder.glob("loop_ota*_phi*.txt")):
        loops[file.stem.removeprefix("loop_")] = read_loop(file)
    if not loops:
        raise PlotError(f"no loop_ota*_phi*.txt in {folder}; run the ota bench first")
    chosen = worse_phases({name: loop_margin(*loop) for name, loop in loops.items()})

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    for (amplifier, (network, margin)), colour in zip(chosen.items(), ("tab:blue", "tab:orange")):
        frequency, gain = loops[f"{amplifier}_{network}"]
        crossing, _ = loopgain.unity_crossing(frequency[frequency >= loopbench.LOOP_SWEEP_START],
                                              gain[frequency >= loopbench.LOOP_SWEEP_START])
        label = f"{amplifier.upper()} in {network}, margin {margin:.1f} deg at {crossing / 1e6:.2f} MHz"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, lw=1, label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=colour, lw=1)
        phase.axvline(crossing, color=colour, ls=":", lw=0.8)
    magnitude.axhline(0, color="grey", lw=0.6)
    phase.axhline(-180, color="grey", lw=0.6)
    phase.axvspan(frequency[0], loopbench.LOOP_SWEEP_START, color="grey", alpha=0.12, lw=0)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=7, loc="lower left")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both", lw=0.4)
    magnitude.set_title("Differential loop gain of each OTA in its worse phase network, tt, 1.0 V, 27 C "
                        "(schematic)", fontsize=9)
    _footnote(figure, f"python/plots.py from loop_*.txt of {run}; "
                      f"margins are read above {loopbench.LOOP_SWEEP_START / 1e3:.0f} kHz (shaded below)")
    _save(figure, path)


def plot_density(table, path):
    """Bitstream density and its error against the DC input, one curve a corner."""
    curves, note = read_dcsweep(table)
    source = source_of(note)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot([-1, 1], [-1, 1], color="grey", lw=0.6, ls="--", label="ideal")
    for corner, curve in curves.items():
        left.plot(curve["input"], curve["density"], "o-", ms=3, lw=1, label=corner)
        right.plot(curve["input"], curve["error"], "o-", ms=3, lw=1, label=corner)
    right.axhline(DENSITY_ERROR_LIMIT, color="tab:red", ls="--", lw=0.8, label="limit 0.02")
    left.set_xlabel("DC input (of full scale)")
    left.set_ylabel("bitstream density")
    right.set_xlabel("DC input (of full scale)")
    right.set_ylabel("|density - input| (of full scale)")
    left.legend(fontsize=7)
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.suptitle(f"Bitstream density against DC input, 256 cycles ({source})", fontsize=9)
    _footnote(figure, f"python/plots.py from {table}: {note}")
    _save(figure, path)


def plot_spectrum(folder, path):
    """Output spectrum of the model for a -6 dBFS tone near 200 Hz."""
    # Run the tone on a bin centre, since an off-centre tone leaks Hann sidelobes over the band.
    frequency = sndr.coherent_frequency(MODEL_TONE_HZ, MODEL_CYCLES)
    bits = model.run(folder, MODEL_CYCLES, amplitude=MODEL_AMPLITUDE, frequency=frequency, seed=MODEL_SEED)
    ratio = sndr.sndr_db(bits, frequency)
    level = spectrum_dbfs(bits)
    axis_hz = np.arange(level.size) * sndr.CLOCK_HZ / MODEL_CYCLES
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(axis_hz[1:], level[1:], color="tab:blue", lw=0.4)
    axis.axvspan(axis_hz[1], sndr.BAND_HZ, color="tab:green", alpha=0.12, lw=0, label="500 Hz band")
    axis.axvline(sndr.BAND_HZ, color="tab:green", lw=0.8)
    axis.set_xlim(axis_hz[1], sndr.CLOCK_HZ / 2)
    axis.set_ylim(-180, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dB of full scale (Hann)")
    axis.grid(alpha=0.3, which="both", lw=0.4)
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title(f"Output spectrum, {frequency:.1f} Hz at -6 dBFS: SNDR {ratio:.1f} dB in 500 Hz "
                   f"(model, ideal blocks)", fontsize=9)
    _footnote(figure, f"python/plots.py, python/model.py run of {MODEL_CYCLES} cycles, seed {MODEL_SEED}, "
                      f"with no OTA, noise or offset parameters")
    _save(figure, path)
    print(f"plots: model SNDR {ratio:.2f} dB at {frequency:.4f} Hz", flush=True)


def run_folder(out, bench, corner):
    """The bench folder that `signoff sim ... --out OUT` leaves for one corner."""
    folder = pathlib.Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} does not exist; run signoff sim signoff/dumsd2.toml {bench} "
                        f"--corner {corner} --out {out}")
    return folder


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from named runs")
    parser.add_argument("--ron", required=True, help="--out folder of the ron bench at slow_cold")
    parser.add_argument("--ota", required=True, help="--out folder of the ota bench at typical")
    parser.add_argument("--dcsweep", required=True, help="table written by make dcsweep (python/sweeptable.py)")
    parser.add_argument("--model", required=True, help="work folder for the model run")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument("--only", help="these plots alone, with commas between them (ron_vs_input,spectrum)")
    options = parser.parse_args(arguments)
    doc = pathlib.Path(options.doc)
    doc.mkdir(parents=True, exist_ok=True)

    # draw every plot, and report each one that cannot be drawn
    ron = run_folder(options.ron, "ron", "slow_cold")
    ota = run_folder(options.ota, "ota", "typical")
    ron_run = "signoff sim signoff/dumsd2.toml ron --corner slow_cold"
    ota_run = "signoff sim signoff/dumsd2.toml ota --corner typical"
    plots = [
        ("bootswitch_gate.png", lambda target: plot_switch(ron, ron_run, target)),
        ("ron_vs_input.png", lambda target: plot_ron(ron, ron_run, target)),
        ("loop_gain.png", lambda target: plot_loops(ota, ota_run, target)),
        ("density_vs_input.png", lambda target: plot_density(pathlib.Path(options.dcsweep), target)),
        ("spectrum.png", lambda target: plot_spectrum(pathlib.Path(options.model), target)),
    ]
    if options.only:
        wanted = options.only.split(",")
        unknown = sorted(set(wanted) - {name.removesuffix(".png") for name, _ in plots})
        if unknown:
            raise SystemExit(f"plots: no plot named {', '.join(unknown)}")
        plots = [(name, draw) for name, draw in plots if name.removesuffix(".png") in wanted]
    failed = []
    for name, draw in plots:
        print(f"plots: drawing {name}", flush=True)
        try:
            draw(doc / name)
        except (PlotError, ValueError, OSError, SystemExit, model.ModelError) as error:
            print(f"plots: {name} failed: {error}", file=sys.stderr, flush=True)
            failed.append(name)
    if failed:
        raise SystemExit(f"plots: {len(failed)} of {len(plots)} plots failed: {', '.join(failed)}")
    print(f"plots: {len(plots)} plots written to {doc}")


if __name__ == "__main__":
    main()
