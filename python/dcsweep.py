"""Whole-modulator DC sweep and overload, outside CI"""

import csv
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "sweeps/dcsweep.toml"
LEVELS = {
    "typical": [-0.8, -0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6, 0.8],
    "slow_cold": [-0.8, 0.0, 0.8],
    "fast_hot": [-0.8, 0.0, 0.8],
}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
CPU = re.compile(r"Total analysis time \(seconds\) = (\S+)")


def figures(folder):
    """The figures a command bench printed, and the CPU seconds of its ngspice run."""
    log = folder / "command.log"
    if not log.exists():
        raise SystemExit(f"dcsweep: {log} is missing; the run did not start")
    printed = dict(FIGURE.findall(log.read_text()))
    runs = [path for path in folder.glob("*.log") if path.name != "command.log"]
    seconds = [float(match) for path in runs for match in CPU.findall(path.read_text())]
    if "bit_density" not in printed or not seconds:
        raise SystemExit(f"dcsweep: {folder} holds no density or no CPU time; see {log}")
    return {name: float(value) for name, value in printed.items()}, sum(seconds)


def simulate(bench, corner, at, out, cores):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", str(cores)]
    if at:
        command += ["--at", at]
    print("dcsweep: " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "sim.log").parent.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(done.stdout + done.stderr)


def main():
    out = ROOT / "build" / "dcsweep"
    cores = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    # "collect" reads the runs of an earlier call again and writes the table
    collect_only = len(sys.argv) > 2 and sys.argv[2] == "collect"
    rows = []
    for corner, levels in LEVELS.items():
        if not collect_only:
            simulate("density", corner, "dc_input=" + ",".join(f"{level:g}" for level in levels), out / corner, cores)
        for folder in sorted((out / corner / "spec" / "density").iterdir()):
            printed, seconds = figures(folder)
            level = float(re.search(r"dc_input=?_?(-?[\d.]+)", folder.name.replace("dc_input_", "dc_input=")).group(1))
            rows.append({"corner": corner, "input_fs": level, "density": printed["bit_density"],
                         "error_fs": printed["error"], "v1_start_v": printed["v1_start"], "cpu_s": seconds})
    if not collect_only:
        simulate("overload", "typical", "", out / "overload", 1)
    printed, seconds = figures(out / "overload" / "spec" / "overload" / "typical")
    rows.append({"corner": "typical", "input_fs": "overload", "density": printed["bit_density"],
                 "error_fs": printed["error"], "v1_start_v": "", "cpu_s": seconds})

    # write the table that the datasheet plots
    table = ROOT / "doc" / "dcsweep.csv"
    with table.open("w", newline="") as stream:
        stream.write("# Whole-modulator DC sweep, written by python/dcsweep.py from make dcsweep (schematic with the\n")
        stream.write("# extracted first integrator and bootswitch); 32 warm-up and 256 counted cycles a run.\n")
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['corner']:>9} {row['input_fs']!s:>8}: density {row['density']:+.4f}, error {row['error_fs']:.4f}, "
              f"cpu {row['cpu_s']:.0f} s")
    print(f"dcsweep: {len(rows)} runs written to {table}")


if __name__ == "__main__":
    main()
