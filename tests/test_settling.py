"""Settling time tests"""

import numpy as np
import pytest

from settling import settled_from, slowest

STEP = 0.1e-6
TIMES = np.arange(0, 200e-6, STEP)
TAU = 10e-6


def exponential(tau=TAU, rising=True):
    """Return an exponential approach to 1 (rising) or to 0 (falling) over the record."""
    decay = np.exp(-TIMES / tau)
    return 1 - decay if rising else decay


@pytest.mark.parametrize("rising", [True, False])
def test_exponential_settles_at_known_time(rising):
    # exp(-t/tau) falls to 1 % after tau ln(100)
    settled = settled_from(TIMES, exponential(rising=rising), 0.01)
    assert settled == pytest.approx(TAU * np.log(100), abs=STEP)

    # a band twice as wide is reached tau ln(2) earlier
    wider = settled_from(TIMES, exponential(rising=rising), 0.02)
    assert settled - wider == pytest.approx(TAU * np.log(2), abs=STEP)


def test_late_exit_counts():
    values = exponential()

    # leave the band for 1 us from 150 us, long after the first entry
    values[1500:1510] += 0.05
    assert settled_from(TIMES, values, 0.01) == pytest.approx(151e-6, abs=STEP / 2)


def test_quiet_record_settles_at_start():
    assert settled_from(TIMES, np.full(TIMES.size, 0.5), 0.01) == TIMES[0]


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_in_either_order(order):
    fast = settled_from(TIMES, exponential(tau=5e-6), 0.01)
    slow = settled_from(TIMES, exponential(tau=15e-6), 0.01)
    items = [("cm1", fast), ("cm2", slow)][::order]
    name, value = slowest(dict(items))
    assert name == "cm2"
    assert value == pytest.approx(15e-6 * np.log(100), abs=STEP)


def test_bad_input_fails():
    with pytest.raises(ValueError, match="at least 2"):
        settled_from([], [], 0.01)
    with pytest.raises(ValueError, match="shape"):
        settled_from(TIMES, exponential()[:-1], 0.01)
    with pytest.raises(ValueError, match="must be positive"):
        settled_from(TIMES, exponential(), 0.0)
    with pytest.raises(ValueError, match="must rise"):
        settled_from(TIMES[::-1], exponential(), 0.01)
    values = exponential()
    values[7] = np.nan
    with pytest.raises(ValueError, match="nan"):
        settled_from(TIMES, values, 0.01)


def test_unsettled_record_fails():
    # still 2 % away one step before the end
    values = exponential()
    values[-2] -= 0.02
    with pytest.raises(ValueError, match="does not settle"):
        settled_from(TIMES, values, 0.01)


def test_slowest_refuses_missing_values():
    with pytest.raises(ValueError, match="no settling"):
        slowest({})
    with pytest.raises(ValueError, match="'cm1' is nan"):
        slowest({"bias": 20e-6, "cm1": float("nan")})
