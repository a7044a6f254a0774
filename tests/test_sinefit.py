"""Hann-weighted sine fit tests"""

import numpy as np
import pytest

from bitstream import ideal_loop
from sinefit import amplitude_error, hann_fit

FS = 64e3
WARMUP = 32
CYCLES = 256


def loop_bits(amplitude, phase=0.0):
    """Run the ideal loop on a 500 Hz sine and return the fitted window of its bitstream."""
    n = np.arange(WARMUP + CYCLES)
    bits, _, _ = ideal_loop(amplitude * np.sin(2 * np.pi * 500 * n / FS + phase))
    return bits[WARMUP:]


def test_clean_sine_exact():
    n = np.arange(256)
    values = 0.3 * np.sin(2 * np.pi * 1e3 * n / FS + 0.7) + 0.05
    amplitude, phase, offset = hann_fit(values, 1e3, FS)
    assert amplitude == pytest.approx(0.3, rel=1e-9)
    assert phase == pytest.approx(0.7, abs=1e-9)
    assert offset == pytest.approx(0.05, abs=1e-9)


def test_phase_sign():
    n = np.arange(256)
    amplitude, phase, _ = hann_fit(np.cos(2 * np.pi * 1e3 * n / FS), 1e3, FS)
    assert amplitude == pytest.approx(1.0)
    assert phase == pytest.approx(np.pi / 2)


@pytest.mark.parametrize("amplitude", [0.5, 0.25])
@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
def test_ideal_loop_amplitude(amplitude, phase):
    fitted, _, offset = hann_fit(loop_bits(amplitude, phase), 500, FS, start=WARMUP / FS)
    print(f"amplitude {amplitude}, phase {phase}: fitted {fitted:.4f}, offset {offset:.4f}")
    assert fitted == pytest.approx(amplitude, abs=0.02)


def test_factor_of_two_is_caught():
    fitted, _, _ = hann_fit(loop_bits(0.5), 500, FS, start=WARMUP / FS)
    assert abs(fitted - 0.25) > 0.2
    assert abs(fitted - 1.0) > 0.4


def test_garbled_input_fails():
    with pytest.raises(ValueError, match="nan"):
        hann_fit([0.0, 1.0, np.nan, 0.0, 1.0], 1e3, FS)
    with pytest.raises(ValueError, match="at least 4"):
        hann_fit([1.0, -1.0], 1e3, FS)
    with pytest.raises(ValueError, match="fs/2"):
        hann_fit(np.zeros(64), 40e3, FS)
    with pytest.raises(ValueError, match="half a period"):
        hann_fit(np.zeros(8), 500, FS)


def test_amplitude_error():
    # 0.125 V a pin between references 0.5 V apart is half of full scale
    assert amplitude_error(0.5, 0.125, 0.8, 0.3) == pytest.approx(0.0, abs=1e-12)
    assert amplitude_error(0.25, 0.125, 0.8, 0.3) == pytest.approx(0.25)
    assert amplitude_error(1.0, 0.125, 0.8, 0.3) == pytest.approx(0.5)

    # a bitstream of the ideal loop at that input
    fitted, _, _ = hann_fit(loop_bits(0.5), 500, FS, start=WARMUP / FS)
    assert amplitude_error(fitted, 0.125, 0.8, 0.3) < 0.02


def test_amplitude_error_refuses_bad_settings():
    with pytest.raises(ValueError, match="must lie above vrefn"):
        amplitude_error(0.5, 0.125, 0.3, 0.8)
    with pytest.raises(ValueError, match="must be positive"):
        amplitude_error(0.5, -0.125, 0.8, 0.3)
    with pytest.raises(ValueError, match="fitted amplitude nan"):
        amplitude_error(float("nan"), 0.125, 0.8, 0.3)
