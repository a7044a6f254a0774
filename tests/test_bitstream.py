"""Bitstream sampling and ideal loop tests"""

import numpy as np
import pytest

from bitstream import density, density_error, ideal_loop, sample, sample_bits


def test_sample_interpolates_linearly():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 1.0, -1.0])
    assert np.allclose(sample(time, wave, [0.25, 1.0, 1.5]), [0.25, 1.0, 0.0])


def test_sample_bits_against_threshold():
    time = np.linspace(0, 1, 11)
    wave = 0.5 + 0.2 * np.sin(2 * np.pi * time)
    bits = sample_bits(time, wave, [0.25, 0.75, 0.3, 0.7], threshold=0.5)
    assert bits.tolist() == [1, -1, 1, -1]

    # a threshold above the wave gives all -1, so the sense is not swapped
    assert sample_bits(time, wave, [0.25, 0.75], threshold=0.8).tolist() == [-1, -1]


def test_sample_outside_waveform_fails():
    with pytest.raises(ValueError, match="outside"):
        sample([0, 1], [0, 1], [1.5])
    with pytest.raises(ValueError, match="2 points and wave 3"):
        sample([0, 1], [0, 1, 2], [0.5])
    with pytest.raises(ValueError, match="nan"):
        sample([0, 1], [0, np.nan], [0.5])
    with pytest.raises(ValueError, match="non-empty"):
        sample([], [], [0.5])


def test_density():
    assert density([1, 1, 1, -1]) == pytest.approx(0.5)
    assert density([-1, -1, -1, 1]) == pytest.approx(-0.5)
    with pytest.raises(ValueError, match="must be \\+1 or -1"):
        density([1, 0, -1])
    with pytest.raises(ValueError, match="non-empty"):
        density([])


@pytest.mark.parametrize("level", [0.4, -0.4, 0.1])
def test_ideal_loop_tracks_dc(level):
    bits, _, _ = ideal_loop(np.full(32 + 256, level))
    assert density(bits[32:]) == pytest.approx(level, abs=0.01)


def test_ideal_loop_first_steps():
    # work x = 0.4 by hand; v2 takes v1 from before the same step's update
    bits, v1, v2 = ideal_loop([0.4, 0.4, 0.4, 0.4])
    assert bits.tolist() == [1, -1, -1, 1]
    assert np.allclose(v1, [0.0, -0.15, 0.2, 0.55])
    assert np.allclose(v2, [0.0, -0.25, -0.075, 0.275])


def test_ideal_loop_swing_at_dc():
    _, v1, v2 = ideal_loop(np.full(65536, 0.4))
    assert np.max(np.abs(v1)) == pytest.approx(0.6, abs=0.02)
    assert np.max(np.abs(v2)) == pytest.approx(0.425, abs=0.02)


def test_ideal_loop_start_state():
    first, _, _ = ideal_loop(np.zeros(8), v1=0.0, v2=0.1)
    second, _, _ = ideal_loop(np.zeros(8), v1=0.0, v2=-0.1)
    assert first[0] == 1 and second[0] == -1
    with pytest.raises(ValueError, match="not finite"):
        ideal_loop([0.0], v1=np.nan)


def test_ideal_loop_restart_reproduces_stream():
    n = np.arange(400)
    inputs = 0.5 * np.sin(2 * np.pi * 500 * n / 64e3)
    bits, v1, v2 = ideal_loop(inputs)

    # restart from the state reached at cycle 150
    tail, _, _ = ideal_loop(inputs[150:], v1=v1[150], v2=v2[150])
    assert np.array_equal(tail, bits[150:])

    # a start from zero gives a different stream over the same window
    fresh, _, _ = ideal_loop(inputs[150:])
    assert not np.array_equal(fresh, bits[150:])


def test_density_error():
    assert density_error(0.3, 0.3) == 0.0
    assert density_error(0.25, 0.5) == pytest.approx(0.25)

    # an input of swapped sign shows twice the level
    assert density_error(0.3, -0.3) == pytest.approx(0.6)
    assert density_error(-0.3, 0.3) == pytest.approx(0.6)
    with pytest.raises(ValueError, match="between -1 and \\+1"):
        density_error(1.5, 0.3)
    with pytest.raises(ValueError, match="input level nan"):
        density_error(0.3, float("nan"))
