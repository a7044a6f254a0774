"""Raw-file reader tests"""

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from rawfile import RawFileError, read_plots, read_raw

DECK = pathlib.Path(__file__).resolve().parent / "cases" / "rawfile_rc.cir"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """Write the RC network's raw files with ngspice, so that no waveform is kept in the tree."""
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(DECK, folder)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, f"ngspice failed on {DECK.name}:\n{result.stdout}{result.stderr}"
    return folder


def rc_step(time):
    """Return the RC output for the 1 V pulse of the test network."""
    return 1 - np.exp(-np.asarray(time) / 1e-6)


@pytest.mark.parametrize("name", ["rc_tran_ascii.raw", "rc_tran_binary.raw"])
def test_transient_matches_rc_charge(cases, name):
    vectors, plot = read_raw(cases / name)
    assert plot == "Transient Analysis"
    assert list(vectors) == ["time", "v(in)", "v(out)"]
    time = vectors["time"]
    assert time.size == 41 and time[-1] == pytest.approx(2e-6)

    # check the output against the RC charge while the pulse is high
    rising = (time > 5e-9) & (time < 0.99e-6)
    assert np.allclose(vectors["v(out)"][rising], rc_step(time[rising] - 1e-9), atol=0.01)
    assert vectors["v(in)"][np.searchsorted(time, 0.5e-6)] == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["rc_ac_ascii.raw", "rc_ac_binary.raw"])
def test_ac_matches_rc_pole(cases, name):
    vectors, plot = read_raw(cases / name)
    assert plot == "AC Analysis"
    frequency = vectors["frequency"]
    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e6)

    # the RC pole sits at 159 kHz
    expected = 1 / (1 + 2j * np.pi * frequency * 1e-6)
    assert np.allclose(vectors["v(out)"], expected, rtol=1e-6)


def test_ascii_and_binary_agree(cases):
    for kind in ("tran", "ac"):
        ascii, _ = read_raw(cases / f"rc_{kind}_ascii.raw")
        binary, _ = read_raw(cases / f"rc_{kind}_binary.raw")
        for name in ascii:
            assert np.allclose(ascii[name], binary[name], rtol=1e-12, atol=0)


def test_two_plots_in_one_file(cases, tmp_path):
    path = tmp_path / "both.raw"
    path.write_bytes((cases / "rc_tran_binary.raw").read_bytes()
                     + (cases / "rc_ac_ascii.raw").read_bytes())
    plots = read_plots(path)
    assert [name for name, _ in plots] == ["Transient Analysis", "AC Analysis"]
    vectors, name = read_raw(path, plot="ac analysis")
    assert name == "AC Analysis" and "frequency" in vectors
    with pytest.raises(RawFileError, match="no plot named 'noise'"):
        read_raw(path, plot="noise")


@pytest.mark.parametrize("name", ["rc_tran_binary.raw", "rc_tran_ascii.raw", "rc_ac_binary.raw"])
def test_truncated_file_fails(cases, tmp_path, name):
    blob = (cases / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(blob[:-40])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_garbled_value_fails(cases, tmp_path):
    text = (cases / "rc_tran_ascii.raw").read_text()
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace("1.000000000000000e-02", "1.0000000x0000000e-02", 1))
    with pytest.raises(RawFileError, match="garbled value"):
        read_raw(path)


def test_garbled_header_fails(cases, tmp_path):
    text = (cases / "rc_tran_ascii.raw").read_text()
    path = tmp_path / "header.raw"
    path.write_text(text.replace("No. Points: 41", "No. Points: many"))
    with pytest.raises(RawFileError, match="no. points"):
        read_raw(path)


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "log.raw"
    path.write_text("Circuit: rc\nDoing analysis\n")
    with pytest.raises(RawFileError, match="not an ngspice raw file"):
        read_raw(path)
    with pytest.raises(RawFileError, match="cannot be read"):
        read_raw(tmp_path / "missing.raw")
