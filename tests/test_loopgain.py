"""Loop gain tests"""

import numpy as np
import pytest

from loopgain import dc_gain_db, phase_margin, unity_crossing, worst

FREQ = np.logspace(0, 9, 91)


def two_pole(gain, first=1e3, second=1e6):
    """Return a two-pole loop gain over FREQ."""
    s = 1j * FREQ
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first=1e3, second=1e6):
    """Solve |T| = 1 for the two-pole loop and return its phase margin in degrees."""
    a, b = first ** 2, second ** 2
    x = np.roots([1 / (a * b), 1 / a + 1 / b, 1 - gain ** 2]).max()
    crossing = np.sqrt(x)
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))


@pytest.mark.parametrize("gain", [1000, 2000, 300])
def test_two_pole_margin(gain):
    margin = phase_margin(FREQ, two_pole(gain))
    print(f"A0 = {gain}: {margin:.2f} deg, exact {exact_margin(gain):.2f} deg")
    assert margin == pytest.approx(exact_margin(gain), abs=0.5)


def test_factor_of_two_moves_margin():
    # compare 51.9 deg at A0 = 1000 with 38.7 deg at 2000
    assert phase_margin(FREQ, two_pole(1000)) - phase_margin(FREQ, two_pole(2000)) > 10


def test_crossing_frequency():
    crossing, phase = unity_crossing(FREQ, two_pole(1000))
    assert crossing == pytest.approx(786e3, rel=0.02)
    assert phase == pytest.approx(exact_margin(1000) - 180, abs=0.5)


def test_negated_loop_refused():
    with pytest.raises(ValueError, match="not -T"):
        phase_margin(FREQ, -two_pole(1000))


def test_no_crossing_fails():
    with pytest.raises(ValueError, match="does not fall through 1"):
        phase_margin(FREQ, two_pole(0.5))
    with pytest.raises(ValueError, match="does not fall through 1"):
        phase_margin(FREQ[:20], two_pole(1000)[:20])


def test_garbled_response_fails():
    with pytest.raises(ValueError, match="non-empty"):
        phase_margin([], [])
    with pytest.raises(ValueError, match="shape"):
        phase_margin(FREQ, two_pole(1000)[:-1])
    loop = two_pole(1000)
    loop[40] = np.nan
    with pytest.raises(ValueError, match="nan"):
        phase_margin(FREQ, loop)
    with pytest.raises(ValueError, match="rising"):
        phase_margin(FREQ[::-1], two_pole(1000))


def test_dc_gain():
    assert dc_gain_db(FREQ, two_pole(1000)) == pytest.approx(60.0, abs=0.01)
    assert dc_gain_db(FREQ, two_pole(100)) == pytest.approx(40.0, abs=0.01)


def test_worst_in_both_orders():
    assert worst({"phi1": 48.0, "phi2": 71.0}) == ("phi1", 48.0)
    assert worst({"phi2": 71.0, "phi1": 48.0}) == ("phi1", 48.0)
    assert worst({"a": 63.0, "b": 61.5, "c": 75.0}) == ("b", 61.5)
    with pytest.raises(ValueError, match="no margins"):
        worst({})
    with pytest.raises(ValueError, match="'phi1' is nan"):
        worst({"phi1": float("nan"), "phi2": 70.0})
