"""In-band SNDR tests"""

import numpy as np
import pytest

from sndr import bins, coherent_frequency, peak, sndr_db

FS = 64e3
SAMPLES = 65536
AMPLITUDE = 0.5


def noisy_sine(noise_rms, samples=SAMPLES, seed=3):
    """A -6 dBFS coherent tone near 200 Hz with white noise, and its frequency."""
    frequency = coherent_frequency(200.0, samples)
    n = np.arange(samples)
    noise = np.random.default_rng(seed).normal(0.0, noise_rms, samples)
    return AMPLITUDE * np.sin(2 * np.pi * frequency * n / FS + 0.4) + noise, frequency


def expected_db(noise_rms, samples=SAMPLES):
    """SNDR of the tone against white noise in the bins that the figure counts."""
    _, noise = bins(samples, coherent_frequency(200.0, samples))
    inband = noise_rms ** 2 * 2 * noise.size / samples
    return 10 * np.log10(AMPLITUDE ** 2 / 2 / inband)


def test_coherent_frequency():
    assert coherent_frequency(200.0, SAMPLES) == pytest.approx(205 * FS / SAMPLES)
    assert coherent_frequency(200.0, 16384) == pytest.approx(51 * FS / 16384)
    assert coherent_frequency(200.0, 8192) == pytest.approx(25 * FS / 8192)


def test_signal_bins_are_the_main_lobe():
    signal, noise = bins(SAMPLES, 205 * FS / SAMPLES)
    assert list(signal) == [204, 205, 206]
    assert noise[0] == 2 and noise[-1] == 512
    assert not set(signal) & set(noise)


def test_known_sndr_recovered():
    noise_rms = 0.00284
    values, frequency = noisy_sine(noise_rms)
    measured = sndr_db(values, frequency)
    print(f"white noise {noise_rms} V rms: expected {expected_db(noise_rms):.2f} dB, measured {measured:.2f} dB")
    assert measured == pytest.approx(expected_db(noise_rms), abs=0.5)
    assert 59 < measured < 61


def test_doubled_noise_caught():
    single, frequency = noisy_sine(0.00284)
    double, _ = noisy_sine(0.00568)
    drop = sndr_db(single, frequency) - sndr_db(double, frequency)
    print(f"doubling the noise lowers the figure by {drop:.2f} dB")
    assert drop == pytest.approx(6.02, abs=0.5)
    assert sndr_db(double, frequency) == pytest.approx(expected_db(0.00568), abs=0.5)


def test_misnamed_tone_reads_low():
    values, frequency = noisy_sine(0.00284)
    wrong = coherent_frequency(300.0, SAMPLES)
    assert sndr_db(values, wrong) < 0


def test_shorter_record():
    values, frequency = noisy_sine(0.00284, samples=16384)
    assert sndr_db(values, frequency) == pytest.approx(expected_db(0.00284, samples=16384), abs=1.0)


def test_garbled_input_refused():
    values, frequency = noisy_sine(0.01)
    garbled = values.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError, match="nan"):
        sndr_db(garbled, frequency)
    with pytest.raises(ValueError, match="at least 16"):
        sndr_db([], frequency)
    with pytest.raises(ValueError, match="outside the band"):
        sndr_db(values, coherent_frequency(600.0, SAMPLES))
    with pytest.raises(ValueError, match="outside the band"):
        sndr_db(values, 0.0)
    with pytest.raises(ValueError, match="outside the band"):
        sndr_db(values, float("nan"))
    with pytest.raises(ValueError, match="off a bin centre"):
        sndr_db(values, 200.0)
    with pytest.raises(ValueError, match="no signal power"):
        sndr_db(np.zeros(SAMPLES), frequency)


def test_peak_in_either_order():
    assert peak([0.5, 0.7, 0.9], [69.0, 72.5, 60.0]) == (0.7, 72.5)
    assert peak([0.9, 0.7, 0.5], [60.0, 72.5, 69.0]) == (0.7, 72.5)
    assert peak([0.5, 0.9], [72.0, 71.0]) == (0.5, 72.0)
    assert peak([0.9, 0.5], [71.0, 72.0]) == (0.5, 72.0)


def test_peak_refuses_unpaired_or_garbled_sweeps():
    for amplitudes, ratios in (([], []), ([0.5, 0.7], [69.0]), ([0.5, 0.7], [69.0, float("nan")]),
                               ([0.0, 0.7], [69.0, 70.0])):
        with pytest.raises(ValueError):
            peak(amplitudes, ratios)
