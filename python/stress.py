"""Device stress scan"""

import re
import warnings
from dataclasses import dataclass

import numpy as np

MOS_MODELS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmos",
    "sg13_hv_pmos": "pmos",
}
KIT_LEAVES = {
    "cap_cmim", "cap_rfcmim", "cparasitic", "rppd", "rsil", "rhigh", "rparasitic",
    "ptap1", "ntap1",
}
GROUND = {"0", "gnd"}
OFF_LEVEL = 0.1
_TOKEN = re.compile(r"(?:\{[^}]*\}|'[^']*'|[^\s{'])+")


@dataclass(frozen=True)
class Device:
    """One MOS with its full instance path and flattened node names."""
    path: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class Stress:
    """The worst voltage of a scan, its kind and the device that saw it."""
    voltage: float
    kind: str
    path: str


@dataclass
class _Subcircuit:
    ports: list
    instances: list


def _lines(text):
    """Join continuation lines and drop comments, returning lower-case lines."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s\$|\s;|^\$|^;", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _tokens(line):
    """Split a line into tokens, keeping braces and quotes whole and 'a = b' as one token."""
    return _TOKEN.findall(re.sub(r"\s*=\s*", "=", line))


def _instance(line):
    """Split an X line into (name, nodes, subcircuit)."""
    tokens = [token for token in _tokens(line) if "=" not in token and token != "params:"]
    if len(tokens) < 2:
        raise ValueError(f"instance line without a subcircuit: {line!r}")
    return tokens[0], tokens[1:-1], tokens[-1]


def parse(text):
    """Parse .subckt definitions and .global names from netlist text."""
    subcircuits = {}
    globals_ = set(GROUND)
    current = None
    repeat = False
    for line in _lines(text):
        tokens = _tokens(line)
        keyword = tokens[0]
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise ValueError(f"subcircuit without a name: {line!r}")
            if current is not None:
                raise ValueError(f"subcircuit '{tokens[1]}' is nested in '{current}'")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = tokens[1]

            # ngspice keeps the first definition of a name and skips later ones with a warning
            if current in subcircuits:
                warnings.warn(f"subcircuit '{current}' is defined again; the first definition is kept",
                              stacklevel=2)
                repeat = True
            else:
                subcircuits[current] = _Subcircuit(ports, [])
                repeat = False
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f".ends outside a subcircuit: {line!r}")
            current = None
        elif keyword == ".global":
            globals_.update(tokens[1:])
        elif keyword.startswith("x") and current is not None and not repeat:
            subcircuits[current].instances.append(_instance(line))
    if current is not None:
        raise ValueError(f"subcircuit '{current}' has no .ends")
    return subcircuits, globals_


def flatten(text, top):
    """Flatten the netlist under the top-level instance line(s) into a list of MOS devices."""
    subcircuits, globals_ = parse(text)
    devices = []

    def visit(prefix, instance, nets):
        name, nodes, model = instance
        path = f"{prefix}{name}"
        resolved = [node if node in globals_ else nets.get(node, f"{prefix}{node}")
                    for node in nodes]
        if model in MOS_MODELS:
            if len(resolved) != 4:
                raise ValueError(f"MOS {path} has {len(resolved)} nodes, not d g s b")
            devices.append(Device(path, MOS_MODELS[model], *resolved))
            return
        if model in KIT_LEAVES:
            return
        if model not in subcircuits:
            raise ValueError(f"instance {path} calls subcircuit '{model}', which is not defined")
        cell = subcircuits[model]
        if len(resolved) != len(cell.ports):
            raise ValueError(
                f"instance {path} has {len(resolved)} nodes, but '{model}' has "
                f"{len(cell.ports)} ports")
        inner = dict(zip(cell.ports, resolved))
        for child in cell.instances:
            visit(f"{path}.", child, inner)

    # walk the hierarchy from each top-level instance
    lines = _lines(top)
    if not lines:
        raise ValueError("no top-level instance line given")
    for line in lines:
        if not line.startswith("x"):
            raise ValueError(f"top-level line is not an X instance: {line!r}")
        visit("", _instance(line), {})
    if not devices:
        raise ValueError("the hierarchy holds no MOS")
    return devices


def save_nodes(devices):
    """Return the sorted node names that the scan needs, ground left out."""
    nodes = {node for device in devices
             for node in (device.drain, device.gate, device.source, device.bulk)}
    return sorted(nodes - GROUND)


def _waveform(waves, node, length):
    """Look a node up as 'node' or 'v(node)'; ground reads as zero."""
    if node in GROUND:
        return np.zeros(length)
    for key in (node, f"v({node})"):
        if key in waves:
            return waves[key]
    raise KeyError(f"node '{node}' is missing from the waveforms (save it in the deck)")


def worst_stress(devices, waves):
    """Return the largest |Vgs|, |Vgd|, |Vds| or off-state |Vgb| over all devices and time."""
    if not devices:
        raise ValueError("no devices to scan")
    waves = {key.lower(): np.asarray(value, dtype=float) for key, value in waves.items()}
    lengths = {value.size for value in waves.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise ValueError(f"waveforms must share one non-zero length, found {sorted(lengths)}")
    length = lengths.pop()

    worst = None
    for device in devices:
        drain, gate, source, bulk = (
            _waveform(waves, node, length)
            for node in (device.drain, device.gate, device.source, device.bulk))
        gate_source = gate - source

        # count gate-bulk only while the channel is off
        off = gate_source < OFF_LEVEL if device.polarity == "nmos" else gate_source > -OFF_LEVEL
        gate_bulk = np.where(off, gate - bulk, 0.0)

        for kind, values in (("gs", gate_source), ("gd", gate - drain),
                             ("ds", drain - source), ("gb", gate_bulk)):
            peak = float(np.max(np.abs(values)))
            if not np.isfinite(peak):
                raise ValueError(f"waveforms of {device.path} contain nan or inf")
            if worst is None or peak > worst.voltage:
                worst = Stress(peak, kind, device.path)
    return worst
