"""Bitstream sampling and the ideal loop"""

import numpy as np


def _vector(values, name):
    """Return values as a finite 1-D float array, refusing an empty or garbled one."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains nan or inf")
    return array


def sample(time, wave, instants):
    """Sample a waveform at the instants by linear interpolation."""
    time = _vector(time, "time")
    wave = _vector(wave, "wave")
    instants = _vector(instants, "instants")
    if time.size != wave.size:
        raise ValueError(f"time has {time.size} points and wave {wave.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(
            f"instants {instants.min():g} to {instants.max():g} s fall outside the "
            f"waveform's {time[0]:g} to {time[-1]:g} s")
    return np.interp(instants, time, wave)


def sample_bits(time, wave, instants, threshold):
    """Sample a waveform at the instants (linear interpolation) into +1/-1 bits about a threshold."""
    values = sample(time, wave, instants)
    return np.where(values > threshold, 1, -1)


def density(bits):
    """Return the mean of a +1/-1 bitstream."""
    bits = _vector(bits, "bits")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError("bits must be +1 or -1")
    return float(bits.mean())


def ideal_loop(inputs, v1=0.0, v2=0.0):
    """Run the ideal second-order loop on inputs from (v1, v2); return bits, v1 and v2 before each."""
    inputs = _vector(inputs, "inputs")
    v1, v2 = float(v1), float(v2)
    if not (np.isfinite(v1) and np.isfinite(v2)):
        raise ValueError(f"start state v1={v1}, v2={v2} is not finite")
    bits = np.empty(inputs.size, dtype=int)
    first = np.empty(inputs.size)
    second = np.empty(inputs.size)

    # Integrator 2 takes the v1 sampled in phi1, before integrator 1 updates it in phi2.
    for n, x in enumerate(inputs):
        first[n] = v1
        second[n] = v2
        y = 1 if v2 >= 0 else -1
        bits[n] = y
        v1, v2 = v1 + (x - y) / 4, v2 + v1 / 2 - y / 4
    return bits, first, second


def density_error(measured, level):
    """Return how far a bit density lies from the dc input level, both as fractions of full scale."""
    for name, value in (("density", measured), ("input level", level)):
        if not np.isfinite(value) or abs(value) > 1:
            raise ValueError(f"{name} {value} must lie between -1 and +1")
    return float(abs(measured - level))
