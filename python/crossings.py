"""Shortest benches at the corner crossings"""

import argparse
import concurrent.futures
import csv
import io
import math
import pathlib
import re
import subprocess
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "sweeps/crossings.toml"
LIMITS = "signoff/dumsd2.limits.toml"
OUT = "build/crossings"
PAGE = "doc/crossings.rst"
BENCHES = ["ron", "comparator", "ota", "cmfb", "startup", "power"]
SAMPLES = {"comparator": 2}
# name, corner, --at
CROSSINGS = [
    ("slow_cold", "slow_cold", ""),
    ("fast_hot_0v9", "fast_hot", "vdd=0.9"),
    ("slow_mos_fast_passives", "slow_mos_fast_passives", ""),
    ("fast_mos_slow_passives", "fast_mos_slow_passives", ""),
]
LOGS = ["run.log", "post.log", "command.log"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# ngspice follows a measure's value with the interval or instant that it was taken over
MEASURE_TAIL = re.compile(r"^(\s*(from|to|at|targ|trig)=\s*\S+)*\s*$")
# ngspice warns of failed gmin steps in runs that finish, so warnings and notes are no reason
ERROR_LINE = re.compile(r"(?i)^(?!warning|note)(?=.*(\berror\b|\bfatal\b|timestep too small|traceback|\baborted\b|"
                        r"\bfailed\b|time-?out|timed out|no such vector|\bnan\b))")


class CrossingError(ValueError):
    """A figure or table that a crossing run did not leave in a readable form."""


def printed_figure(text, name, source):
    """The last value printed as 'name = number' in a log; a missing or garbled one fails."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$")
    values = []
    for line in text.splitlines():
        match = pattern.match(line)
        if match is None:
            continue
        value, _, tail = match[1].strip().partition(" ")
        try:
            number = float(value)
        except ValueError:
            raise CrossingError(f"{source}: garbled figure line {line.strip()!r}") from None
        if not math.isfinite(number) or not MEASURE_TAIL.match(tail):
            raise CrossingError(f"{source}: garbled figure line {line.strip()!r}")
        values.append(number)
    if not values:
        raise CrossingError(f"{source}: no '{name} = ...' line")
    return values[-1]


def read_values(text, source):
    """Rows of a values.csv as dicts, the value as a float; a garbled table fails."""
    rows = list(csv.reader(io.StringIO(text)))
    if not rows or rows[0] != VALUES_HEADER:
        raise CrossingError(f"{source}: header is {rows[0] if rows else 'missing'}, not {VALUES_HEADER}")
    table = []
    for number, fields in enumerate(rows[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise CrossingError(f"{source} line {number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row = dict(zip(VALUES_HEADER, fields))
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise CrossingError(f"{source} line {number}: value {row['value']!r} is not a number") from None
        if not math.isfinite(row["value"]):
            raise CrossingError(f"{source} line {number}: value is {row['value']}")
        table.append(row)
    return table


def limit_rows(limits):
    """Rows of a parsed limits file by bench: {bench: [row]}, each row with its figure name."""
    benches = {}
    for row in limits.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if not figure or ("min" not in row and "max" not in row):
            raise CrossingError(f"limits row {row.get('name')!r} has no BENCH.FIGURE and bound")
        benches.setdefault(bench, []).append({**row, "bench": bench, "figure_name": figure})
    return benches


def judge(values, row):
    """'met' or 'missed' for every value of a row against its bounds, with the worst value."""
    if not values:
        raise CrossingError(f"row {row['name']} has no value to judge")

    # the worst value lies closest to, or furthest beyond, a bound
    def margin(value):
        margins = []
        if "max" in row:
            margins.append(row["max"] - value)
        if "min" in row:
            margins.append(value - row["min"])
        return min(margins)

    worst = min(values, key=margin)
    return ("met" if margin(worst) >= 0 else "missed"), worst


def failure(text):
    """The line of a log that says why a run stopped, else its last line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        return "no output"
    return _reason(text) or lines[-1]


def _reason(text):
    """The exception that ends a Python traceback, else the first error line, else None."""
    lines = text.splitlines()
    if any(line.startswith("Traceback (most recent call last):") for line in lines):
        ending = [line.strip() for line in lines if line.strip() and not line[0].isspace()]
        return ending[-1]
    return next((line.strip() for line in lines if ERROR_LINE.match(line.strip())), None)


def reason_for(texts):
    """The first error line of several logs, else the last line of the last log that has any."""
    for text in texts:
        found = _reason(text)
        if found:
            return found
    written = [text for text in texts if text.strip()]
    return failure(written[-1]) if written else "no log was written"


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}")
    return " and ".join(bounds) + (f" {row['unit']}" if row.get("unit") else "")


