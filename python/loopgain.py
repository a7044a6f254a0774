"""Loop gain figures"""

import numpy as np

import named


def _response(freq, gain):
    """Check a frequency response and return it as arrays."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.size == 0:
        raise ValueError("frequency must be a non-empty 1-D sequence")
    if gain.shape != freq.shape:
        raise ValueError(f"gain has shape {gain.shape} and frequency {freq.shape}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise ValueError("frequency or gain contains nan or inf")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and rising")
    if np.any(gain == 0):
        raise ValueError("gain is zero at some frequency")
    return freq, gain


def dc_gain_db(freq, gain):
    """Return the gain in dB at the lowest frequency."""
    freq, gain = _response(freq, gain)
    return float(20 * np.log10(abs(gain[0])))


def unity_crossing(freq, loop_gain):
    """Return the frequency and unwrapped phase in degrees where |T| first falls through 1."""
    freq, loop_gain = _response(freq, loop_gain)
    if freq.size < 2:
        raise ValueError("a crossing needs at least two frequencies")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # A loop whose closed loop is T/(1+T) starts near 0 deg, so 180 deg means T was negated.
    if abs(phase[0]) > 135:
        raise ValueError(
            f"loop gain starts at {phase[0]:.0f} deg; pass T with the closed loop T/(1+T), "
            "not -T")

    magnitude = np.log10(abs(loop_gain))
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if falls.size == 0:
        raise ValueError(
            f"|T| does not fall through 1 between {freq[0]:g} and {freq[-1]:g} Hz "
            f"(from {20 * magnitude[0]:.1f} to {20 * magnitude[-1]:.1f} dB)")

    # interpolate in log frequency
    k = falls[0]
    fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_freq = np.log10(freq[k]) + fraction * (np.log10(freq[k + 1]) - np.log10(freq[k]))
    return float(10 ** log_freq), float(phase[k] + fraction * (phase[k + 1] - phase[k]))


def phase_margin(freq, loop_gain):
    """Return the phase margin in degrees of a loop gain T whose closed loop is T/(1+T)."""
    _, phase = unity_crossing(freq, loop_gain)
    return 180.0 + phase


def worst(margins):
    """Return (name, value) of the smallest of named margins."""
    return named.extreme(margins, "margin", largest=False)
