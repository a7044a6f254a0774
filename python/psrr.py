"""Supply rejection from two records"""

import numpy as np

from sinefit import hann_fit


def ripple_amplitude(ripple_record, clean_record, frequency, fs):
    """Return the amplitude at the ripple frequency of the difference of two records."""
    ripple_record = np.asarray(ripple_record, dtype=float)
    clean_record = np.asarray(clean_record, dtype=float)
    if ripple_record.shape != clean_record.shape:
        raise ValueError(
            f"records differ in shape: {ripple_record.shape} and {clean_record.shape}")

    # subtract the clean run so that the open integrator's drift cancels
    amplitude, _, _ = hann_fit(ripple_record - clean_record, frequency, fs)
    return amplitude


def psrr_db(ripple_record, clean_record, ripple, frequency=1e3, fs=64e3):
    """Return PSRR in dB for a supply ripple of the given amplitude from the two records."""
    if not np.isfinite(ripple) or ripple <= 0:
        raise ValueError(f"ripple amplitude {ripple} must be positive")
    output = ripple_amplitude(ripple_record, clean_record, frequency, fs)
    if output <= 0:
        raise ValueError("the records are identical, so the ripple left no trace")
    return float(20 * np.log10(ripple / output))
