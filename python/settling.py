"""Settling times of start-up records"""

import numpy as np

import named


def settled_from(times, values, band):
    """Return the first instant after which every value stays within band of the last one."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.size < 2:
        raise ValueError("times must be a 1-D sequence of at least 2 instants")
    if values.shape != times.shape:
        raise ValueError(f"values have shape {values.shape} and times {times.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("times or values contain nan or inf")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise")
    if not np.isfinite(band) or band <= 0:
        raise ValueError(f"band {band} must be positive")

    # find the last excursion outside the band
    outside = np.nonzero(np.abs(values - values[-1]) > band)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 2:
        raise ValueError(
            f"the record leaves the band of {band:g} at {times[-2]:g} s, so it does not settle "
            f"before it ends at {times[-1]:g} s")
    return float(times[outside[-1] + 1])


def slowest(settled):
    """Return (name, instant) of the latest of named settling instants."""
    return named.extreme(settled, "settling instant", largest=True)
