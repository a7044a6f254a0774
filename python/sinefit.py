"""Hann-weighted sine fit"""

import numpy as np


def hann_fit(values, frequency, fs, start=0.0):
    """Fit a sine, cosine and offset at a known frequency with Hann weights; return amplitude, phase, offset."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 4:
        raise ValueError("values must be a 1-D sequence of at least 4 samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("values contain nan or inf")
    if not (np.isfinite(frequency) and np.isfinite(fs)) or frequency <= 0 or fs <= 0:
        raise ValueError(f"frequency {frequency} and fs {fs} must be positive")
    if frequency >= fs / 2:
        raise ValueError(f"frequency {frequency} Hz is not below fs/2 = {fs / 2} Hz")
    count = values.size
    if frequency * count / fs < 0.5:
        raise ValueError(
            f"{count} samples at {fs} Hz hold less than half a period of {frequency} Hz")

    # build the weighted least-squares problem
    time = start + np.arange(count) / fs
    angle = 2 * np.pi * frequency * time
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(count)])
    weight = np.sqrt(0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count))
    solution, _, rank, _ = np.linalg.lstsq(basis * weight[:, None], values * weight, rcond=None)
    if rank < 3:
        raise ValueError("the sine, cosine and offset cannot be told apart in this record")

    # convert to amplitude sin(angle + phase) + offset
    sine, cosine, offset = solution
    return float(np.hypot(sine, cosine)), float(np.arctan2(cosine, sine)), float(offset)


def amplitude_error(fitted, amplitude, vrefp, vrefn):
    """Return how far a fitted bitstream amplitude lies from that of a differential input sine."""
    if not (np.isfinite(vrefp) and np.isfinite(vrefn)) or vrefp <= vrefn:
        raise ValueError(f"vrefp {vrefp} V must lie above vrefn {vrefn} V")
    if not np.isfinite(amplitude) or amplitude <= 0:
        raise ValueError(f"input amplitude {amplitude} V must be positive")
    if not np.isfinite(fitted) or fitted < 0:
        raise ValueError(f"fitted amplitude {fitted} must be zero or positive")

    # each input pin swings by the amplitude, so the differential input is twice it
    expected = 2 * amplitude / (vrefp - vrefn)
    return float(abs(fitted - expected))
