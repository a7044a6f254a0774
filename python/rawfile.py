"""ngspice raw files"""

import sys

import numpy as np
from spicelib import RawRead

# spicelib's RawRead reads the data of ngspice's binary and ascii files correctly, but accepts a
# header with no data section, a variable count that disagrees with the variable list and unknown
# flags, so those are checked here to make a malformed file fail.
KNOWN_FLAGS = {"real", "complex"}


class RawFileError(ValueError):
    """A raw file that cannot be read."""


def _check(plot, path):
    """Refuse a plot whose header and data disagree."""
    name = plot.get_plot_name()
    names = plot.get_trace_names()
    declared = plot.raw_params.get("No. Variables")
    if not names:
        raise RawFileError(f"{path}: plot '{name}' has no vectors")
    if str(len(names)) != str(declared).strip():
        raise RawFileError(f"{path}: plot '{name}' declares {declared} variables and lists {len(names)}")
    if len(plot.flags) != 1 or plot.flags[0] not in KNOWN_FLAGS:
        raise RawFileError(f"{path}: plot '{name}' has unknown flags '{' '.join(plot.flags)}'")
    if plot.nPoints < 1:
        raise RawFileError(f"{path}: plot '{name}' holds no points")


def _vectors(plot, path):
    """Vectors of one plot by lower-case name; a complex scale with no imaginary part becomes real."""
    vectors = {}
    for column, name in enumerate(plot.get_trace_names()):
        values = np.asarray(plot.get_trace(name).get_wave())
        if values.shape != (plot.nPoints,):
            raise RawFileError(f"{path}: vector '{name}' holds {values.size} of {plot.nPoints} points")
        if column == 0 and np.iscomplexobj(values) and not np.any(values.imag):
            values = values.real.copy()
        vectors[name.lower()] = values
    return vectors


def read_plots(path):
    """Read every plot of an ngspice raw file as a list of (plot name, {vector: array})."""
    try:
        with open(path, "rb") as handle:
            start = handle.read(6)
    except OSError as error:
        raise RawFileError(f"{path}: cannot be read ({error.strerror})") from None
    if start != b"Title:":
        raise RawFileError(f"{path}: not an ngspice raw file (no 'Title:' line)")

    # spicelib raises its own exceptions, ValueError and KeyError on a garbled file
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        plots = list(raw.plots)
        if not plots:
            raise RawFileError(f"{path}: header ends before its data section")
        for plot in plots:
            _check(plot, path)
        return [(plot.get_plot_name(), _vectors(plot, path)) for plot in plots]
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"{path}: unreadable ({type(error).__name__}: {error})") from None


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
