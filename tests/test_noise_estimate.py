"""Noise estimate tests"""

import pathlib
import re

import numpy as np
import pytest

from noise_estimate import (band_power, device_totals, folded_white, group_totals, ktc_power, rms_total, shares,
                            unity_frequency, white_level, white_sample)

BOLTZMANN_FOR_TEST = 1.380649e-23
LOG = pathlib.Path(__file__).resolve().parent / "cases" / "noise_print_all.txt"
BAND = np.geomspace(0.1, 500, 75)
DEVICE = re.compile(r"n\.\w+\.\w+\.(nsg13_lv_[np]mos|nr1)")


def test_ktc_of_one_picofarad():
    assert np.sqrt(ktc_power(1e-12, 343.15, 64)) == pytest.approx(17.2e-6, abs=0.05e-6)

    # half the capacitance gives sqrt(2) more noise
    ratio = np.sqrt(ktc_power(0.5e-12, 343.15, 64) / ktc_power(1e-12, 343.15, 64))
    assert ratio == pytest.approx(np.sqrt(2))


def test_ktc_refuses_bad_values():
    with pytest.raises(ValueError, match="capacitance"):
        ktc_power(0.0, 300.0, 64)
    with pytest.raises(ValueError, match="temperature"):
        ktc_power(1e-12, -27.0, 64)
    with pytest.raises(ValueError, match="oversampling"):
        ktc_power(1e-12, 300.0, float("nan"))


# Every comparison of powers in V^2 sets abs=0, because pytest.approx otherwise accepts any error below 1e-12.


def test_band_power_of_flat_density():
    # 20 nV/sqrt(Hz) over 499.9 Hz
    assert band_power(BAND, np.full(BAND.size, 20e-9), 0.1, 500) == pytest.approx(400e-18 * 499.9, rel=1e-9, abs=0)


def test_band_power_of_flicker_density():
    # a power density a/f integrates to a ln(5000)
    power = 1e-12
    assert band_power(BAND, np.sqrt(power / BAND), 0.1, 500) == pytest.approx(power * np.log(5000), rel=0.005, abs=0)


@pytest.mark.xfail(strict=True, reason="ngspice's dec 20 sweep from 0.1 to 500 Hz ends at 446.7 Hz, so the top "
                                       "53 Hz of the band are left out; the noise bench starts its sweep at 500/10^3.7 Hz instead")
def test_band_power_of_ngspice_grid_covers_whole_band():
    grid = 0.1 * 10 ** (np.arange(74) / 20)
    assert grid[-1] == pytest.approx(446.7, abs=0.1)
    assert band_power(grid, np.full(grid.size, 20e-9), 0.1, 500) == pytest.approx(400e-18 * 499.9, rel=0.01, abs=0)


def test_band_power_refuses_short_or_garbled_table():
    with pytest.raises(ValueError, match="not the band"):
        band_power(BAND[5:], np.full(BAND.size - 5, 20e-9), 0.1, 500)
    with pytest.raises(ValueError, match="not the band"):
        band_power(BAND[:-3], np.full(BAND.size - 3, 20e-9), 0.1, 500)
    with pytest.raises(ValueError, match="74 values for 75"):
        band_power(BAND, np.full(BAND.size - 1, 20e-9), 0.1, 500)
    with pytest.raises(ValueError, match="nan"):
        band_power(BAND, np.full(BAND.size, np.nan), 0.1, 500)
    with pytest.raises(ValueError, match="at least 2"):
        band_power([], [], 0.1, 500)
    with pytest.raises(ValueError, match="rising"):
        band_power(BAND[::-1], np.full(BAND.size, 20e-9), 0.1, 500)


def test_white_level_ignores_one_outlier():
    assert white_level([10e-9, 10e-9, 10e-9, 1e-6, 10e-9]) == pytest.approx(1e-16, rel=1e-9, abs=0)
    with pytest.raises(ValueError, match="non-empty"):
        white_level([])


def test_folded_white():
    # 10 nV/sqrt(Hz) folded from beta 0.8 and 1.5 MHz at OSR 64
    assert folded_white(1e-16, 0.8, 1.5e6, 64) == pytest.approx(2.9452e-12, rel=1e-4, abs=0)
    assert folded_white(1e-16, 0.8, 3e6, 64) == pytest.approx(2 * folded_white(1e-16, 0.8, 1.5e6, 64), rel=1e-9, abs=0)
    with pytest.raises(ValueError, match="white level"):
        folded_white(-1e-16, 0.8, 1.5e6, 64)
    with pytest.raises(ValueError, match="unity-gain"):
        folded_white(1e-16, 0.8, 0.0, 64)


def single_pole(freq, dc=300.0, pole=5e3):
    """Return the gain magnitude of a single-pole amplifier."""
    return dc / np.sqrt(1 + (freq / pole) ** 2)


def test_unity_frequency_of_single_pole():
    freq = 10 * 10 ** (np.arange(141) / 20)
    assert unity_frequency(freq, single_pole(freq)) == pytest.approx(5e3 * np.sqrt(300 ** 2 - 1), rel=1e-3)

    # half the dc gain halves the crossing
    assert unity_frequency(freq, single_pole(freq, dc=150)) == pytest.approx(5e3 * np.sqrt(150 ** 2 - 1), rel=1e-3)


def test_unity_frequency_takes_first_crossing():
    freq = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    assert unity_frequency(freq, [100, 10, 0.1, 2, 0.5]) == pytest.approx(3.162e4, rel=1e-3)


