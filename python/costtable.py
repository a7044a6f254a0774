"""Cost of every ngspice run of a signoff output folder"""

import pathlib
import re
import sys

STATISTICS = {
    "cpu_s": re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M),
    "points": re.compile(r"^Accepted timepoints = (\d+)", re.M),
    "rejected": re.compile(r"^Rejected timepoints = (\d+)", re.M),
    "iterations": re.compile(r"^Transient iterations = (\d+)", re.M),
}


def run_costs(text):
    """Each transient of one ngspice log as a dict of its statistics, in the order they ran."""
    found = {name: [float(value) for value in pattern.findall(text)] for name, pattern in STATISTICS.items()}
    count = len(found["points"])
    if count == 0:
        return []
    if any(len(values) < count for values in found.values()):
        raise ValueError(f"a log holds {count} transients but not every statistic of each: "
                         + ", ".join(f"{name} {len(values)}" for name, values in found.items()))
    # an ac or op run adds analysis time without time points; keep the transients'
    return [{name: found[name][index] for name in STATISTICS} for index in range(count)]


def collect(folder):
    """Rows (bench, where, run, statistics) of every log under OUT/spec/BENCH/WHERE/."""
    rows = []
    for log in sorted(pathlib.Path(folder).glob("spec/*/*/*.log")):
        bench, where = log.parent.parent.name, log.parent.name
        if log.name.startswith(("command", "post")):
            continue
        for index, cost in enumerate(run_costs(log.read_text(errors="replace"))):
            rows.append((bench, where, f"{log.stem}{'' if index == 0 else f' {index + 1}'}", cost))
    if not rows:
        raise SystemExit(f"costtable: no transient statistics under {folder}/spec")
    return rows


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: costtable.py SIGNOFF_OUT_FOLDER")
    rows = collect(sys.argv[1])
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - bench\n     - where\n     - run\n     - CPU s\n     - time points\n     - rejected\n     - Newton iterations")
    total = 0.0
    for bench, where, run, cost in rows:
        total += cost["cpu_s"]
        print(f"   * - {bench}\n     - {where}\n     - {run}\n     - {cost['cpu_s']:.0f}\n     - {cost['points']:,.0f}"
              f"\n     - {cost['rejected']:,.0f}\n     - {cost['iterations']:,.0f}")
    print(f"\n{len(rows)} transients, {total / 60:.0f} CPU-minutes in all.")


if __name__ == "__main__":
    main()
