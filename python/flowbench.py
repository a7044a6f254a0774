"""Stock-flow bench of the sinc3 decimator"""

import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import named  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow.sh"
CORNERS = ("slow", "fast")
BASE = pathlib.Path("ihp-sg13g2") / "dumsd2_sinc3" / "base"
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.M)
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)


def read(path):
    """The text of a report; a missing one fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no report at {path}")
    return path.read_text(errors="replace")


def route_violations(text):
    """(DRC, antenna) violations left after the last detailed routing, from the route log."""
    finished = list(DONE.finditer(text))
    if not finished:
        raise ValueError("the route log does not say that detailed routing completed")
    done = finished[-1]
    counts = [int(match[1]) for match in VIOLATIONS.finditer(text, 0, done.start())]
    if not counts:
        raise ValueError("the route log gives no violation count before detailed routing completed")
    antenna = [int(match[1]) for match in ANTENNA.finditer(text, done.end())]
    if not antenna:
        raise ValueError("the route log gives no antenna check after detailed routing")
    return counts[-1], antenna[-1]


def corner_slacks(text, corner):
    """Worst setup and hold slack (ns) of one OpenSTA report, with its checks clean."""
    if not re.search(rf"(?m)^corner {corner}\s*$", text):
        raise ValueError(f"the timing report is not of the {corner} corner")
    problems = [line for line in text.splitlines() if re.match(r"\s*(Error|Warning)\b", line)]
    checks = re.search(r"(?ms)^checks begin\s*$(.*?)^checks end\s*$", text)
    if checks is None:
        raise ValueError(f"the {corner} report has no checks section")
    problems += [line for line in checks[1].splitlines() if line.strip()]
    if problems:
        raise ValueError(f"the {corner} timing is not clean: {problems[0].strip()}")
    worst = {}
    for kind, value in WORST.findall(text):
        if kind in worst:
            raise ValueError(f"the {corner} report gives the worst {kind} slack twice")
        try:
            worst[kind] = float(value)
        except ValueError:
            raise ValueError(f"the worst {kind} slack at {corner} is '{value}'") from None
        if not math.isfinite(worst[kind]):
            raise ValueError(f"the worst {kind} slack at {corner} is {value}, so no path was timed")
    if set(worst) != {"max", "min"}:
        raise ValueError(f"the {corner} report lacks the worst {'setup' if 'max' not in worst else 'hold'} slack")
    return worst["max"], worst["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over the corners' reports {corner: text}, with the corner of each."""
    slacks = {corner: corner_slacks(text, corner) for corner, text in reports.items()}
    setup = named.extreme({corner: pair[0] for corner, pair in slacks.items()}, "setup slack", largest=False)
    hold = named.extreme({corner: pair[1] for corner, pair in slacks.items()}, "hold slack", largest=False)
    return setup, hold


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise SystemExit("flowbench: SIGNOFF_DIR is not set; run this through signoff")
    work = pathlib.Path(directory).resolve() / "flow"
    if work.exists():
        shutil.rmtree(work)

    # Run the flow and the timing
    start = time.monotonic()
    done = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, env={**os.environ, "NUM_CORES": "2"},
                          capture_output=True, text=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(done.stdout, end="", flush=True)
    if done.returncode != 0:
        sys.stderr.write(done.stderr)
        raise SystemExit(f"flowbench: the flow script failed with exit code {done.returncode}")
    print(f"flow: {used.ru_utime + used.ru_stime:.0f} CPU-seconds, {time.monotonic() - start:.0f} s wall", flush=True)

    # Read the route and the corners
    try:
        drc, antenna = route_violations(read(work / "logs" / BASE / "5_2_route.log"))
        (setup_corner, setup), (hold_corner, hold) = worst_slacks(
            {corner: read(work / f"sta_{corner}.rpt") for corner in CORNERS})
    except ValueError as error:
        raise SystemExit(f"flowbench: {error}") from None
    print(f"flow: {drc} DRC and {antenna} antenna violations after detailed routing", flush=True)
    print(f"flow: worst setup slack at {setup_corner}, worst hold slack at {hold_corner}, 5 % derate", flush=True)

    print(f"route_violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