def test_unity_frequency_refuses_bad_tables():
    freq = 10 * 10 ** (np.arange(141) / 20)
    with pytest.raises(ValueError, match="never falls below 1"):
        unity_frequency(freq[:60], single_pole(freq[:60]))
    with pytest.raises(ValueError, match="already below 1"):
        unity_frequency(freq[-20:], single_pole(freq[-20:]))
    with pytest.raises(ValueError, match="above zero"):
        unity_frequency([1e3, 1e4], [10, 0])
    with pytest.raises(ValueError, match="1 values for 2"):
        unity_frequency([1e3, 1e4], [10])


def test_device_totals_from_log():
    totals = device_totals(LOG.read_text())
    devices = {name: value for name, value in totals.items() if DEVICE.fullmatch(name)}
    assert len(devices) == 37
    assert totals["n.xota.xinp.nsg13_lv_nmos"] == pytest.approx(4.4028564311e-06)
    assert "n.xota.xinp.nsg13_lv_nmos_flicker" in totals

    # the output-referred totals are left out
    assert totals["n.xota.xinp.nsg13_lv_nmos"] != pytest.approx(1.2832876503e-03)


def test_device_totals_refuses_empty_log():
    with pytest.raises(ValueError, match="no inoise_total_ lines"):
        device_totals("No. of Data Rows : 1\ninoise_total = 1e-05\n")


def test_group_totals_by_device():
    totals = {"n.xota.xinp.nsg13_lv_nmos": 1.0, "n.xota.xinn.nsg13_lv_nmos": 2.0,
              "n.xota.xldp.nsg13_lv_pmos": 4.0, "n.xota.xcsn.nsg13_lv_nmos": 8.0,
              "n.xota.xtail.nsg13_lv_nmos": 16.0, "n.xbias.xr1.nr1": 32.0,
              "n.xota.xinp.nsg13_lv_nmos_flicker": 1000.0}
    groups = group_totals(totals)
    assert groups == {"input_pair": 5.0, "pmos_loads": 16.0, "pmos_sources": 0.0, "nmos_sinks": 64.0,
                      "tail": 256.0, "bias": 1024.0}
    assert shares(groups)["bias"] == pytest.approx(100 * 1024 / 1365)


def test_unknown_ota_device_fails():
    with pytest.raises(ValueError, match="OTA device xnew belongs to no noise group"):
        group_totals({"n.xota.xnew.nsg13_lv_nmos": 1e-6})


def test_shares_refuse_empty_groups():
    with pytest.raises(ValueError, match="no shares"):
        shares(group_totals({"n.xota.xinp.nsg13_lv_nmos_flicker": 1e-6}))


def test_log_shares_as_run_noise_prints_them():
    found = shares(group_totals(device_totals(LOG.read_text())))
    printed = {name: float(f"{value:.3g}") for name, value in found.items()}
    assert printed["input_pair"] == 7.33 and printed["pmos_sources"] == 41.1


def test_device_totals_are_rms_values():
    text = LOG.read_text()
    totals = device_totals(text)
    devices = [value for name, value in totals.items() if DEVICE.fullmatch(name)]
    total = float(re.search(r"(?m)^inoise_total = (\S+)$", text)[1])
    assert np.sqrt(np.sum(np.square(devices))) == pytest.approx(total, rel=1e-6)


def test_groups_add_up_to_total_power():
    text = LOG.read_text()
    total = float(re.search(r"(?m)^inoise_total = (\S+)$", text)[1])
    assert sum(group_totals(device_totals(text)).values()) == pytest.approx(total ** 2, rel=1e-3, abs=0)


def test_rms_total():
    assert rms_total(1e-10, 2e-10, 1e-10) == pytest.approx(2e-5)
    with pytest.raises(ValueError, match="not a power"):
        rms_total(1e-10, -2e-10)
    with pytest.raises(ValueError, match="no noise powers"):
        rms_total()


def test_white_sample_matches_ktc_convention():
    # 4kT/C a sample puts 4kT/(C OSR) into the band, so the two must agree
    per_sample = np.sqrt(4 * BOLTZMANN_FOR_TEST * 300 / 1e-12)
    assert white_sample(ktc_power(1e-12, 300, 64), 64) == pytest.approx(per_sample, rel=1e-12)
    assert white_sample(25e-6 ** 2, 64) == pytest.approx(200e-6, rel=1e-12)
    assert white_sample(0.0, 64) == 0.0


def test_white_sample_refuses_bad_values():
    for power, oversampling in ((-1e-12, 64), (float("nan"), 64), (1e-12, 0), (1e-12, float("inf"))):
        with pytest.raises(ValueError):
            white_sample(power, oversampling)


def test_unity_frequency_bounded_only_when_asked():
    freq = np.geomspace(10, 1e8, 141)
    low = 0.5 / np.sqrt(1 + (freq / 1e3) ** 2)
    assert unity_frequency(freq, low, bounded=True) == pytest.approx(10.0)
    with pytest.raises(ValueError, match="already below 1"):
        unity_frequency(freq, low)

    # a healthy single pole is not affected, and a gain that never falls is refused either way
    healthy = 1e3 / np.sqrt(1 + (freq / 1e3) ** 2)
    assert unity_frequency(freq, healthy, bounded=True) == pytest.approx(unity_frequency(freq, healthy))
    assert unity_frequency(freq, healthy) == pytest.approx(1e6, rel=0.01)
    with pytest.raises(ValueError, match="never falls"):
        unity_frequency(freq, np.full(freq.size, 10.0), bounded=True)
