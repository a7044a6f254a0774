"""Icarus bench of the sinc3 decimator"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dumsd2_sinc3.sv"
BENCH = ROOT / "tb" / "dumsd2_sinc3_tb.sv"
RESET_TEST = ROOT / "tb" / "dumsd2_sinc3_reset_tb.sv"
RATIO = 64
MODEL_CYCLES = 4096
CONSTANT_BITS = 16 * RATIO
RESET_STROBES = 16
STREAM = re.compile(r"^stream (\w+): (\d+) bits, (\d+) words, (\d+) failing, (\d+) misplaced strobes$", re.M)


def figure(log, name, what):
    """The one integer printed as 'name = N' in a bench log."""
    found = re.findall(rf"(?m)^{name} = (-?\d+)\s*$", log)
    if len(found) != 1:
        raise SystemExit(f"decimatorbench: {what} printed {len(found)} '{name} = N' lines, not one")
    return int(found[0])


def read_bits(path):
    """A bitstream file of one 0 or 1 a line, as +1/-1."""
    if not path.is_file():
        raise SystemExit(f"decimatorbench: no bitstream at {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SystemExit(f"decimatorbench: {path} holds no bits")
    bad = next((line for line in lines if line not in ("0", "1")), None)
    if bad is not None:
        raise SystemExit(f"decimatorbench: {path} is not one 0 or 1 a line (found '{bad}')")
    return np.array([1 if line == "1" else -1 for line in lines])


def parse_bench(log, model_bits):
    """Failing words of the three streams; every stream must have run whole."""
    failures = figure(log, "failures", "the bench")
    streams = {name: [int(value) for value in rest] for name, *rest in STREAM.findall(log)}
    expected = {"model": model_bits, "ones": CONSTANT_BITS, "zeros": CONSTANT_BITS}
    if set(streams) != set(expected):
        raise SystemExit(f"decimatorbench: the bench reported streams {sorted(streams)}, not {sorted(expected)}")
    for name, bits in expected.items():
        read, words, failing, misplaced = streams[name]
        if read != bits or words != bits // RATIO:
            raise SystemExit(f"decimatorbench: stream {name} ran {read} bits and {words} words, "
                             f"not {bits} and {bits // RATIO}")
    if failures != sum(failing + misplaced for _, _, failing, misplaced in streams.values()):
        raise SystemExit("decimatorbench: the bench's failure count is not the sum of its streams")
    return failures


def parse_reset(log):
    """Unknown outputs after reset; the check must have seen the unknown power-up state."""
    if figure(log, "unknown_before_reset", "the reset test") != 1:
        raise SystemExit("decimatorbench: the reset test did not see unknown outputs before reset, "
                         "so its check of unknowns proves nothing")
    strobes = re.search(r"(?m)^strobes: (\d+) in \d+ bits$", log)
    if strobes is None or int(strobes[1]) != RESET_STROBES:
        raise SystemExit(f"decimatorbench: the reset test saw {strobes[1] if strobes else 'no'} strobes, "
                         f"not {RESET_STROBES}")
    return figure(log, "unknown_outputs", "the reset test")


def run(folder, name, command):
    """Run one tool in the folder, keep its log there, and stop the bench if it fails."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)\b|: error:", log):
        last = [line for line in log.splitlines() if line.strip()][-3:]
        raise SystemExit(f"decimatorbench: {name} failed with exit code {done.returncode}: "
                         + " | ".join(last) + f"; see {folder / name}.log")
    return log


def simulate(folder, name, bench, top, plusargs=()):
    """Compile the decimator with one bench in Icarus and run it."""
    image = f"{name}.vvp"
    run(folder, f"{name}_compile",
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image, "-s", top, str(RTL), str(bench)])
    return run(folder, name, ["vvp", "-n", image, *plusargs])


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise SystemExit("decimatorbench: SIGNOFF_DIR is not set; run this through signoff")
    folder = pathlib.Path(directory).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Make the model's bitstream
    try:
        import model
    except ImportError as error:
        raise SystemExit(f"decimatorbench: the model cannot be imported: {error}")
    print(f"decimator: {MODEL_CYCLES} cycles of the model, 200 Hz at half scale", flush=True)
    try:
        bits = np.asarray(model.run(folder, MODEL_CYCLES, amplitude=0.5, frequency=200.0, seed=1))
    except model.ModelError as error:
        raise SystemExit(f"decimatorbench: the model failed: {error}")
    written = read_bits(folder / "bits.txt")
    if written.size != MODEL_CYCLES or not np.array_equal(bits, written):
        raise SystemExit(f"decimatorbench: bits.txt holds {written.size} bits that are not the "
                         f"{MODEL_CYCLES} the model returned")
    print(f"decimator: {written.size} bits, density {written.mean():+.4f}", flush=True)

    # Compare every word
    log = simulate(folder, "sinc3_bench", BENCH, "dumsd2_sinc3_tb", [f"+bits={folder / 'bits.txt'}"])
    for line in STREAM.finditer(log):
        print(f"decimator: {line[0]}", flush=True)
    failures = parse_bench(log, written.size)

    # Check the outputs after reset
    log = simulate(folder, "sinc3_reset", RESET_TEST, "dumsd2_sinc3_reset_tb")
    unknown = parse_reset(log)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
