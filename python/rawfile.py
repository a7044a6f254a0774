"""ngspice raw-file reader"""

import re
import sys

import numpy as np

_TOKEN = re.compile(rb"\S+")


class RawFileError(ValueError):
    """A raw file that cannot be read."""


def _header(blob, position, path):
    """Parse one plot header from position, returning its fields and the offset of its data."""
    fields = {}
    names = []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data section")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            fields["format"] = line[:-1].lower()
            break
        if line == "Variables:":
            count = _count(fields, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                parts = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(parts) < 3:
                    raise RawFileError(f"{path}: garbled variable line {parts!r}")
                names.append(parts[1].lower())
            continue
        if ":" not in line:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        key, value = line.split(":", 1)
        fields[key.strip().lower()] = value.strip()
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawFileError(f"{path}: header has no '{key}' line")
    if len(names) != _count(fields, "no. variables", path):
        raise RawFileError(f"{path}: header has no variable list")
    fields["names"] = names
    return fields, position


def _count(fields, key, path):
    """Read a non-negative integer field of the header."""
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header field '{key}' is missing or not a number") from None
    if value < 0:
        raise RawFileError(f"{path}: header field '{key}' is negative")
    return value


def _binary(blob, position, variables, points, is_complex, path):
    """Read binary values as little-endian doubles."""
    width = 2 if is_complex else 1
    size = points * variables * width * 8
    if len(blob) - position < size:
        raise RawFileError(
            f"{path}: binary data is truncated ({len(blob) - position} of {size} bytes)")
    data = np.frombuffer(blob, dtype="<f8", count=points * variables * width, offset=position)
    data = data.reshape(points, variables * width)
    if is_complex:
        data = data[:, 0::2] + 1j * data[:, 1::2]
    return data, position + size


def _ascii(blob, position, variables, points, is_complex, path):
    """Read ascii values, one point after another, with the index before the first."""
    data = np.empty((points, variables), dtype=complex if is_complex else float)
    tokens = _TOKEN.finditer(blob, position)
    for point in range(points):
        fields = [match for _, match in zip(range(variables + 1), tokens)]
        if len(fields) < variables + 1:
            raise RawFileError(f"{path}: ascii data is truncated at point {point} of {points}")
        position = fields[-1].end()
        index = fields[0].group().decode("latin-1")
        if index != str(point):
            raise RawFileError(f"{path}: point {point} is numbered {index!r}")
        for column, match in enumerate(fields[1:]):
            text = match.group().decode("latin-1")
            try:
                if is_complex:
                    real, imaginary = text.split(",")
                    data[point, column] = complex(float(real), float(imaginary))
                else:
                    data[point, column] = float(text)
            except ValueError:
                raise RawFileError(f"{path}: garbled value {text!r} at point {point}") from None
    return data, position


def read_plots(path):
    """Read every plot of an ngspice raw file as a list of (plot name, {vector: array})."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot be read ({error.strerror})") from None
    if not blob.startswith(b"Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file (no 'Title:' line)")

    plots = []
    position = 0
    while position < len(blob):
        fields, position = _header(blob, position, path)
        variables = _count(fields, "no. variables", path)
        points = _count(fields, "no. points", path)
        flags = fields["flags"].lower().split()
        is_complex = "complex" in flags
        if not is_complex and "real" not in flags:
            raise RawFileError(f"{path}: unknown flags '{fields['flags']}'")
        if variables == 0:
            raise RawFileError(f"{path}: plot '{fields['plotname']}' has no vectors")
        read = _binary if fields["format"] == "binary" else _ascii
        data, position = read(blob, position, variables, points, is_complex, path)

        # keep the scale real when it carries no imaginary part
        vectors = {}
        for column, name in enumerate(fields["names"]):
            values = data[:, column]
            if is_complex and column == 0 and not np.any(values.imag):
                values = values.real.copy()
            vectors[name] = values
        plots.append((fields["plotname"], vectors))

        # skip blank lines between plots
        while position < len(blob) and blob[position:position + 1].isspace():
            position += 1
    return plots


def read_raw(path, plot=None):
    """Read one plot of an ngspice raw file as (vectors by lower-case name, plot name)."""
    plots = read_plots(path)
    if plot is None:
        name, vectors = plots[0]
        return vectors, name
    for name, vectors in plots:
        if name.lower() == plot.lower():
            return vectors, name
    found = ", ".join(name for name, _ in plots)
    raise RawFileError(f"{path}: no plot named '{plot}' (found: {found})")


def main(arguments):
    """List the plots and vectors of raw files."""
    for path in arguments:
        for name, vectors in read_plots(path):
            print(f"{path}: {name}, {len(next(iter(vectors.values())))} points")
            for vector, values in vectors.items():
                print(f"  {vector} {values.dtype}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