def command(bench, crossing):
    name, corner, at = crossing
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if at:
        words += ["--at", at]
    if bench in SAMPLES:
        words += ["--samples", str(SAMPLES[bench])]
    return words + ["--out", f"{OUT}/{name}/{bench}", "-j", "1"]


def simulate(bench, crossing):
    """Run one bench at one crossing; keep signoff's own output beside the run folder."""
    words = command(bench, crossing)
    print(f"crossings: start {' '.join(words)}", flush=True)
    started = time.monotonic()
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    log = ROOT / OUT / crossing[0] / f"{bench}.sim.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"$ {' '.join(words)}\nexit {done.returncode}\n{done.stdout}{done.stderr}")
    print(f"crossings: {bench} at {crossing[0]} ended with exit {done.returncode} after "
          f"{time.monotonic() - started:.0f} s", flush=True)


def collect(bench, crossing, rows):
    """Result lines of one run: a dict a row, or an error that says why the run gave none."""
    words = command(bench, crossing)
    out = ROOT / OUT / crossing[0] / bench
    base = {"bench": bench, "crossing": crossing[0], "command": " ".join(words[:-2])}
    sim_log = out.parent / f"{bench}.sim.log"
    sim_text = sim_log.read_text() if sim_log.is_file() else ""
    folders = sorted((out / "spec" / bench).glob(f"{crossing[1]}*")) if (out / "spec" / bench).is_dir() else []
    logs = {}
    for folder in folders:
        present = [folder / name for name in LOGS if (folder / name).is_file()]
        source = " and ".join(str(path.relative_to(ROOT)) for path in present) or str(folder.relative_to(ROOT))
        logs[source] = "\n".join(path.read_text(errors="replace") for path in present)
    try:
        if not folders:
            raise CrossingError(f"no run folder under {out / 'spec' / bench}")
        values_path = out / "spec" / "values.csv"
        if not values_path.is_file():
            raise CrossingError(f"{values_path.relative_to(ROOT)} is missing")
        table = read_values(values_path.read_text(), str(values_path.relative_to(ROOT)))
        results = []
        for row in rows:
            printed = [printed_figure(text, row["figure_name"], source) for source, text in logs.items()]
            values = [entry["value"] for entry in table if entry["row"] == row["name"]]
            if not values:
                raise CrossingError(f"{values_path.relative_to(ROOT)} has no row {row['name']}")
            status, worst = judge(values, row)
            netlist = next(entry["netlist"] for entry in table if entry["row"] == row["name"])
            where = next(entry["where"] for entry in table if entry["row"] == row["name"])
            results.append({**base, "row": row["name"], "printed": printed, "value": worst, "where": where,
                            "limit": limit_text(row), "status": f"{status} on the {netlist}"
                            + (" (stretch)" if row.get("stretch") else ""), "error": ""})
        return results
    except CrossingError as error:
        reason = reason_for([*logs.values(), sim_text])
        return [{**base, "row": ", ".join(row["name"] for row in rows), "printed": partial(logs, rows),
                 "value": None, "where": "", "limit": ", ".join(limit_text(row) for row in rows),
                 "status": "did not finish",
                 "error": f"{reason} ({error})"}]


def partial(logs, rows):
    """Figures of the rows that a stopped run printed before it stopped, each judged against its row."""
    found = []
    for text in logs.values():
        for row in rows:
            try:
                value = printed_figure(text, row["figure_name"], "")
            except CrossingError:
                continue
            status, _ = judge([value], row)
            found.append(f"{row['figure_name']} = {value:.4g} ({status} against {limit_text(row)})")
    return found


def corners(config):
    """Corners of a configuration and the files that it includes, by name."""
    found = {}
    path = ROOT / config
    data = tomllib.loads(path.read_text())
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        found.update(corners(include))
    for corner in data.get("corner", []):
        found[corner["name"]] = corner
    return found


def cell(text):
    """One list-table cell, with a blank cell written as two spaces."""
    return str(text).replace("\n", " ") or " "


