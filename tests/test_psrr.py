"""Supply rejection tests"""

import numpy as np
import pytest

from psrr import psrr_db, ripple_amplitude
from sinefit import hann_fit

FS = 64e3
CYCLES = 64


def records(tone=30e-6, drift=50e-3):
    """Return a ripple and a clean record with a common exponential drift and a tone in one."""
    time = np.arange(CYCLES) / FS
    common = drift * (1 - np.exp(-time / 0.4e-3))
    ripple = common + tone * np.sin(2 * np.pi * 1e3 * time + 0.3)
    return ripple, common


def test_tone_under_drift():
    ripple, clean = records()
    assert ripple_amplitude(ripple, clean, 1e3, FS) == pytest.approx(30e-6, rel=0.03)

    # the drift alone swamps a fit of one record
    amplitude, _, _ = hann_fit(ripple, 1e3, FS)
    assert amplitude > 1e-3


def test_psrr_of_ten_millivolt_ripple():
    ripple, clean = records()
    assert psrr_db(ripple, clean, 10e-3) == pytest.approx(50.46, abs=0.3)

    # a tone twice as large costs 6 dB
    ripple, clean = records(tone=60e-6)
    assert psrr_db(ripple, clean, 10e-3) == pytest.approx(44.44, abs=0.3)


def test_records_in_either_order():
    ripple, clean = records()
    assert psrr_db(clean, ripple, 10e-3) == pytest.approx(psrr_db(ripple, clean, 10e-3))


def test_bad_records_fail():
    ripple, clean = records()
    with pytest.raises(ValueError, match="differ in shape"):
        psrr_db(ripple, clean[:-1], 10e-3)
    with pytest.raises(ValueError, match="identical"):
        psrr_db(clean, clean, 10e-3)
    with pytest.raises(ValueError, match="must be positive"):
        psrr_db(ripple, clean, 0.0)
    ripple[5] = np.nan
    with pytest.raises(ValueError, match="nan"):
        psrr_db(ripple, clean, 10e-3)
