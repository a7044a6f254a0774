"""Results table of the README and datasheet, from signoff reports"""

import json
import pathlib
import re
import sys

# signoff's item text: "FIGURE UNIT (LIMIT) at WHERE; ..." or "not measured: ..."
ITEM = re.compile(r"^(?P<figure>-?[\d.eE+-]+) (?P<unit>.*?) ?\((?P<limit>at (?:most|least) [^)]*)\) at (?P<where>[^;]+)")


def spec_items(report):
    """(row, status, text) of every spec item of one report.json."""
    check = report.get("checks", {}).get("spec")
    if check is None:
        raise ValueError(f"report of {report.get('name')} has no spec check")
    return [(item["name"], item["status"], item["text"]) for item in check["items"] if item["name"] != "corners"]


def row(name, status, text, netlist):
    """One table row: row name, limit, figure with unit, where, status."""
    found = ITEM.match(text)
    if found is None:
        return [name, "", "none", "", f"{status}: {text}"]
    figure = f"{float(found['figure']):.4g} {found['unit']}".strip()
    limit = found["limit"].replace("at most ", "<= ").replace("at least ", ">= ")
    return [name, limit, figure, found["where"].strip(), f"{status}, {netlist}"]


def netlist_of(name, config):
    if config != "dumsd2":
        return "extracted"
    if name.startswith(("sndr", "decimator")):
        return "model" if name.startswith("sndr") else "logic"
    if name == "switch_ron":
        return "extracted bootswitch"
    if name == "model_agreement":
        return "model against the extracted integrator1"
    if name in ("density_error", "function_typical", "function_corners", "device_stress", "power", "startup", "psrr"):
        return "extracted integrator1 and bootswitch"
    return "schematic"


def table(reports):
    lines = ["| configuration | row | limit | worst figure | where | status |", "|---|---|---|---|---|---|"]
    for path in reports:
        report = json.loads(pathlib.Path(path).read_text())
        config = report.get("name", pathlib.Path(path).parent.name)
        for name, status, text in spec_items(report):
            cells = row(name, status, text, netlist_of(name, config))
            lines.append(f"| {config} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: resultstable.py build/signoff/NAME/report.json ...")
    print(table(sys.argv[1:]))


if __name__ == "__main__":
    main()
