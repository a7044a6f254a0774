"""Sweep pages from signoff's tables"""

import argparse
import csv
import io
import json
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import costtable  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PAGES = {
    "powerup": {
        "title": "Power-up",
        "target": "make powerup",
        "text": (
            "The whole modulator is powered up with its clock running from the start of the supply ramp. "
            "The clock source's high level follows the supply, and it drives CLK through 50 Ohm with 5 ns "
            "edges. Each case is one run: a 10 us ramp followed by 30 cycles at DC inputs of -0.8, 0 and "
            "+0.8 of full scale, and a 1 ms ramp followed by 80 cycles at zero input, at the three corners "
            "of the specification and at its four crossings. A node of the clock generator counts as "
            "defined from the instant after which it sits within 10 % of VDD of a rail at 16 instants "
            "spread over every later half-cycle (a boost or cross line of a doubler may also sit at "
            "1.5 VDD or above). The middle nodes of series stacks float while their stack is off and are "
            "left out. The logic rows also leave out the doubler nodes, which take their levels only at "
            "the first clock edges that pump them. The settling time runs from the end of the ramp, and the "
            "density is taken over the last 16 cycles."),
    },
    "seeds": {
        "title": "Further mismatch seeds",
        "target": "make seeds",
        "text": (
            "The psrr bench runs on 16 mismatch samples at slow_cold and at fast_hot. make seeds passes "
            "--seed 1 to signoff, so the samples are seeds 10001 to 10016, none of which is one of the "
            "seeds 1 to 8 that CI uses. Each sample must meet the specification's 50 dB, and the worst is "
            "held to the 56 dB goal."),
    },
    "crossings": {
        "title": "Corner crossings",
        "target": "make crossings",
        "text": (
            "The CI corners move process, supply and temperature together. The specification's ranges "
            "also allow their crossings, so the shortest bench of each block and the whole-modulator sine "
            "bench run once at each of them, held to the specification's limits of their rows: fast and "
            "hot at 0.9 V, slow and cold at 1.1 V, slow MOS with fast passives (0.9 V, 0 C) and fast MOS "
            "with slow passives (1.1 V, 70 C)."),
    },
    "dcsweep": {
        "title": "DC sweep",
        "target": "make dcsweep",
        "text": (
            "The whole modulator runs 32 warm-up and 256 counted cycles at DC inputs from -0.8 to +0.8 of "
            "full scale, in steps of 0.2 at typical and at -0.8, 0 and +0.8 at slow_cold and fast_hot, and "
            "once at zero input after 64 cycles at 0.9 of full scale. Each density error is held to the "
            "specification's 0.02 of full scale, and the model is compared with each run. doc/dcsweep.csv "
            "holds the same runs for the datasheet plot."),
    },
    "commonmode": {
        "title": "Model SNDR over the input common mode",
        "target": "make commonmode",
        "text": (
            "The model bench runs with OTA1 at its lowest DC gain over input common modes of 0.30, 0.32, "
            "0.55, 0.78 and 0.80 V in place of the ota bench's gain at 0.55 V. The gains come from the "
            "first integrator's common-mode deck (benches/integrator1_cm.sp) on the extracted integrator1 "
            "at the same corner, and every other block parameter, OTA1's noise estimate from .noise "
            "included, is the model bench's own. The SNDR is held to the specification's 56 dB and the "
            "gain to the 40 dB of the ota_gain row."),
    },
}
DCSWEEP_COLUMNS = ["corner", "input_fs", "density", "error_fs", "v1_start_v", "cpu_s"]
DCSWEEP_ROWS = {"density": "bit_density", "error_fs": "density_error", "v1_start_v": "v1_start"}
OVERLOAD_ROWS = {"density": "overload_density", "error_fs": "overload_recovery"}


class SweepError(ValueError):
    """A table or report of signoff that cannot be read."""