def page(results, defined):
    """doc/crossings.rst from the results of every run."""
    lines = [
        "Corner crossings",
        "================",
        "",
        ".. Generated by python/crossings.py from the runs under build/crossings. Rerun the script to renew it.",
        "",
        "The CI corners move process, supply and temperature together. The specification's ranges also allow",
        "their crossings, so the shortest bench of each block is run once at each crossing below, outside CI.",
        "Every figure comes from transistors in ngspice. The Status column carries the netlist label of signoff,",
        "which reads schematic whenever any cell of the run is simulated from its schematic, even where the",
        "bootstrapped switch is its extracted layout.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Corner",
        "     - MOS",
        "     - Supply (V)",
        "     - Temperature (C)",
        "     - Resistors and capacitors",
    ]
    for name, corner, at in CROSSINGS:
        entry = defined.get(corner, {})
        supply = at.partition("=")[2] if at.startswith("vdd=") else entry.get("vdd", "")
        passives = "/".join(str(entry[key]) for key in ("res", "cap") if key in entry) or "typical"
        lines += [f"   * - {name}", f"     - {corner}" + (f" at {at}" if at else ""),
                  f"     - {entry.get('process', '')}", f"     - {supply}", f"     - {entry.get('temp', '')}",
                  f"     - {passives}"]
    lines += [
        "",
        "Printed lists the figure of the row as each run or mismatch sample printed it. Figure is the value that",
        "signoff judges (for a 3-sigma row, the mean plus and minus 3 sigma, the worse of them shown).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Crossing",
        "     - Row",
        "     - Printed",
        "     - Figure",
        "     - Limit",
        "     - Status",
        "     - Command",
    ]
    for result in results:
        printed = ", ".join(value if isinstance(value, str) else f"{value:.4g}" for value in result["printed"])
        value = "" if result["value"] is None else f"{result['value']:.4g}"
        lines += [f"   * - {result['bench']}", f"     - {result['crossing']}", f"     - {result['row']}",
                  f"     - {cell(printed)}", f"     - {cell(value)}", f"     - {cell(result['limit'])}",
                  f"     - {result['status']}", f"     - ``{result['command']}``"]
    lines += ["", "Failed runs", "-----------", ""]
    failed = [result for result in results if result["status"] == "did not finish"]
    if failed:
        lines.append("These runs did not finish, so their rows have no figure:")
        lines.append("")
        for result in failed:
            before = f" It printed {', '.join(result['printed'])} before it stopped." if result["printed"] else ""
            lines.append(f"- {result['bench']} at {result['crossing']}: ``{result['error']}``.{before}")
    else:
        lines.append("Every run finished.")
    missed = [result for result in results if result["status"].startswith("missed")]
    lines += ["", "Missed rows", "-----------", ""]
    if missed:
        for result in missed:
            lines.append(f"- {result['row']} at {result['crossing']}: {result['value']:.4g}, "
                         f"{result['limit']}" + (" (a stretch row)" if "stretch" in result["status"] else ""))
    else:
        lines.append("No finished run missed its row.")
    lines += [
        "",
        "Running them again",
        "------------------",
        "",
        "Each run leaves its deck and logs under build/crossings/CROSSING/BENCH, and signoff's own output in",
        "build/crossings/CROSSING/BENCH.sim.log. To repeat all of them on two cores and write this page, run::",
        "",
        "    python3 python/crossings.py -j 2",
        "",
    ]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Shortest benches at the corner crossings")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="runs at a time, one core each (at most 2)")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="only these benches")
    parser.add_argument("--crossing", action="append", choices=[name for name, _, _ in CROSSINGS],
                        help="only these crossings")
    parser.add_argument("--no-run", action="store_true", help="write the page from the runs already made")
    options = parser.parse_args(arguments)
    if not 1 <= options.jobs <= 2:
        raise SystemExit("crossings: -j must be 1 or 2")
    benches = options.bench or BENCHES
    crossings = [crossing for crossing in CROSSINGS if not options.crossing or crossing[0] in options.crossing]
    limits = limit_rows(tomllib.loads((ROOT / LIMITS).read_text()))
    missing = [bench for bench in benches if bench not in limits]
    if missing:
        raise SystemExit(f"crossings: {LIMITS} has no row for {', '.join(missing)}")

    # run the longest benches first so that the two workers end together
    runs = [(bench, crossing) for bench in reversed(benches) for crossing in crossings]
    if not options.no_run:
        print(f"crossings: {len(runs)} runs, {options.jobs} at a time", flush=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
            list(pool.map(lambda run: simulate(*run), runs))

    # read every run, in the order of the page
    results = []
    for bench in benches:
        for crossing in crossings:
            results += collect(bench, crossing, limits[bench])
    (ROOT / PAGE).write_text(page(results, corners(CONFIG)))
    for result in results:
        value = "-" if result["value"] is None else f"{result['value']:.4g}"
        print(f"crossings: {result['bench']:>10} {result['crossing']:>22} {result['row']:>18} {value:>9} "
              f"{result['status']} {result['error']}")
    failed = sum(result["status"] == "did not finish" for result in results)
    print(f"crossings: wrote {PAGE}; {len(results) - failed} rows read, {failed} runs did not finish")


if __name__ == "__main__":
    main()
