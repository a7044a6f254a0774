"""SNDR of a bitstream in the signal band"""

import numpy as np

CLOCK_HZ = 64e3
BAND_HZ = 500.0
# The Hann main lobe reaches two bins either side of a tone, so a tone on a bin centre
# leaves its power in the centre bin and the one on each side.
MAIN_LOBE_BINS = 2
# An off-centre tone spills Hann sidelobes over the whole band (about 34 dB down at
# 0.2 bin off), so a tone more than this fraction of a bin off a centre is refused.
CENTRE_TOLERANCE = 0.01


def coherent_frequency(target_hz, samples, clock_hz=CLOCK_HZ):
    """Return the tone nearest target_hz that fits an odd whole number of periods in the record."""
    # An odd count of periods in a record of 2**k samples visits a new phase at every sample.
    if samples < 16:
        raise ValueError(f"a record of {samples} samples is too short for a spectrum")
    spacing = clock_hz / samples
    periods = int(round(target_hz / spacing))
    if periods % 2 == 0:
        periods += 1 if target_hz / spacing >= periods else -1
    if periods < 1:
        raise ValueError(f"no whole number of periods of {target_hz} Hz fits {samples} samples")
    return periods * spacing


def spectrum(values):
    """Return the Hann-windowed power spectrum of a record, one-sided."""
    record = np.asarray(values, dtype=float)
    if record.ndim != 1 or record.size < 16:
        raise ValueError(f"a record needs at least 16 samples, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record contains nan or inf")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(record.size) / record.size)
    return np.abs(np.fft.rfft(record * window)) ** 2


def bins(samples, frequency_hz, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """Return (signal, noise) index arrays of the band: the tone's main lobe, and the rest above DC."""
    spacing = clock_hz / samples
    if not np.isfinite(frequency_hz) or not 0 < frequency_hz < band_hz:
        raise ValueError(f"signal frequency {frequency_hz} Hz lies outside the band of 0 to {band_hz} Hz")
    position = frequency_hz / spacing
    if abs(position - round(position)) > CENTRE_TOLERANCE:
        raise ValueError(f"{frequency_hz} Hz lies {position:.3f} bins from DC, off a bin centre; "
                         f"use coherent_frequency() so that the Hann sidelobes do not swamp the band")
    last = int(np.floor(band_hz / spacing))
    index = np.arange(last + 1)
    signal = index[np.abs(index - position) < MAIN_LOBE_BINS]
    noise = index[(index >= MAIN_LOBE_BINS) & (np.abs(index - position) >= MAIN_LOBE_BINS)]
    if signal.size == 0 or noise.size == 0:
        raise ValueError(f"the band of {last + 1} bins leaves no room for a tone at {frequency_hz} Hz")
    return signal, noise


def sndr_db(values, frequency_hz, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """Return the in-band SNDR of a record in dB, the tone at frequency_hz."""
    power = spectrum(values)
    signal, noise = bins(len(values), frequency_hz, clock_hz, band_hz)
    signal_power = power[signal].sum()
    noise_power = power[noise].sum()
    if signal_power <= 0:
        raise ValueError(f"no signal power at {frequency_hz} Hz")
    if noise_power <= 0:
        raise ValueError("no noise power in the band; the record is not a bitstream or a noisy signal")
    return float(10 * np.log10(signal_power / noise_power))


def peak(amplitudes, ratios):
    """Return (amplitude, SNDR) of the highest SNDR of a sweep; the first of equal ones wins."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size == 0 or ratios.shape != amplitudes.shape:
        raise ValueError(f"{amplitudes.size} amplitudes and {ratios.size} SNDR figures do not pair up")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(ratios))):
        raise ValueError("the sweep contains nan or inf")
    if np.any(amplitudes <= 0):
        raise ValueError("every amplitude of the sweep must be positive")
    best = int(np.argmax(ratios))
    return float(amplitudes[best]), float(ratios[best])
