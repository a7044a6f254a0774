"""Clock phase instant tests"""

import numpy as np
import pytest

from bitstream import sample, sample_bits
from clocking import bit_instants, phase1_middles, phase2_ends

PERIOD = 1 / 64e3
EDGE = 5e-9
CYCLES = 40
BITS = np.where(np.random.default_rng(7).random(CYCLES) > 0.5, 1, -1)
TIME = np.sort(np.concatenate([np.arange(CYCLES + 1) * PERIOD + offset
                               for offset in (0.0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE)]))


def clock(time):
    """Return a clock that is high (phase 1) in the first half of each period."""
    return np.where((time % PERIOD) < PERIOD / 2, 1.0, 0.0)


def d_wave(time):
    """Return D of a comparator clocked by phase 1: the decision of cycle k appears at its rise."""
    cycle = np.minimum((time // PERIOD).astype(int), CYCLES - 1)
    previous = np.concatenate([[-1], BITS])[cycle]
    late = np.clip((time - cycle * PERIOD) / EDGE, 0, 1)
    return 0.5 + 0.5 * (previous + (BITS[cycle] - previous) * late)


def check_bits(instants):
    """Assert that the instants read the known bits from D inside phase 2."""
    assert np.array_equal(sample_bits(TIME, d_wave(TIME), instants, 0.5), BITS), "wrong bits"
    assert np.all(clock(instants) == 0), "an instant lies in phase 1"


def test_bit_instants_read_phase2():
    instants = bit_instants(CYCLES, PERIOD)
    assert instants[0] == pytest.approx(0.75 * PERIOD)
    check_bits(instants)


@pytest.mark.parametrize("wrong, message", [(0.0, "wrong bits"), (0.25, "phase 1"), (1.0, "phase 1")],
                         ids=["phase1_rise", "phase1_middle", "next_rise"])
def test_swapped_edge_is_caught(wrong, message):
    with pytest.raises(AssertionError, match=message):
        check_bits((np.arange(CYCLES) + wrong) * PERIOD)


def test_phase1_rise_reads_previous_bit():
    # D changes at the rise of phase 1, so the rise itself reads the bit of the cycle before
    bits = sample_bits(TIME, d_wave(TIME), np.arange(1, CYCLES) * PERIOD, 0.5)
    assert np.array_equal(bits, BITS[:-1])
    assert not np.array_equal(bits, BITS[1:])


def test_phase1_middles():
    instants = phase1_middles(CYCLES, PERIOD)
    assert instants[3] == pytest.approx(3.25 * PERIOD)
    assert np.all(clock(instants) == 1)


def test_phase2_ends_read_settled_integrator():
    # v1 takes level k during phase 2 of cycle k, settling with a 0.5 us time constant
    levels = np.linspace(-0.3, 0.3, CYCLES)
    time = np.arange(0, CYCLES * PERIOD, 0.05e-6)
    cycle = (time // PERIOD).astype(int)
    previous = np.concatenate([[0.0], levels])[cycle]
    since = np.clip(time - (cycle + 0.5) * PERIOD, 0, None)
    v1 = levels[cycle] + (previous - levels[cycle]) * np.exp(-since / 0.5e-6)

    instants = phase2_ends(CYCLES - 4, PERIOD, first=2)
    assert instants[0] == pytest.approx(3 * PERIOD - 0.1e-6)
    assert np.all(clock(instants) == 0)
    assert np.allclose(sample(time, v1, instants), levels[2:CYCLES - 2], atol=1e-6)

    # the end of phase 1 still holds the level of the cycle before
    early = (np.arange(2, CYCLES - 2) + 0.5) * PERIOD - 0.1e-6
    assert np.allclose(sample(time, v1, early), levels[1:CYCLES - 3], atol=1e-6)


def test_bad_clock_arguments_fail():
    with pytest.raises(ValueError, match="positive whole"):
        bit_instants(0, PERIOD)
    with pytest.raises(ValueError, match="positive whole"):
        bit_instants(2.5, PERIOD)
    with pytest.raises(ValueError, match="must be positive"):
        phase1_middles(4, -PERIOD)
    with pytest.raises(ValueError, match="first cycle"):
        phase2_ends(4, PERIOD, first=-1)
    with pytest.raises(ValueError, match="inside phase 2"):
        phase2_ends(4, PERIOD, margin=PERIOD)