def _cells(line):
    """Cells of one markdown table line; an escaped bar stays inside its cell."""
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(text, source):
    """Rows of signoff's spec/table.md as dicts by its header."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER:
        raise SweepError(f"{source}: the header is not {' | '.join(TABLE_HEADER)}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = _cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise SweepError(f"{source} line {number}: {line.strip()!r} is not a row of {len(TABLE_HEADER)} cells")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    if not rows:
        raise SweepError(f"{source}: the table has no rows")
    return rows


def read_values(text, source):
    """Rows of signoff's spec/values.csv, each value a finite float."""
    table = list(csv.reader(io.StringIO(text)))
    if not table or table[0] != VALUES_HEADER:
        raise SweepError(f"{source}: the header is {table[0] if table else 'missing'}, not {VALUES_HEADER}")
    rows = []
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise SweepError(f"{source} line {number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row = dict(zip(VALUES_HEADER, fields))
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise SweepError(f"{source} line {number}: the value {row['value']!r} is not a number") from None
        if not math.isfinite(row["value"]):
            raise SweepError(f"{source} line {number}: the value is {row['value']}")
        rows.append(row)
    return rows


def read_report(text, source):
    """Verdict of signoff's report.json and every item that did not pass, as (check, item, status, text)."""
    try:
        report = json.loads(text)
        verdict = report["verdict"]
        checks = report["checks"]
        missed = [(check, item["name"], item["status"], item.get("text", ""))
                  for check, result in checks.items() for item in result["items"] if item["status"] != "pass"]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise SweepError(f"{source}: not a signoff report ({type(error).__name__}: {error})") from None
    if not isinstance(verdict, str) or not verdict:
        raise SweepError(f"{source}: the verdict is {verdict!r}")
    return verdict, missed


def folder_name(where):
    """Run folder of a point, as signoff names it."""
    return re.sub(r"[^\w.+-]", "_", where)


def run_costs(out):
    """CPU seconds of each run folder under OUT/spec, by (bench, folder)."""
    costs = {}
    try:
        rows = costtable.collect(out)
    except SystemExit:
        return costs
    for bench, where, _, cost in rows:
        costs[(bench, where)] = costs.get((bench, where), 0.0) + cost["cpu_s"]
    return costs


def _read(path):
    if not path.is_file():
        raise SweepError(f"{path} is missing; the sweep did not run or was run elsewhere")
    return path.read_text(errors="replace")


def load(out):
    """Everything that a page is made of, read from a signoff run's output folder."""
    out = pathlib.Path(out)
    verdict, missed = read_report(_read(out / "report.json"), out / "report.json")
    return {
        "rows": read_table(_read(out / "spec" / "table.md"), out / "spec" / "table.md"),
        "values": read_values(_read(out / "spec" / "values.csv"), out / "spec" / "values.csv"),
        "verdict": verdict,
        "missed": missed,
        "costs": run_costs(out),
    }


def _cell(text):
    return str(text).replace("\n", " ").strip() or " "


def _list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {_cell(row[0])}", *(f"     - {_cell(cell)}" for cell in row[1:])]
    return lines + [""]


def cpu_of(costs, where):
    """CPU seconds of the runs at one point, summed over the benches that ran there."""
    found = [seconds for (_, folder), seconds in costs.items() if folder == folder_name(where)]
    return f"{sum(found):.0f}" if found else "not recorded"


def page(sweep, data, commit, config):
    """The reStructuredText page of one sweep."""
    about = PAGES[sweep]
    lines = [about["title"], "=" * len(about["title"]), "",
             f".. Written by python/sweeptable.py from the signoff run of {config}. Run {about['target']} to renew it.",
             "", about["text"], "",
             f"These results come from ``signoff run {config}`` at commit {commit}. Its verdict was {data['verdict']}.", ""]

    lines += ["Rows", "----", ""]
    lines += _list_table(["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"],
                         [[row[name] for name in TABLE_HEADER] for row in data["rows"]])

    lines += ["Runs", "----", "",
              "Every value that a run gave, with the CPU time of the runs at its point. The netlist reads configured "
              "where the cells are simulated as the configuration sets them: the first integrator and the "
              "bootstrapped switch from their extracted layouts, every other cell from its schematic.", ""]
    lines += _list_table(["Row", "Where", "Value", "Unit", "Netlist", "CPU (s)"],
                         [[value["row"], value["where"], f"{value['value']:.5g}", value["unit"], value["netlist"],
                           cpu_of(data["costs"], value["where"])] for value in data["values"]])
    total = sum(data["costs"].values())
    lines += [f"The runs took {total / 60:.0f} CPU-minutes in all." if data["costs"]
              else "No run left CPU figures in its logs.", ""]

    lines += ["Misses and failed runs", "----------------------", ""]
    if data["missed"]:
        lines += ["These items of the run did not pass:", ""]
        lines += [f"- {check} {name} ({status}): {text}" for check, name, status, text in data["missed"]]
    else:
        lines.append("Every row was met and every run finished.")
    return "\n".join(lines) + "\n"


def _point(where):
    """Corner and DC input of a density point such as 'typical dc_input=0.4'."""
    words = where.split()
    inputs = [word.partition("=")[2] for word in words[1:] if word.startswith("dc_input=")]
    if not words or len(inputs) != 1:
        raise SweepError(f"the point {where!r} names no single dc_input")
    return words[0], float(inputs[0])


def dcsweep_table(values, costs):
    """Rows of doc/dcsweep.csv from the DC sweep's values, one a DC input and then the overload run,
    and the points that gave no value and are left out."""
    points = {}
    for value in values:
        for column, prefix in DCSWEEP_ROWS.items():
            if value["row"].startswith(prefix + "_"):
                points.setdefault(value["where"], {})[column] = value["value"]
    rows, left_out = [], []
    for where, found in points.items():
        if any(column not in found for column in DCSWEEP_ROWS):
            left_out.append(where)
            continue
        corner, level = _point(where)
        rows.append({"corner": corner, "input_fs": f"{level:g}", "density": f"{found['density']:.8g}",
                     "error_fs": f"{found['error_fs']:.8g}", "v1_start_v": f"{found['v1_start_v']:.8g}",
                     "cpu_s": cpu_of(costs, where)})
    if not rows:
        raise SweepError("the values hold no density point with every figure")
    overload = {column: value for value in values for column, name in OVERLOAD_ROWS.items() if value["row"] == name}
    if set(overload) == set(OVERLOAD_ROWS):
        where = overload["density"]["where"]
        rows.append({"corner": where.split()[0], "input_fs": "overload", "density": f"{overload['density']['value']:.8g}",
                     "error_fs": f"{overload['error_fs']['value']:.8g}", "v1_start_v": "", "cpu_s": cpu_of(costs, where)})
    else:
        left_out.append("the overload run")
    return rows, left_out


def write_dcsweep(path, rows, left_out, commit):
    with open(path, "w", newline="") as stream:
        stream.write(f"# Whole-modulator DC sweep of make dcsweep at commit {commit} (schematic with the\n")
        stream.write("# extracted first integrator and bootswitch); 32 warm-up and 256 counted cycles a run.\n")
        if left_out:
            stream.write(f"# Left out, since they gave no value: {', '.join(left_out)}.\n")
        writer = csv.DictWriter(stream, fieldnames=DCSWEEP_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write a sweep's page from the output of signoff run")
    parser.add_argument("sweep", choices=sorted(PAGES))
    parser.add_argument("out", help="the folder that signoff run wrote (--out)")
    parser.add_argument("--commit", required=True, help="the commit that the sweep ran on")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of the pages")
    options = parser.parse_args(arguments)
    config = f"sweeps/{options.sweep}.toml"
    print(f"sweeptable: reading {options.out} for {config}", flush=True)
    try:
        data = load(options.out)
        table = dcsweep_table(data["values"], data["costs"]) if options.sweep == "dcsweep" else None
    except SweepError as error:
        raise SystemExit(f"sweeptable: {error}") from None
    doc = pathlib.Path(options.doc)
    target = doc / f"{options.sweep}.rst"
    target.write_text(page(options.sweep, data, options.commit, config))
    print(f"sweeptable: wrote {target}: {len(data['rows'])} rows, {len(data['values'])} values, "
          f"{len(data['missed'])} items missed, verdict {data['verdict']}", flush=True)
    if table is not None:
        rows, left_out = table
        write_dcsweep(doc / "dcsweep.csv", rows, left_out, options.commit)
        print(f"sweeptable: wrote {doc / 'dcsweep.csv'}: {len(rows)} runs"
              + (f", left out {', '.join(left_out)}" if left_out else ""), flush=True)


if __name__ == "__main__":
    main()
